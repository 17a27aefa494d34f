# Hold time

Written by scripts/hold_time.py (`make hold-time`). The hold time is the latest end of data, counted from `ready`, at which the word still decodes without error with a pulse-width distortion within the specification's 150 ns, at the fast corner. The core bench (benches/core.sp, bench `hold` of signoff/askrx_core.toml) holds CW for a wait after `ready` and then sends the word. The baseband copy of the detector has no held follower input, so the detector's own drift of `env` against `env_ref` is added as a ramp from `ready` on, at the rate that bench `drift` (benches/drift.sp, bias and detector without a carrier, the core as load) measures at the fast corner. Every figure is from the schematic.

Run of commit 5c29ebe with uncommitted changes on 2026-12-24, corner fast, drift 21.84 uV/us.

| CW wait after ready (us) | End of data after ready (us) | Bit errors | PWD (ns) | Threshold, share of the step |
|---|---|---|---|---|
| 0 | 36.1 | 0 | 42.4 | 0.291 |
| 100 | 136.1 | 0 | 56.4 | 0.418 |
| 200 | 236.1 | 0 | 76.4 | 0.543 |
| 250 | 286.1 | 0 | 110.6 | 0.605 |
| 300 | | no result | | the post of bench hold exited with 1: measure: fewer than two edges, so no pulse width; see build/hold/hold/spec/hold/fast_drift_21.84_t_hold_0.0003/post.log |
| 350 | | no result | | the post of bench hold exited with 1: measure: fewer than two edges, so no pulse width; see build/hold/hold/spec/hold/fast_drift_21.84_t_hold_0.00035/post.log |
| 400 | | no result | | the post of bench hold exited with 1: measure: fewer than two edges, so no pulse width; see build/hold/hold/spec/hold/fast_drift_21.84_t_hold_0.0004/post.log |

The hold time at this step of the sweep is 286 us, the end of data of the 250 us wait.
