# Header bias slowed the bias start-up

## What failed

The first current-limited stages took their header gates straight from `pbias` through a 500 kohm and 1 pF filter. In the core bench, which switches its 100 nA reference on with `en`, the stage 1 header bias was still 8 mV from its final value when stage 1 left reset, so the stage current was still moving by tens of percent. We cut the filter capacitor to 90 fF, which brought that error under 0.3 mV.

The startup bench then got the core in reset as its load in place of the ideal 10 Gohm stand-in, and `env` took 5.5 us at tt, 5.1 us at slow and 5.0 us at fast to settle to 1%, against the 3 us limit. With the core's `pbias` pin tied to an ideal source it took 2.3 us, so the load on `pbias` was the cause. The two headers (w=10u l=4u each), the splitter header and the filter capacitors hold about 0.2 pC of gate charge between `pbias` at vdd and its working level. The bias diode carries about 100 nA, so it needs about 2 us to deliver that charge, and the beta multiplier settles late. Headers of w=5u l=2u only brought it to 2.8, 3.6 and 2.4 us.

## Fix

askrx_hbias copies `pbias` once (w=1u l=4u, as the detector's own mirror) into an NMOS mirror and a local PMOS diode that carries about four times the bias current. The headers and their filters hang on that diode, and the bias sees a single small gate. The startup bench now reads 1.78 us at tt, 2.20 us at slow and 1.85 us at fast.

The local copy adds its own noise and passes the bias noise at ten times the current. It raised the noise at the detector output from 174 to 213 uV at tt (noise bench), which is still well under the 300 uV limit. A larger filter capacitor on the stage 1 header cuts that noise, but it makes the stage 1 trip point settle later in the window, and that movement reaches `env` through C_B and delays the start-up again (2.7 us at slow for 1 pF).
