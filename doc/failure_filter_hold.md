# Follower input filter: leakage and noise after the switch opens

## What failed

The filter node `rep_hold` (100 fF MIM plus the follower input gate) first had a CMOS transmission gate and a single back-to-back PMOS pseudo-resistor to `rep`. The operating point in the ready state (switch open) showed two problems. First, the PMOS of the transmission gate has its drain in a well at vdd, and at 85 C that junction pushed pA into `rep_hold`. Second, at ff and 85 C the pseudo-resistor was only about 6 Gohm, which puts the noise corner of the held node near 240 Hz. Some of its kT/C then fell inside the 1 kHz to 2 MHz band, and the in-band noise at `env` was 231 uV at fast.

## Fix

The switch is now a single NMOS with a half-size dummy on `settle_b`, which takes back the channel charge. The pseudo-resistor is two back-to-back pairs of w=0.15u l=2u PMOS, each pair with its own well. The in-band noise at `env` is now 121 uV at tt and 156 uV at fast. The input gate of the follower still leaks about 0.6 pA at fast (50 fA at tt), so `rep_hold` drifts about 1 mV in 200 us at ff and 85 C, or about 0.7 mV at `env`. That drift counts against the hold time.
