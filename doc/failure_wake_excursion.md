# env below vss at the enable edge

## What failed

The landed macro left the stage 1 input and output floating in power-down. Leakage carried the input to near vdd (the powered-down `.ic` put it at vdd - 0.13 V, the level that the typical corner reached without help). When `en` rose, stage 1 in reset pulled its input down to its trip point, about 0.2 V at the fast corner, and that fall of nearly 1 V reached `env` through C_B. `env` has only the detector's hold capacitor and wiring on its own, so it followed the input down until the junctions on it clamped it. A decode run at the fast corner read `env` at -0.380 V and the stage 1 input at 1.135 V during the wake, with the word still decoded (0 bit errors, 63.4 ns of PWD). A node 0.38 V below vss forward-biases the hold capacitor's channel, the diode's source and the drains of every switch on `env`, and R3.7 of the design review limits any node of the chain to 0.1 V outside the rails during a wake.

## Fix

The stage outputs, `env` and `env_ref` are held at vss by minimum-length NMOS on `en_b`, and each stage input follows its output through its closed reset switch. At the enable edge the stage 1 input then rises from vss to its trip point and lifts `env`, and R_d takes `env` back down within the settle window. The same decode run with the level devices read `env` between -0.003 and 0.378 V and the stage 1 input between -0.005 and 0.224 V, so excursion_v fell from 0.380 V to 0.005 V, with the same bit errors, PWD and stored threshold. The decode bench now prints these figures and the project row `decode_wake_excursion` holds excursion_v to 0.1 V at every corner. doc/design.md (Power-down levels) has the runs at the other corners.

Both runs were `signoff sim signoff/askrx.toml decode --corner fast --samples 0 --at mod_index=0.05 --at vdd_step=0 --at index_code=0 --at word_bits=16` on the schematic core, in copies of the working tree on commit cfcaeca whose configuration left the extracted core out, because the drawn core's extraction was stale. The run without the level devices had the four devices removed and the old stage input levels put back into the `.ic`.
