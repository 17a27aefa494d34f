# Crossings

Written by scripts/crossings.py (`make crossings`), which runs each block's shortest bench once at the crossings of the specification's supply, temperature and process ranges that the three signoff corners leave out. Every figure is from the schematic, without mismatch samples. A row line is signoff's verdict on that figure at that crossing, and a missed row is kept as it was printed.

Runs of commit a620a4b (+ marks uncommitted changes), written on 2026-12-24.

| Crossing | Process | vdd (V) | Temperature (C) | Passives | What it crosses |
|---|---|---|---|---|---|
| slow_cold_high | ss | 1.3 | -25 | wcs | slow devices, cold, at the high supply |
| fast_hot_low | ff | 1.1 | 85 | bcs | fast devices, hot, at the low supply |
| slow_bcs | ss | 1.1 | -25 | bcs | slow devices with fast passives |
| fast_wcs | ff | 1.3 | 85 | wcs | fast devices with slow passives |

## startup (bias and detector start-up)

| Crossing | Figures | Rows |
|---|---|---|
| slow_cold_high | i_pd_avg=-2.4245e-11, i_pd_na=0.024245, env_end=0.07294, t_bias_us=1.9227, env_final_mv=72.94 | startup, met on the schematic: 1.922713 us (at most 3) at slow_cold_high |
| fast_hot_low | i_pd_avg=-3.0594e-09, i_pd_na=3.0594, env_end=0.11034, t_bias_us=1.7364, env_final_mv=110.34 | startup, met on the schematic: 1.73639 us (at most 3) at fast_hot_low |
| slow_bcs | i_pd_avg=-1.7601e-11, i_pd_na=0.017601, env_end=0.071075, t_bias_us=1.5282, env_final_mv=71.075 | startup, met on the schematic: 1.528181 us (at most 3) at slow_bcs |
| fast_wcs | i_pd_avg=-3.2714e-09, i_pd_na=3.2714, env_end=0.11146, t_bias_us=2.6768, env_final_mv=111.46 | startup, met on the schematic: 2.676836 us (at most 3) at fast_wcs |

## envdet (envelope detector with the carrier)

| Crossing | Figures | Rows |
|---|---|---|
| slow_cold_high | i_idle=-7.0087e-07, env_ref_cw=0.071967, env_one=0.307, env_zero=0.27989, env_ref_v=0.071967, cw_rise_mv=235.04, step_mv=27.115, i_bias_ua=0.70087, fall_start=8.0109e-06, fall_end=8.1087e-06, rise_start=1.2445e-05, rise_end=1.2516e-05, rise_ns=71.23, fall_ns=97.803, rf_rms=0.3522, rf_amp_v=0.49809 |  |
| fast_hot_low | i_idle=-1.2946e-06, env_ref_cw=0.10809, env_one=0.30855, env_zero=0.28428, env_ref_v=0.10809, cw_rise_mv=200.45, step_mv=24.262, i_bias_ua=1.2946, fall_start=8.0008e-06, fall_end=8.1009e-06, rise_start=1.2445e-05, rise_end=1.2508e-05, rise_ns=63.47, fall_ns=100.16, rf_rms=0.35175, rf_amp_v=0.49745 |  |
| slow_bcs | i_idle=-8.0926e-07, env_ref_cw=0.069852, env_one=0.29526, env_zero=0.26908, env_ref_v=0.069852, cw_rise_mv=225.41, step_mv=26.181, i_bias_ua=0.80926, fall_start=8.0009e-06, fall_end=8.0964e-06, rise_start=1.2445e-05, rise_end=1.2508e-05, rise_ns=63.43, fall_ns=95.55, rf_rms=0.35233, rf_amp_v=0.49827 |  |
| fast_wcs | i_idle=-1.0945e-06, env_ref_cw=0.10962, env_one=0.31982, env_zero=0.29469, env_ref_v=0.10962, cw_rise_mv=210.2, step_mv=25.133, i_bias_ua=1.0945, fall_start=8.0008e-06, fall_end=8.1165e-06, rise_start=1.2445e-05, rise_end=1.2517e-05, rise_ns=72.36, fall_ns=115.71, rf_rms=0.35161, rf_amp_v=0.49725 |  |

## noise (detector output noise through the stages)

| Crossing | Figures | Rows |
|---|---|---|
| slow_cold_high | vn_in_uv=202.98, vn_out_mv=46.348 | noise, met on the schematic: 202.9778 uV (at most 300) at slow_cold_high |
| fast_hot_low | vn_in_uv=242.96, vn_out_mv=31.021 | noise, met on the schematic: 242.956 uV (at most 300) at fast_hot_low |
| slow_bcs | vn_in_uv=192.32, vn_out_mv=38.098 | noise, met on the schematic: 192.3227 uV (at most 300) at slow_bcs |
| fast_wcs | vn_in_uv=244.2, vn_out_mv=30.926 | noise, met on the schematic: 244.2041 uV (at most 300) at fast_wcs |

## stability (stage self-bias loops and the gate-bias follower)

| Crossing | Figures | Rows |
|---|---|---|
| slow_cold_high | f_t_reset1=1.5303e+07, ph_t_reset1=-77.174, f_t_reset2=4.5733e+07, ph_t_reset2=-81.148, f_t_follow=2.0831e+06, ph_t_follow=-104.57, pm_reset1_deg=102.83, pm_reset2_deg=98.852, pm_bias1_deg=180, pm_bias2_deg=180, pm_follow_deg=75.427, f_follow_mhz=2.0831, pm_deg=75.427, gain1=18.474, gain2=18.474, bias1_peak_db=-42.688, bias2_peak_db=-10.573 | stability, met on the schematic: 75.4274 deg (at least 60) at slow_cold_high |
| fast_hot_low | f_t_reset1=1.107e+07, ph_t_reset1=-70.462, f_t_reset2=3.5757e+07, ph_t_reset2=-80.278, f_t_follow=2.9269e+06, ph_t_follow=-106.83, pm_reset1_deg=109.54, pm_reset2_deg=99.722, pm_bias1_deg=180, pm_bias2_deg=180, pm_follow_deg=73.174, f_follow_mhz=2.9269, pm_deg=73.174, gain1=12.242, gain2=12.241, bias1_peak_db=-24.684, bias2_peak_db=-24.676 | stability, met on the schematic: 73.1742 deg (at least 60) at fast_hot_low |
| slow_bcs | f_t_reset1=1.4878e+07, ph_t_reset1=-78.804, f_t_reset2=4.6109e+07, ph_t_reset2=-81.969, f_t_follow=2.7112e+06, ph_t_follow=-109.38, pm_reset1_deg=101.2, pm_reset2_deg=98.031, pm_bias1_deg=180, pm_bias2_deg=180, pm_follow_deg=70.624, f_follow_mhz=2.7112, pm_deg=70.624, gain1=18.35, gain2=18.35, bias1_peak_db=-42.939, bias2_peak_db=-9.2654 | stability, met on the schematic: 70.6242 deg (at least 60) at slow_bcs |
| fast_wcs | f_t_reset1=1.0954e+07, ph_t_reset1=-71.688, f_t_reset2=3.4051e+07, ph_t_reset2=-79.814, f_t_follow=2.2154e+06, ph_t_follow=-102.65, pm_reset1_deg=108.31, pm_reset2_deg=100.19, pm_bias1_deg=180, pm_bias2_deg=180, pm_follow_deg=77.352, f_follow_mhz=2.2154, pm_deg=77.352, gain1=12.383, gain2=12.382, bias1_peak_db=-26.116, bias2_peak_db=-26.116 | stability, met on the schematic: 77.3522 deg (at least 60) at fast_wcs |

## power (whole macro powered down)

| Crossing | Figures | Rows |
|---|---|---|
| slow_cold_high | i_supply=-3.4198e-10, i_pd_na=0.34198 | powerdown_current, met on the schematic: 0.341976 nA (at most 100) at slow_cold_high |
| fast_hot_low | i_supply=-5.466e-08, i_pd_na=54.66 | powerdown_current, met on the schematic: 54.65984 nA (at most 100) at fast_hot_low |
| slow_bcs | i_supply=-2.0711e-10, i_pd_na=0.20711 | powerdown_current, met on the schematic: 0.2071115 nA (at most 100) at slow_bcs |
| fast_wcs | i_supply=-6.4643e-08, i_pd_na=64.643 | powerdown_current, met on the schematic: 64.64348 nA (at most 100) at fast_wcs |

## core (core on the baseband detector, the 16-bit word, vdd held)

| Crossing | Figures | Rows |
|---|---|---|
| slow_cold_high | env_ref_cw=0.082136, env_cw=0.31021, env_zero=0.2825, env_ref_v=0.082136, cw_rise_mv=228.07, step_mv=27.71, fall_start=6.0199e-06, fall_end=6.1115e-06, rise_start=1.2687e-05, rise_end=1.2777e-05, rise_ns=89.82, fall_ns=91.596, wait_us=0, data_end_us=36.056, bit_errors=0, t_first_bit_us=6.9148, latency_ns=63.704, pwd_ns=42.943, threshold_frac=0.26396 | core_supply_up, met on the schematic: 0 (at most 0) at slow_cold_high supply_step=0.0<br>core_supply_up_pwd, met on the schematic: 42.9432 ns (at most 150) at slow_cold_high supply_step=0.0<br>core_supply_down, met on the schematic: 0 (at most 0) at slow_cold_high supply_step=0.0<br>core_supply_down_pwd, met on the schematic: 42.9432 ns (at most 150) at slow_cold_high supply_step=0.0 |
| fast_hot_low | env_ref_cw=0.068614, env_cw=0.27715, env_zero=0.25117, env_ref_v=0.068614, cw_rise_mv=208.54, step_mv=25.984, fall_start=6.0197e-06, fall_end=6.1096e-06, rise_start=1.2687e-05, rise_end=1.2774e-05, rise_ns=87.36, fall_ns=89.869, wait_us=0, data_end_us=36.056, bit_errors=0, t_first_bit_us=6.9145, latency_ns=63.394, pwd_ns=43.363, threshold_frac=0.27591 | core_supply_up, met on the schematic: 0 (at most 0) at fast_hot_low supply_step=0.0<br>core_supply_up_pwd, met on the schematic: 43.3626 ns (at most 150) at fast_hot_low supply_step=0.0<br>core_supply_down, met on the schematic: 0 (at most 0) at fast_hot_low supply_step=0.0<br>core_supply_down_pwd, met on the schematic: 43.3626 ns (at most 150) at fast_hot_low supply_step=0.0 |
| slow_bcs | env_ref_cw=0.066826, env_cw=0.28996, env_zero=0.26272, env_ref_v=0.066826, cw_rise_mv=223.13, step_mv=27.242, fall_start=6.0184e-06, fall_end=6.0978e-06, rise_start=1.2685e-05, rise_end=1.2761e-05, rise_ns=76.33, fall_ns=79.379, wait_us=0, data_end_us=36.056, bit_errors=0, t_first_bit_us=6.9088, latency_ns=57.668, pwd_ns=39.07, threshold_frac=0.2633 | core_supply_up, met on the schematic: 0 (at most 0) at slow_bcs supply_step=0.0<br>core_supply_up_pwd, met on the schematic: 39.0703 ns (at most 150) at slow_bcs supply_step=0.0<br>core_supply_down, met on the schematic: 0 (at most 0) at slow_bcs supply_step=0.0<br>core_supply_down_pwd, met on the schematic: 39.0703 ns (at most 150) at slow_bcs supply_step=0.0 |
| fast_wcs | env_ref_cw=0.084227, env_cw=0.29889, env_zero=0.27226, env_ref_v=0.084227, cw_rise_mv=214.66, step_mv=26.625, fall_start=6.021e-06, fall_end=6.1256e-06, rise_start=1.2689e-05, rise_end=1.2793e-05, rise_ns=104.1, fall_ns=104.58, wait_us=0, data_end_us=36.056, bit_errors=0, t_first_bit_us=6.923, latency_ns=71.888, pwd_ns=48.514, threshold_frac=0.27635 | core_supply_up, met on the schematic: 0 (at most 0) at fast_wcs supply_step=0.0<br>core_supply_up_pwd, met on the schematic: 48.5139 ns (at most 150) at fast_wcs supply_step=0.0<br>core_supply_down, met on the schematic: 0 (at most 0) at fast_wcs supply_step=0.0<br>core_supply_down_pwd, met on the schematic: 48.5139 ns (at most 150) at fast_wcs supply_step=0.0 |
