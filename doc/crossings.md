# Corner crossings

Written by scripts/crossings_table.py (make crossings); the crossing corners
are those that `make crossings` writes into build/crossings.toml.

Each block's shortest bench, run once outside CI at the crossings that the
ranges allow, on the netlists that signoff/digsieve.toml named when it ran
(the rows table gives each row's netlist).
The table was written from the runs of this command:

    signoff sim build/crossings.toml switch nonov comparator ota loop kick --corner x_ss_cold_typrc,x_ff_hot_lowv,x_ss_cold_lowrc,x_ff_hot_highrc -j 1 --out build/signoff/crossings_b
    signoff sim build/crossings.toml settle --corner x_ss_cold_typrc,x_ff_hot_lowv -j 1 --out build/signoff/crossings_a1
    signoff sim build/crossings.toml settle --corner x_ss_cold_lowrc,x_ff_hot_highrc -j 1 --out build/signoff/crossings_a2

| corner | process, supply, temperature, passives, IBIAS |
|---|---|
| x_ss_cold_typrc | ss, 1.62 V, -40 C, typical R and C, 8 uA |
| x_ff_hot_lowv | ff, 1.62 V, 125 C, low R and C, 12 uA |
| x_ss_cold_lowrc | ss, 1.62 V, -40 C, low R and C, 8 uA |
| x_ff_hot_highrc | ff, 1.98 V, 125 C, high R and C, 12 uA |

## Rows

| row | where | value | unit | netlist |
|---|---|---|---|---|
| ota_gain | x_ss_cold_typrc | 69.042055156 | dB | schematic |
| ota_gain | x_ff_hot_lowv | 67.684374124 | dB | schematic |
| ota_gain | x_ss_cold_lowrc | 69.042055159 | dB | schematic |
| ota_gain | x_ff_hot_highrc | 70.716719421 | dB | schematic |
| phase_margin | x_ss_cold_typrc | 82.83599 | deg | schematic |
| phase_margin | x_ff_hot_lowv | 82.98867 | deg | schematic |
| phase_margin | x_ss_cold_lowrc | 82.61973 | deg | schematic |
| phase_margin | x_ff_hot_highrc | 83.40371 | deg | schematic |
| int2_phase_margin | x_ss_cold_typrc | 87.45854 | deg | schematic |
| int2_phase_margin | x_ff_hot_lowv | 87.80473 | deg | schematic |
| int2_phase_margin | x_ss_cold_lowrc | 87.63985 | deg | schematic |
| int2_phase_margin | x_ff_hot_highrc | 87.51224 | deg | schematic |
| cmfb_phase_margin | x_ss_cold_typrc | 94.42481 | deg | schematic |
| cmfb_phase_margin | x_ff_hot_lowv | 107.21665 | deg | schematic |
| cmfb_phase_margin | x_ss_cold_lowrc | 95.02293 | deg | schematic |
| cmfb_phase_margin | x_ff_hot_highrc | 101.58713 | deg | schematic |
| cmfb_startup | x_ss_cold_typrc | 5.0 |  | schematic |
| cmfb_startup | x_ff_hot_lowv | 4.0 |  | schematic |
| cmfb_startup | x_ss_cold_lowrc | 5.0 |  | schematic |
| cmfb_startup | x_ff_hot_highrc | 4.0 |  | schematic |
| switch_ronc | x_ss_cold_typrc | 12.305 | ns | schematic |
| switch_ronc | x_ff_hot_lowv | 0.251 | ns | schematic |
| switch_ronc | x_ss_cold_lowrc | 10.566 | ns | schematic |
| switch_ronc | x_ff_hot_highrc | 0.165 | ns | schematic |
| switch_off | x_ss_cold_typrc | 4.48 |  | schematic |
| switch_off | x_ff_hot_lowv | 4.53 |  | schematic |
| switch_off | x_ss_cold_lowrc | 4.48 |  | schematic |
| switch_off | x_ff_hot_highrc | 4.88 |  | schematic |
| nonov_gaps | x_ss_cold_typrc | 3.28547 | ns | schematic |
| nonov_gaps | x_ff_hot_lowv | 3.20189 | ns | schematic |
| nonov_gaps | x_ss_cold_lowrc | 3.28547 | ns | schematic |
| nonov_gaps | x_ff_hot_highrc | 2.38922 | ns | schematic |
| nonov_gaps_large | x_ss_cold_typrc | 3.23499 | ns | schematic |
| nonov_gaps_large | x_ff_hot_lowv | 3.18506 | ns | schematic |
| nonov_gaps_large | x_ss_cold_lowrc | 3.23499 | ns | schematic |
| nonov_gaps_large | x_ff_hot_highrc | 2.36872 | ns | schematic |
| comparator_decisions | x_ss_cold_typrc | 0.0 |  | schematic |
| comparator_decisions | x_ff_hot_lowv | 0.0 |  | schematic |
| comparator_decisions | x_ss_cold_lowrc | 0.0 |  | schematic |
| comparator_decisions | x_ff_hot_highrc | 0.0 |  | schematic |
| comparator_time | x_ss_cold_typrc | 2.25 | ns | schematic |
| comparator_time | x_ff_hot_lowv | 0.94 | ns | schematic |
| comparator_time | x_ss_cold_lowrc | 2.25 | ns | schematic |
| comparator_time | x_ff_hot_highrc | 0.91 | ns | schematic |
| ota_tail_margin | x_ss_cold_typrc | 83.347939506 | mV | schematic |
| ota_tail_margin | x_ff_hot_lowv | 181.1078433 | mV | schematic |
| ota_tail_margin | x_ss_cold_lowrc | 83.347939506 | mV | schematic |
| ota_tail_margin | x_ff_hot_highrc | 380.39431528 | mV | schematic |
| ota_tail_margin_input_cm | x_ss_cold_typrc vin_cm_offset=0.15 | 83.200807775 | mV | schematic |
| ota_tail_margin_input_cm | x_ff_hot_lowv vin_cm_offset=0.15 | 180.96025185 | mV | schematic |
| ota_tail_margin_input_cm | x_ss_cold_lowrc vin_cm_offset=0.15 | 83.200807775 | mV | schematic |
| ota_tail_margin_input_cm | x_ff_hot_highrc vin_cm_offset=0.15 | 380.2461052 | mV | schematic |
| transfer_settling | x_ss_cold_typrc | 38.81 | ns | schematic |
| transfer_settling | x_ff_hot_lowv | 51.06 | ns | schematic |
| transfer_settling_hot | x_ss_cold_typrc temp=125 | 50.96 | ns | schematic |
| transfer_settling_hot | x_ff_hot_lowv temp=125 | 51.06 | ns | schematic |
| transfer_settling_input_cm | x_ss_cold_typrc vin_cm_offset=-0.15 | 39.59 | ns | schematic |
| transfer_settling_input_cm | x_ff_hot_lowv vin_cm_offset=-0.15 | 51.06 | ns | schematic |
| transfer_settling | x_ss_cold_lowrc | 35.24 | ns | schematic |
| transfer_settling | x_ff_hot_highrc | 51.33 | ns | schematic |
| transfer_settling_hot | x_ss_cold_lowrc temp=125 | 51.08 | ns | schematic |
| transfer_settling_hot | x_ff_hot_highrc temp=125 | 51.33 | ns | schematic |
| transfer_settling_input_cm | x_ss_cold_lowrc vin_cm_offset=-0.15 | 35.69 | ns | schematic |
| transfer_settling_input_cm | x_ff_hot_highrc vin_cm_offset=-0.15 | 51.31 | ns | schematic |

## Bench figures

| switch | ronc_ns | off_decades |
|---|---|---|
| x_ff_hot_highrc | 0.165 | 4.88 |
| x_ff_hot_lowv | 0.251 | 4.53 |
| x_ss_cold_lowrc | 10.57 | 4.48 |
| x_ss_cold_typrc | 12.3 | 4.48 |

| nonov | t_se_ns | gap_min_ns | gap_min_k24_ns | gap_min_k48_ns | edge_ns | edge_k48_ns | t_se_skew48_ps |
|---|---|---|---|---|---|---|---|
| x_ff_hot_highrc | 0.1853 | 2.389 | 2.369 | 2.417 | 0.1858 | 0.1946 | 0.1003 |
| x_ff_hot_lowv | 0.235 | 3.202 | 3.185 | 3.251 | 0.2259 | 0.2341 | 0.1127 |
| x_ss_cold_lowrc | 0.2894 | 3.285 | 3.235 | 3.319 | 0.3194 | 0.3216 | 0.2089 |
| x_ss_cold_typrc | 0.2894 | 3.285 | 3.235 | 3.319 | 0.3194 | 0.3216 | 0.2089 |

| comparator | errors | tdec_ns | kick_fc | hold_ok |
|---|---|---|---|---|
| x_ff_hot_highrc | 0 | 0.91 | 16.48 | 1 |
| x_ff_hot_lowv | 0 | 0.94 | 15.96 | 1 |
| x_ss_cold_lowrc | 0 | 2.25 | 12.72 | 1 |
| x_ss_cold_typrc | 0 | 2.25 | 12.72 | 1 |

| ota | gain_db | gain_swing_db | tail_margin_mv | vcmi_v | vocm_v | ib1_ratio | ib2_ratio | cmfb_settle_periods | startup_cm_err_mv |
|---|---|---|---|---|---|---|---|---|---|
| x_ff_hot_highrc | 70.72 | 68.84 | 380.4 | 0.5949 | 0.9 | 1.01 | 1.01 | 4 | -1.888 |
| x_ff_hot_highrc_vin_cm_offset_0.15 | 70.72 | 68.84 | 380.2 | 0.5949 | 0.9 | 1.01 | 1.01 | 4 | -1.888 |
| x_ff_hot_lowv | 67.68 | 52.9 | 181.1 | 0.4358 | 0.7363 | 0.9987 | 0.9987 | 4 | 0.08472 |
| x_ff_hot_lowv_vin_cm_offset_0.15 | 67.68 | 52.9 | 181 | 0.4358 | 0.7363 | 0.9987 | 0.9987 | 4 | 0.08472 |
| x_ss_cold_lowrc | 69.04 | 68.07 | 83.35 | 0.2943 | 0.7367 | 0.982 | 0.982 | 5 | 3.617 |
| x_ss_cold_lowrc_vin_cm_offset_0.15 | 69.04 | 68.07 | 83.2 | 0.2943 | 0.7367 | 0.982 | 0.982 | 5 | 3.617 |
| x_ss_cold_typrc | 69.04 | 68.07 | 83.35 | 0.2943 | 0.7367 | 0.982 | 0.982 | 5 | 2.806 |
| x_ss_cold_typrc_vin_cm_offset_0.15 | 69.04 | 68.07 | 83.2 | 0.2943 | 0.7367 | 0.982 | 0.982 | 5 | 2.806 |

| loop | pm_deg | pm_int2_deg | pm_cmfb_deg |
|---|---|---|---|
| x_ff_hot_highrc | 83.4 | 87.51 | 101.6 |
| x_ff_hot_lowv | 82.99 | 87.8 | 107.2 |
| x_ss_cold_lowrc | 82.62 | 87.64 | 95.02 |
| x_ss_cold_typrc | 82.84 | 87.46 | 94.42 |

| settle | time_ns | worst_slot | tail_margin_min_mv | v1cm_kick_open_mv |
|---|---|---|---|---|
| x_ff_hot_highrc | 51.33 | 5 | 291.7 | 132.8 |
| x_ff_hot_highrc_temp_125 | 51.33 | 5 | 291.7 | 132.8 |
| x_ff_hot_highrc_vin_cm_offset_-0.15 | 51.31 | 5 | 291.7 | 131.8 |
| x_ff_hot_lowv | 51.06 | 5 | 114.6 | 76.12 |
| x_ff_hot_lowv_temp_125 | 51.06 | 5 | 114.6 | 76.12 |
| x_ff_hot_lowv_vin_cm_offset_-0.15 | 51.06 | 5 | 114.4 | 77.5 |
| x_ss_cold_lowrc | 35.24 | 3 | 25.24 | 101.9 |
| x_ss_cold_lowrc_temp_125 | 51.08 | 5 | 64.83 | 83.88 |
| x_ss_cold_lowrc_vin_cm_offset_-0.15 | 35.69 | 3 | 25.99 | 102 |
| x_ss_cold_typrc | 38.81 | 3 | 20.05 | 107.9 |
| x_ss_cold_typrc_temp_125 | 50.96 | 5 | 60.59 | 88.42 |
| x_ss_cold_typrc_vin_cm_offset_-0.15 | 39.59 | 3 | 20.38 | 108.4 |

| kick | kick_diff_dec_uv | kick_diff_uv | kick_cm_mv |
|---|---|---|---|
| x_ff_hot_highrc | -698.4 | 1.368e+04 | 104 |
| x_ff_hot_lowv | -2750 | 9427 | 61.32 |
| x_ss_cold_lowrc | 1336 | 7957 | 30.19 |
| x_ss_cold_typrc | 1101 | 7649 | 29.74 |

