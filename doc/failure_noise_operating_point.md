# Operating point of the noise bench

The noise bench first instantiated the core as it is and took the .noise operating point with both reset switches open. The stage inputs hang on pseudo-resistors of well over a teraohm, so the DC solution put each input where junction leakage balances (0.57 V at tt) and left both stage outputs at 49 mV, out of their gain region. The integrated output noise was then 97 uV, which is the noise of a saturated chain. A reset stores the trip point instead, which a DC operating point cannot reproduce.

The bench now builds the chain from the same leaf cells and unit counts and puts an ideal 1 MH inductor across each stage (6 Gohm at 1 kHz, so it is open in the band and shorted at DC), which stands in for the reset only at DC. The operating point also needs gmin of 1e-15 and, at -25 C, a 10 Tohm shunt on every node. The C_k switch, closed to env in the ready state, is left out of this bench.
