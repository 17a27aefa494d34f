# Leakage into the held nodes at the fast corner

## What failed

With the benches' shunt and ngspice's default gmin taken out (doc/failure_bench_shunt.md), the core
lost most of its margin after a long CW wait at the fast corner. With the word sent at once the drawn
core stores its threshold 0.31 of the step below the one level, with 59 ns of PWD. After 200 us of
CW, with the detector's drift at zero, the core schematic read 0.43 of the step and 106 ns, and the
stage 2 input had moved toward its trip point as well. At tt and slow the threshold barely moved
once gmin was down.

The detector's drift was the other half. The drift bench gave -6.3, -5.5 and +21.9 uV/us at tt,
slow and fast, about 5 mV at fast over the 236 us that the hold rows ask for, and the follower's
mismatch can flip its sign.

## Cause

The current into each held node was read device by device from the PSP operating point at the end
of a core bench run, 20 us after `ready` (the method of bench `held`, doc/held_current.md). At the
fast corner the stage 1 input took in 12.0 pA.

| Device on the stage 1 input | Current at fast (pA) |
|---|---|
| PMOS half of the reset switch (0.8 um), junction and GIDL from its well at vdd | +7.1 |
| NMOS half (0.4 um), subthreshold from its middle node at vdd, V_GS = -0.2 V | +3.2 |
| pseudo-resistor, junction from its well | +1.1 |
| input pair gates, net | +0.6 |

The stage 2 input took 15.7 pA from the same kinds of device into about 60 fF. Both trip points sit
at 0.2 to 0.36 V, where the PMOS half of a reset switch is barely on, so it leaked without helping
the switch. A longer NMOS switch was tried on one device alone at ff and 85 C and leaked more, not
less (8.7 pA at 0.25 um and 13.6 pA at 0.5 um against 3.0 pA at 0.13 um), because of the reverse
short-channel effect.

In the detector, the half-size dummy on the follower's filter switch sat with its gate at vdd over
the held input after `ready`, and its gate current was 1.7 pA at fast. At tt and slow the drift was
the charge that the filter switch left on 100 fF decaying through the pseudo-resistor.

## Fix

Each attempt below was run on copies of the changed blocks before the sources were changed.

1. The PMOS half of both reset switches removed, the follower's dummy removed and its filter
   capacitor made 400 fF. On the core schematic at fast after 200 us the threshold stayed at 0.30
   and PWD fell from 106 ns to 78 ns, and four coupling units on stage 2 brought it to 63 ns. The
   detector drifted -2.0, -1.7 and +3.7 uV/us, but the start-up bench took 4.6 us to 1% at slow,
   over the 3 us row, because the filter capacitor hangs on the replica node through the closed
   switch. A switch three times wider gave 4.5 us, so the replica's own RC sets it.
2. The filter capacitor at 200 fF (2.35 us to 1% at slow), the input-side NMOS of each reset switch
   at the minimum width of 0.15 um (1.8 pA instead of 3.0 pA at fast), and three coupling units on
   stage 2, which still fit the MIM grid of the drawn core. DRC and LVS stayed clean. The detector
   drifts -3.1, -3.0 and +7.6 uV/us, and on the drawn core after 200 us with no drift PWD is 65, 56
   and 82 ns at tt, slow and fast.

3. Without the PMOS half, the release of stage 1 no longer gets the positive kick of that device's
   gate overlap, and the stored threshold fell. The decode bench at tt read 0.23 of the step and
   114 ns of PWD (0.25 and 99 ns with the PMOS half put back into the same netlist). C_B was
   retuned from 30 to 24 units, which brought decode at tt back to 0.29 and 80 ns, as before the
   change. The MIM array keeps its grid, and its spare units now come from the rows away from the
   exits of `env` and `in1`. The detector then drifts -3.7, -3.1 and +7.6 uV/us at tt, slow and fast.

The reset loops keep about 100 deg of phase margin in the stability bench, and the noise bench gives
224 uV at fast with the 400 fF capacitor of the first attempt (243 uV before). The hold rows of
signoff/askrx_core.toml now run at every corner with the detector's drift at both signs, and the
hold time per corner is in doc/hold_time.md.
