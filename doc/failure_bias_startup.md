# Bias start-up: pull-up current and speed

## What failed

The start-up circuit senses a low `nbias` on node `sense`, which a pull-up raises whenever `en` is high, and an NMOS on `sense` then pulls `pbias` down. The first pull-up was one PMOS of w=0.15u and l=40u with its gate on `en_b`, and it drew 145 nA at tt, more than half of the 0.4 uA bias budget. Five such devices in series cut it to about 30 nA. The chain has to charge its own channel through its own resistance, though, so the bias then took 3.4 us to reach 1% at tt. The injector first fed `nbias` from `pbias`, and at the slow corner its gate drive shrank as `nbias` rose, so the core crept up for about 2 us.

## Fix

A 6 fF MIM capacitor from `en` to `sense` gives a fast kick at the enable edge, and the slow chain stays in place so the core can never rest at zero current while `en` is high. Without the kick the static path alone reaches 1% in 2.9 us at tt and 3.2 us at slow. The injector now pulls `pbias` to vss, and the NMOS that discharges `sense` is as weak as the core diode, so `sense` stays high until `nbias` is close to its final value. The startup bench gives t_bias_us of 1.35 at tt, 1.39 at slow and 1.18 at fast.
