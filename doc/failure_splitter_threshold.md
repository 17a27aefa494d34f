# Splitter threshold above the stage trip point

## What failed

A current-limited stage trips where its NMOS carries the header current, at 0.15 to 0.35 V over the corners. The splitter kept its plain NOR input, which trips near half the supply. Stage 2 rests at its own trip point, so its output had to rise by about 0.35 V before the splitter saw a one. That needed about 20 mV below the trip point at the stage 2 input, or about 6 mV at the stage 1 input, which is nearly the whole margin of the one level.

At the fast corner the core bench showed `data` rising only when the stage 1 input stood 6.6 mV above the trip point that reset had stored, with the one level 6.8 mV above it. `data` also fell at 41 us on a steady one, as the stage 2 input leaked toward its trip point. The pulse-width distortion read 741 ns.

## Fix

The splitter input stage is now a copy of the stage at a fifth of the current: a header of w=2u l=4u and an NMOS of w=0.4u l=1u at the same current density as the stage NMOS, so it trips at the stage 2 trip point on every corner. While `hold` is high its series PMOS is open, as before. The stage NMOS was narrowed from 4 um to 2 um and the PMOS from 2 um to 1 um at the same time. The smaller Miller capacitance at the stage 2 input raised the coupling from the stage 1 output to the stage 2 input from 0.33 to about 0.42 at tt.
