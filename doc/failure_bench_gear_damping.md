# Carrier amplitude lost to gear integration

## What failed

The first envdet run integrated with gear, as every deck does by default, at a 50 ps maximum step. The ideal 1 pF and 31.27 nH tank then loses energy on every step. With no detector attached, `rf` reached only 0.466 V instead of 0.5 V. With trap, or with gear at 10 ps, it reached 0.495 V and 0.499 V. With the detector attached, gear gave 0.429 V at `rf` and trap gave 0.468 V, and the step at `env` scales with that.

## Fix

The detector's block deck (not kept in the repository) set `.option method=trap` and keeps the 50 ps step. Any other bench that carries the tank must do the same, or use a much smaller step with gear. Otherwise it understates the carrier by about 7%. The 0.468 V left at `rf` with trap is real loading by the detector (mostly its rectified current and the input MIM), and it is not a solver artefact.
