# Hold time

The stored threshold sits as charge on the stage 1 input, and the stage 2 input and the detector follower's held input hold their own levels beside it, so leakage into these nodes sets how long a tag may sit on CW after `ready` before the data must have ended. We call that time the hold time: the latest end of data, counted from `ready`, at which the word still decodes without error with a pulse-width distortion within the specification's 150 ns. A tag that must wait longer re-arms on CW.

Written by scripts/hold_time.py (`make hold-time`). The core bench (benches/core.sp, bench `hold` of signoff/askrx_core.toml, the drawn core from Magic's extraction) holds CW for a wait after `ready` and then sends the word. Its baseband copy of the detector has no held follower input, so the detector's own drift of `env` against `env_ref` is added as a ramp from `ready` on, at the rate that bench `drift` (benches/drift.sp, bias and detector as schematics without a carrier, the drawn core as load) gives at that corner, and again at the opposite sign, because the follower's mismatch can flip it. The waits stop at the last one listed, so a corner where every wait passed has a hold time of at least that end of data.

Run of commit b50d2db+ (+ marks uncommitted changes) on 2026-12-25.

| Corner | Drift (uV/us) | Hold time |
|---|---|---|
| tt | -3.67 | 1036 us or more (every wait passed) |
| tt | +3.67 | 1036 us or more (every wait passed) |
| slow | -3.08 | 1036 us or more (every wait passed) |
| slow | +3.08 | 1036 us or more (every wait passed) |
| fast | +7.62 | 1036 us or more (every wait passed) |
| fast | -7.62 | 636 us |

## Current into the held nodes

Bench `held` (benches/held.sp, the same netlists) gives the level of each held node 20 us after `ready` and the total current into it, positive where it charges the node up. The stage 1 input holds about 0.79 pF, so 1 pA moves it by 1.3 uV/us, while the stage 2 input holds about 80 fF and the follower's held input about 230 fF. doc/held_current.md (`make held-current`) lists the devices behind each total.

| Corner | `in1` (mV, fA) | `in2` (mV, fA) | `rep_hold` (mV, fA) |
|---|---|---|---|
| tt | 281, +136 | 217, +771 | 333, -1202 |
| slow | 360, -16 | 255, +258 | 380, -1246 |
| fast | 197, +3676 | 166, +7732 | 290, +2530 |

## Sweeps

### tt

| Drift (uV/us) | CW wait after ready (us) | End of data after ready (us) | Bit errors | PWD (ns) | Threshold, share of the step |
|---|---|---|---|---|---|
| -3.67 | 0 | 36.1 | 0 | 39.4 | 0.310 |
| -3.67 | 200 | 236.1 | 0 | 49.0 | 0.292 |
| -3.67 | 400 | 436.1 | 0 | 58.5 | 0.274 |
| -3.67 | 600 | 636.1 | 0 | 69.4 | 0.256 |
| -3.67 | 800 | 836.1 | 0 | 80.8 | 0.238 |
| -3.67 | 1000 | 1036.1 | 0 | 92.4 | 0.220 |
| +3.67 | 0 | 36.1 | 0 | 38.5 | 0.314 |
| +3.67 | 200 | 236.1 | 0 | 32.4 | 0.334 |
| +3.67 | 400 | 436.1 | 0 | 27.4 | 0.354 |
| +3.67 | 600 | 636.1 | 0 | 22.6 | 0.374 |
| +3.67 | 800 | 836.1 | 0 | 18.4 | 0.394 |
| +3.67 | 1000 | 1036.1 | 0 | 13.6 | 0.414 |

### slow

| Drift (uV/us) | CW wait after ready (us) | End of data after ready (us) | Bit errors | PWD (ns) | Threshold, share of the step |
|---|---|---|---|---|---|
| -3.08 | 0 | 36.1 | 0 | 29.9 | 0.320 |
| -3.08 | 200 | 236.1 | 0 | 37.5 | 0.303 |
| -3.08 | 400 | 436.1 | 0 | 45.0 | 0.286 |
| -3.08 | 600 | 636.1 | 0 | 53.1 | 0.269 |
| -3.08 | 800 | 836.1 | 0 | 62.0 | 0.253 |
| -3.08 | 1000 | 1036.1 | 0 | 71.0 | 0.236 |
| +3.08 | 0 | 36.1 | 0 | 28.8 | 0.324 |
| +3.08 | 200 | 236.1 | 0 | 23.5 | 0.339 |
| +3.08 | 400 | 436.1 | 0 | 18.3 | 0.354 |
| +3.08 | 600 | 636.1 | 0 | 13.5 | 0.369 |
| +3.08 | 800 | 836.1 | 0 | 8.6 | 0.384 |
| +3.08 | 1000 | 1036.1 | 0 | 3.6 | 0.399 |

### fast

| Drift (uV/us) | CW wait after ready (us) | End of data after ready (us) | Bit errors | PWD (ns) | Threshold, share of the step |
|---|---|---|---|---|---|
| +7.62 | 0 | 36.1 | 0 | 46.6 | 0.313 |
| +7.62 | 200 | 236.1 | 0 | 44.3 | 0.402 |
| +7.62 | 400 | 436.1 | 0 | 42.9 | 0.489 |
| +7.62 | 600 | 636.1 | 0 | 43.6 | 0.574 |
| +7.62 | 800 | 836.1 | 0 | 48.3 | 0.656 |
| +7.62 | 1000 | 1036.1 | 0 | 59.1 | 0.736 |
| -7.62 | 0 | 36.1 | 0 | 47.3 | 0.303 |
| -7.62 | 200 | 236.1 | 0 | 73.4 | 0.313 |
| -7.62 | 400 | 436.1 | 0 | 101.1 | 0.324 |
| -7.62 | 600 | 636.1 | 0 | 132.5 | 0.336 |
| -7.62 | 800 | 836.1 | 0 | 2167.4 | 0.347 |
| -7.62 | 1000 | 1036.1 | 0 | 2168.3 | 0.359 |

