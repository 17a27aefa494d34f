# Crossings

Written by scripts/crossings.py (`make crossings`), which runs each block's shortest bench once at the crossings of the specification's supply, temperature and process ranges that the three signoff corners leave out. Every figure is from the schematic, without mismatch samples. A row line is signoff's verdict on that figure at that crossing, and a missed row is kept as it was printed.

Run of commit 119f4a5 with uncommitted changes on 2026-12-24.

| Crossing | Process | vdd (V) | Temperature (C) | Passives | What it crosses |
|---|---|---|---|---|---|
| slow_cold_high | ss | 1.3 | -25 | wcs | slow devices, cold, at the high supply |
| fast_hot_low | ff | 1.1 | 85 | bcs | fast devices, hot, at the low supply |
| slow_bcs | ss | 1.1 | -25 | bcs | slow devices with fast passives |
| fast_wcs | ff | 1.3 | 85 | wcs | fast devices with slow passives |

## startup (bias and detector start-up)

| Crossing | Figures | Rows |
|---|---|---|
| slow_cold_high | ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 5 more; see build/crossings/startup-slow_cold_high/spec/startup/slow_cold_high/run.log | startup, not measured: 1 of 1 runs gave no value: at slow_cold_high, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 5 more; see build/crossings/startup-slow_cold_high/spec/startup/slow_cold_high/run.log |
| fast_hot_low | i_pd_avg=-3.0433e-09, i_pd_na=3.0433, env_end=0.11034, t_bias_us=1.7365, env_final_mv=110.34 | startup, met on the schematic: 1.736545 us (at most 3) at fast_hot_low |
| slow_bcs | i_pd_avg=-4.8235e-11, i_pd_na=0.048235, env_end=0.071075, t_bias_us=1.6385, env_final_mv=71.075 | startup, met on the schematic: 1.638461 us (at most 3) at slow_bcs |
| fast_wcs | i_pd_avg=-3.2524e-09, i_pd_na=3.2525, env_end=0.11146, t_bias_us=2.6759, env_final_mv=111.46 | startup, met on the schematic: 2.675902 us (at most 3) at fast_wcs |

## noise (detector output noise through the stages)

| Crossing | Figures | Rows |
|---|---|---|
| slow_cold_high | vn_in_uv=202.98, vn_out_mv=46.348 | noise, met on the schematic: 202.9778 uV (at most 300) at slow_cold_high |
| fast_hot_low | vn_in_uv=242.96, vn_out_mv=31.021 | noise, met on the schematic: 242.956 uV (at most 300) at fast_hot_low |
| slow_bcs | vn_in_uv=192.32, vn_out_mv=38.098 | noise, met on the schematic: 192.3227 uV (at most 300) at slow_bcs |
| fast_wcs | vn_in_uv=244.2, vn_out_mv=30.926 | noise, met on the schematic: 244.2041 uV (at most 300) at fast_wcs |
