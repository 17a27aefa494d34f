# Stability fixtures on a shared header reference

The first stability bench for the current-limited stages fed all eight loop fixtures from one `pbias` reference. It printed phase margins of -89 and -210 degrees at tt and a loop gain near 0 dB from 1 kHz to 30 MHz. The current injection puts 1 A of AC into four of the fixtures and drives their loops to kilovolts, and the shared `pbias` carried that into the other four through the header gates. Each fixture now has its own reference current, diode and askrx_hbias, and the margins read 99 to 113 degrees at every corner.
