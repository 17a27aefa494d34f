# Gate-bias follower: phase margin and settling

## What failed

The follower is a five-transistor NMOS-input stage driving a PMOS source into `gbias`, with Miller compensation. With a plain 100 fF Miller capacitor the loop broken at the inverting input had about 50 deg of phase margin at tt and slow. The right-half-plane zero (gm of the output device over Cc, about 5 MHz) and the pole of the PMOS mirror both sat close to the 2 MHz crossover. A 600 kohm rppd resistor in series with Cc raised the margin to about 80 deg. Raising Cc to 600 fF, which we tried in order to lower the follower noise, made a slow pole-zero doublet at 1/(2 pi R_z Cc). The standing current then crept to its final value, and t_bias_us at the slow corner rose from 1.4 to 2.4 us. The noise hardly changed.

## Fix

Cc is 200 fF and R_z is 450 kohm, the mirror devices are small (w=0.5u l=1u), and the tail carries four times the bias current. We measured the loop with an AC source at the inverting input, at the no-carrier operating point. The phase margin is 76 deg at tt (crossover 2.4 MHz) and 77 deg at fast (3.1 MHz). At slow it was 75 deg (1.9 MHz) before the tail footer was added. After that change the operating point at slow did not converge in the broken loop, even with nodesets, although the slow transients settle normally. These are scratch checks only, and the stability bench must still break this loop.
