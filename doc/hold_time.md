# Hold time

The stored threshold sits as charge on the stage 1 input, and the stage 2 input and the detector follower's held input hold their own levels beside it, so leakage into these nodes sets how long a tag may sit on CW after `ready` before the data must have ended. We call that time the hold time: the latest end of data, counted from `ready`, at which the word still decodes without error with a pulse-width distortion within the specification's 150 ns. A tag that must wait longer re-arms on CW.

Written by scripts/hold_time.py (`python3 scripts/hold_time.py --root build/levelsB/root --schematic 'the drawn core was being redrawn and its extraction no longer matched the schematic' --jobs 2`). The core bench (benches/core.sp, bench `hold` of signoff/askrx_core.toml, the core's schematic) holds CW for a wait after `ready` and then sends the word. Its baseband copy of the detector has no held follower input, so the detector's own drift of `env` against `env_ref` is added as a ramp from `ready` on, at the rate that bench `drift` (benches/drift.sp, bias and detector as schematics without a carrier, the core's schematic as load) gives at that corner, and again at the opposite sign, because the follower's mismatch can flip it. The waits stop at the last one listed, so a corner where every wait passed has a hold time of at least that end of data.

Run of commit cfcaeca+ (+ marks uncommitted changes) on 2026-12-25. The runs were made in build/levelsB/root, a copy of the tree. Every run simulates the core's schematic, not the drawn core's extraction, because the drawn core was being redrawn and its extraction no longer matched the schematic.

| Corner | Drift (uV/us) | Hold time |
|---|---|---|
| tt | -3.06 | 1036 us or more (every wait passed) |
| tt | +3.06 | 1036 us or more (every wait passed) |
| slow | -3.02 | 1036 us or more (every wait passed) |
| slow | +3.02 | 1036 us or more (every wait passed) |
| fast | +7.63 | 836 us |
| fast | -7.63 | 636 us |

## Current into the held nodes

Bench `held` (benches/held.sp, the same netlists) gives the level of each held node 20 us after `ready` and the total current into it, positive where it charges the node up. The stage 1 input holds about 0.79 pF, so 1 pA moves it by 1.3 uV/us, while the stage 2 input holds about 80 fF and the follower's held input about 230 fF. doc/held_current.md (`make held-current`) lists the devices behind each total.

| Corner | `in1` (mV, fA) | `in2` (mV, fA) | `rep_hold` (mV, fA) |
|---|---|---|---|
| tt | 281, +262 | 161, +2409 | 333, -1171 |
| slow | 360, +9 | 188, +562 | 380, -1239 |
| fast | 197, +4475 | 133, +19255 | 290, +2530 |

## Sweeps

### tt

| Drift (uV/us) | CW wait after ready (us) | End of data after ready (us) | Bit errors | PWD (ns) | Threshold, share of the step |
|---|---|---|---|---|---|
| -3.06 | 0 | 36.1 | 0 | 29.7 | 0.309 |
| -3.06 | 200 | 236.1 | 0 | 35.8 | 0.296 |
| -3.06 | 400 | 436.1 | 0 | 42.3 | 0.283 |
| -3.06 | 600 | 636.1 | 0 | 48.4 | 0.270 |
| -3.06 | 800 | 836.1 | 0 | 55.6 | 0.258 |
| -3.06 | 1000 | 1036.1 | 0 | 62.1 | 0.245 |
| +3.06 | 0 | 36.1 | 0 | 29.5 | 0.313 |
| +3.06 | 200 | 236.1 | 0 | 29.3 | 0.332 |
| +3.06 | 400 | 436.1 | 0 | 29.1 | 0.351 |
| +3.06 | 600 | 636.1 | 0 | 28.1 | 0.370 |
| +3.06 | 800 | 836.1 | 0 | 27.4 | 0.389 |
| +3.06 | 1000 | 1036.1 | 0 | 27.3 | 0.408 |

### slow

| Drift (uV/us) | CW wait after ready (us) | End of data after ready (us) | Bit errors | PWD (ns) | Threshold, share of the step |
|---|---|---|---|---|---|
| -3.02 | 0 | 36.1 | 0 | 29.4 | 0.317 |
| -3.02 | 200 | 236.1 | 0 | 32.8 | 0.302 |
| -3.02 | 400 | 436.1 | 0 | 37.4 | 0.286 |
| -3.02 | 600 | 636.1 | 0 | 41.1 | 0.271 |
| -3.02 | 800 | 836.1 | 0 | 45.4 | 0.255 |
| -3.02 | 1000 | 1036.1 | 0 | 49.8 | 0.240 |
| +3.02 | 0 | 36.1 | 0 | 29.1 | 0.321 |
| +3.02 | 200 | 236.1 | 0 | 25.9 | 0.337 |
| +3.02 | 400 | 436.1 | 0 | 23.0 | 0.353 |
| +3.02 | 600 | 636.1 | 0 | 20.8 | 0.369 |
| +3.02 | 800 | 836.1 | 0 | 18.7 | 0.385 |
| +3.02 | 1000 | 1036.1 | 0 | 16.2 | 0.401 |

### fast

| Drift (uV/us) | CW wait after ready (us) | End of data after ready (us) | Bit errors | PWD (ns) | Threshold, share of the step |
|---|---|---|---|---|---|
| +7.63 | 0 | 36.1 | 0 | 30.4 | 0.312 |
| +7.63 | 200 | 236.1 | 0 | 42.5 | 0.412 |
| +7.63 | 400 | 436.1 | 0 | 50.7 | 0.508 |
| +7.63 | 600 | 636.1 | 0 | 60.4 | 0.601 |
| +7.63 | 800 | 836.1 | 0 | 88.4 | 0.691 |
| +7.63 | 1000 | 1036.1 | 8 | 2016.5 | 0.777 |
| -7.63 | 0 | 36.1 | 0 | 30.7 | 0.302 |
| -7.63 | 200 | 236.1 | 0 | 61.0 | 0.324 |
| -7.63 | 400 | 436.1 | 0 | 86.5 | 0.345 |
| -7.63 | 600 | 636.1 | 0 | 124.5 | 0.365 |
| -7.63 | 800 | 836.1 | 8 | 2062.0 | 0.385 |
| -7.63 | 1000 | | no result | | the post of bench hold exited with 1: measure: fewer than two edges, so no pulse width; see build/hold/hold/fast/spec/hold/fast_drift_-7.63_t_hold_0.001/post.log |

