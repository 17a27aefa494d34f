# Pulse-width window in measure.py

The first CI attempt reported a pulse-width distortion of 1672 ns at tt and 1677 ns at fast, while every bit decoded right and the slow corner gave 73 ns. The window of edges that measure.py judged opened a quarter bit before the first expected output edge. Once the wake was moved earlier, `ready` rose only 0.49 us before the frame, so the `data` edge at `ready` fell inside the window and the 0.55 us from it to the first zero counted as a pulse one bit long.

The window now opens at the start of the frame at the pin, because no output edge can come before the word that causes it. A test with `ready` 0.49 us before the frame guards it. Measured again on the waveforms of that attempt, the decode runs give 52 to 73 ns.
