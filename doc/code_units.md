# C_k unit counts

The threshold code selects how many MIM units ride on `env_ref` during the stage 1 reset. With n units the stage 1 input steps up by n k times the CW rise of `env` over `env_ref`, plus the charge that the release leaves on it, and it follows `env` through the share a of all 25 units over all units and the stage's own input capacitance. The stored threshold therefore lies (n k rise + injection)/(a step) of the step below the one level, as in the model (doc/model.md). The envdet bench gives the CW rise and the step at tt at the ends of every code's range. k = 0.0374 a unit and an injection of -1.53 mV come from the model bench at tt in the CI run of commit 384f760, and a = 25 k = 0.935. These are estimates from the detector alone, and the transistor figures of every code are in doc/modes.md.

Command: `python3 scripts/code_units.py --unit-k 0.0374 --injection-mv -1.53 --source "the model bench at tt in the CI run of commit 384f760"`, envdet bench, schematic, tt.

| Index | CW rise (mV) | Step (mV) |
|---|---|---|
| 0.03 | 219.6 | 15.9 |
| 0.05 | 219.6 | 26.0 |
| 0.07 | 219.6 | 35.6 |
| 0.15 | 219.6 | 70.0 |
| 0.34 | 219.6 | 132.4 |
| 1 | 219.6 | 218.7 |

| Code | Index | Units | Fraction | One unit fewer | One unit more |
|---|---|---|---|---|---|
| 0 | 0.03 | 1 | 0.449 | none | 1.000 |
| 0 | 0.07 | 1 | 0.201 | none | 0.448 |
| 1 | 0.07 | 3 | 0.695 | 0.448 | 0.942 |
| 1 | 0.15 | 3 | 0.353 | 0.227 | 0.478 |
| 2 | 0.15 | 5 | 0.604 | 0.478 | 0.729 |
| 2 | 0.34 | 5 | 0.319 | 0.253 | 0.386 |
| 3 | 0.34 | 9 | 0.585 | 0.518 | 0.651 |
| 3 | 1 | 9 | 0.354 | 0.314 | 0.394 |

Outside the aim of 0.3 to 0.6 for codes 1 to 3 with the chosen counts: code 1 at 0.07 reads 0.695; code 2 at 0.15 reads 0.604. Code 0 keeps the single unit, whose aim is 0.43, 0.26 and 0.19 of the step at 3, 5 and 7%.
