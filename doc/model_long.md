# Model on a long word

Written by scripts/model_long.py (`make model-long`). The model bench runs its carrier deck with a whole PRBS5 word of 31 bits instead of its short pattern, turned to start at its longest run of zeros, and compares the model's pulse-width distortion on that word with the transistors' (bias and detector from the schematic, the core from its reduced extraction). The model's parameters come from the same run, as in CI, and the specification's limit on the difference is 50 ns.

Run of commit fb763d0 (+ marks uncommitted changes) on 2026-12-24, corner tt: `signoff sim signoff/askrx.toml model --corner tt --at prbs_order=5 --out build/model_long/signoff`.

| Figure | Value |
|---|---|
| bits in the word | 31 |
| bit errors on the transistors | 0 |
| PWD on the transistors (ns) | 77.8 |
| PWD of the model (ns) | 63.5 |
| difference (ns) | 14.3 |
| PWD of the model on PRBS7 (ns) | 63.5 |
| detector rise time constant (ns) | 58.9 |
| detector fall time constant (ns) | 60.3 |
| threshold of the model, share of the step | 0.289 |
| stored threshold on the transistors, share of the step | 0.294 |

