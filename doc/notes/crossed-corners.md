# Crossed corners

The specification allows any supply from 1.62 to 1.98 V at any temperature from 0 to 85 C, while the locked corners pair the slow process with the low supply and the fast process with the high supply. We ran the shortest bench of each block once at three crossings that the locked corners do not cover:

| Corner | Process | Supply (V) | Temperature (C) | res and cap |
|---|---|---|---|---|
| ff_hot_low_vdd | ff | 1.62 | 85 | nominal |
| ss_cold_rc_low | ss | 1.62 | 0 | low |
| ff_cold_rc_high | ff | 1.98 | 0 | high |

The corners and benches are in sweeps/crossed.toml, which CI does not run. `make crossed` runs every bench at every crossing, one ngspice process at a time, and keeps each output in build/crossed. Its rows repeat the bars that the blocks are held to at the locked corners, and the ladder gets its own deck (benches/ladder.sp). A new block bench, such as the flash input stage's, is added as one [[bench]] entry in sweeps/crossed.toml and one name in CROSSED_BENCHES of the Makefile.

## Results

Every figure is from the schematic (xschem netlists of the leaf cells), from one `make crossed` of this tree, that is `signoff sim sweeps/crossed.toml BENCH --corner CORNER` for each bench and corner.

| Block | Figure | Bar | ff_hot_low_vdd | ss_cold_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| bootstrap | ron_max_ohm | 150 max | 130.5 | 112.1 | 67.8 |
| bootstrap | stress_max_v (V) | 1.98 max | 1.662 | 1.797 | **1.9885** |
| ota | a0_db | 60 min | 66.0 | 67.1 | 70.1 |
| ota | gbw_mhz | 200 min | 302 | 336 | 355 |
| clockgen | gap_21_ns | 0.3 min | 0.816 | 1.115 | 0.562 |
| clockgen | gap_12_ns | 0.3 min | 2.30 | 2.79 | 1.40 |
| clockgen | phi2_width_ns | 28.5 min | 31.96 | 31.83 | 31.92 |
| clockgen | phi1e_lead_ns | 0.1 min | 0.271 | 0.314 | 0.177 |
| clockgen | cmp1_lag_ns | 0.1 min | 0.228 | 0.348 | 0.174 |
| clockgen | decide_ns | 1.5 min at the slow corner | 2.35 | 2.76 | 1.40 |
| clockgen | flash_window_ns | 1.0 min | 2.51 | 2.90 | 1.50 |
| dac_driver | errors (of 43 conditions) | 0 max | 0 | 0 | 0 |
| comparator | t_decide_ns, 1 mV | 1 max | 0.715 | **1.0015** | 0.560 |
| comparator | offset_mv, nominal devices | | 5.08 | 5.88 | 5.24 |
| ladder | tap_error_mv | 7.8 max | 0.0 | 0.0 | 0.0 |
| ladder | ladder_ua | | 18.8 | 23.0 | 17.2 |
| MDAC loop | pm_dm_deg | 60 min | 86.8 | 86.6 | 86.5 |
| MDAC loop | pm_cm_deg | 45 min | 89.2 | 89.4 | 89.1 |
| stage 1 | settling error_mv | 8 max | 1.54 | 1.06 | 0.47 |

Figures in bold miss their bar. The comparator offset is the bench's systematic offset with mismatch off (one run, seed 1), not the 30-sample sigma of the locked row. The ladder's tap error is below 1e-9 mV, since its resistors are linear in the model, and its current follows the res corner.

## Findings

- The bootstrap stress at ff_cold_rc_high is the same excess as at the locked ff_cold (1.9886 V), because both sit at 1.98 V and 0 C. The res and cap corner does not move it. It stays on the pending list under bootstrap_device_stress.
- The comparator misses 1 ns at ss_cold_rc_low by 1.5 ps, the same margin as at the locked ss_cold. Low res and cap do not help the latch, whose load is mostly gate capacitance.
- `signoff sim` printed clock_decision_window as missed at ff_cold_rc_high (1.40 ns), although the row in sweeps/crossed.toml names only ss_cold_rc_low, in the same way as the locked row names only the slow corners. The 1.5 ns bar covers the stage-1 decision and decode at the slow corners. At ff_cold_rc_high the comparator decides in 0.56 ns, so we do not count 1.40 ns as a miss, but the decode time at that corner was not simulated on its own.
- The bootstrap on-resistance is highest at ff_hot_low_vdd (130.5 ohm), close to the 132 ohm of ss_hot, because the boost follows the 1.62 V supply. It still meets 150 ohm.
