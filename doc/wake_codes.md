# Wake at the ends of the settle_cycles range

Written by scripts/wake_codes.py (`make wake-codes`), which runs the wake bench (benches/wake.sp: `en` just after a falling `clk` edge, both stage inputs from either rail, then 1010 as soon as `ready` is high) with settle_cycles at 2 and 12, the ends of the legal range. The figure is t_first_bit_us, the time from `en` to the first bit after which every bit is right (limit 10 us). The core is as signoff/askrx.toml simulates it.

Run of commit 46f99b2 on 2026-12-24.

| Corner | settle_cycles | Stage inputs from | t_first_bit_us |
|---|---|---|---|
| tt | 2 | vss | 4.39 |
| tt | 2 | vdd | 4.39 |
| tt | 12 | vss | 9.39 |
| tt | 12 | vdd | 9.39 |
| slow | 2 | vss | 4.39 |
| slow | 2 | vdd | 4.39 |
| slow | 12 | vss | 9.39 |
| slow | 12 | vdd | 9.39 |
| fast | 2 | vss | 4.39 |
| fast | 2 | vdd | 4.39 |
| fast | 12 | vss | 9.39 |
| fast | 12 | vdd | 9.39 |

The longest wake is 9.39 us.
