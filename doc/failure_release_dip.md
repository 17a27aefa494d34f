# False zero on CW right after ready

When stage 1 left reset on CW, `data` rose with `ready`, fell again a few tens of ns later and read 0 for 130 to 190 ns, although the carrier stayed at the one level. A word sent 100 ns after `ready` showed that false zero ahead of its own first zero. The decode benches start their word 0.5 us after `ready` and score bits from the frame on, so none of them saw it.

## What failed

The release bench (benches/release.sp, `signoff sim signoff/askrx.toml release --corner C`) wakes the macro on CW, holds CW for 3 us after `ready`, re-arms, and sends 01 from 100 ns after the second `ready`. At commit 66adb85, on the reduced extraction of the drawn core, it read:

| Corner | Falls of `data` on CW | `data` low on CW (ns) | Extra edges in the word | Lowest `env` after the release (mV) | Lowest stage 1 input against its level before (mV) |
|---|---|---|---|---|---|
| tt | 2 | 172 | 2 | -16.7 | -8.0 |
| slow | 2 | 130 | 2 | -15.8 | -6.5 |
| fast | 2 | 186 | 2 | -17.1 | -8.7 |

One fall came after the wake and one after the re-arm. The last two columns are 20 ns means, because of the carrier ripple, and were read from the bench's waveform.

## Cause

The stored threshold was right, but `env` was not. Stage 1's input follows `env` through C_B, and the C_k plate lifts it by about 8 mV at code 0. The release took charge from `env` in three ways, and the diode, which only tops `env` up on the carrier peaks, needs about 3 us to return it:

- The falling `rst1` coupled into `env` through 2.1 fF, where its column ran 1 um beside the `env` column.
- The plate select was make-before-break. `sel_b` closed the `env` switch one inverter before `sel` opened the `env_ref` switch, so `env` was shorted to `env_ref` for a moment.
- The plate's wiring and switch junctions, about 5 fF to fixed nets, moved from `env_ref` to `env`.

Together they pulled `env` down by more than the lift, so stage 1 read a zero until the diode had recharged `env`.

## Attempts

The core bench (benches/core.sp) on Magic's extraction shows the same false zero in about 20 s, so the attempts were judged there at tt, slow and fast, with the release window probed at 1 ns.

1. The plate switch was made break-before-make (the `env_ref` switch on `rst1`, the `env` switch one slow inverter later, the second inverter dropped), and the C_k switches were moved under the plate's exit to shorten `ck_bot`. `rst1`'s column then moved next to the stage 1 input's tracks and a group plate (0.86 fF to `in1`), `env` still fell about 10 mV, and `data` still read zero for 27 to 31 ns at tt and fast.
2. The rows went back to their old order, and the columns of `rst1` and `sel_b` keep 2 um from `env` and the plate nets. `data` no longer fell at any corner, but `env` still fell about 10 mV and the stage 1 input dipped 1.5 to 2.5 mV below its level before the release. That left no margin.
3. As 2, with a 2 fF MIM from `sel_b` to `env`. `sel_b` rises right after `rst1` falls, so it returns about the charge that the release takes. It is the smallest MIM that the rules allow (1.3 um2). On the core bench `env` stays within 1 mV at every corner, and the stage 1 input goes straight to its new level.

## Fix

Attempt 3. The charge that the MIM returns follows vdd, as the coupling of `rst1` does, and the dip without it was 10.0 to 10.5 mV at all three corners on the core bench. The MIM only moves `env` for the ~100 ns that R_d takes to discharge an excess, so it does not change the stored threshold. The release bench with this change reads:

| Corner | Falls of `data` on CW | Extra edges in the word | Lowest `env` in 100 ns after the re-arm's release (mV) | Lowest stage 1 input against its level before (mV) |
|---|---|---|---|---|
| tt | 0 | 0 | -0.5 | +4.0 |
| slow | 0 | 0 | -1.0 | +4.3 |
| fast | 0 | 0 | -0.2 | +4.4 |

At codes 1 to 3 (core bench at tt, 10%, 25% and 67% index) the larger plates still take 5 to 25 mV from `env`, but their lift is 3 to 9 times larger, and the stage 1 input never went below its level before the release. The rows release_cw_falls and release_word_edges hold both cases at every corner.

The rearm bench then failed its operating point at tt and fast, because the sequencer's outputs are not driven while it is solved and `sel_b` now carries the MIM. Its powered-down `.ic` also sets `sel_b` to 0, the level that `rst1` high gives it, and the bench passes at every corner.
