# Crossed corners

The specification allows any supply from 1.62 to 1.98 V at any temperature from 0 to 85 C, while the locked corners pair the slow process with the low supply and the fast process with the high supply. We ran the shortest bench of each block once at three crossings that the locked corners do not cover:

| Corner | Process | Supply (V) | Temperature (C) | res and cap |
|---|---|---|---|---|
| ff_hot_low_vdd | ff | 1.62 | 85 | nominal |
| ss_cold_rc_low | ss | 1.62 | 0 | low |
| ff_cold_rc_high | ff | 1.98 | 0 | high |

The corners and benches are in sweeps/crossed.toml, which CI does not run. `make crossed` runs every bench at every crossing, one ngspice process at a time, and keeps each output in build/crossed. Its rows repeat the bars that the blocks are held to at the locked corners, and the ladder gets its own deck (benches/ladder.sp). A new block bench, such as the flash input stage's, is added as one [[bench]] entry in sweeps/crossed.toml and one name in CROSSED_BENCHES of the Makefile.

## Results

Every figure is from one `make crossed` of this tree, that is `signoff sim sweeps/crossed.toml BENCH --corner CORNER` for each bench and corner, run while a clean-clone CI run shared the machine. The loop and settling benches hold stage1 on the capacitance-only extraction of the drawn MDAC core, as CI does, and every other block is its schematic. The settling bench then held the whole flash. Since commit 3678d78 it loads the MDAC with each flash slice's input stage and, since 3a6be1d, 8 fF for its latch's inputs, without the latch; `make crossed` has not been run again since, so these figures are still those of the whole flash.

| Block | Figure | Bar | ff_hot_low_vdd | ss_cold_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| bootstrap | ron_max_ohm | 150 max | 130.5 | 112.1 | 67.8 |
| bootstrap | stress_max_v (V) | 1.98 max | 1.662 | 1.797 | **1.9885** |
| ota | a0_db | 60 min | 66.0 | 67.1 | 70.1 |
| ota | gbw_mhz | 200 min | 302 | 336 | 355 |
| clockgen | gap_21_ns | 0.3 min | 0.872 | 1.205 | 0.607 |
| clockgen | gap_12_ns | 0.3 min | 2.32 | 2.82 | 1.42 |
| clockgen | phi2_width_ns | 28.5 min | 31.95 | 31.80 | 31.90 |
| clockgen | phi1e_lead_ns | 0.1 min | 0.232 | 0.267 | 0.144 |
| clockgen | cmp1_lag_ns | 0.1 min | 0.304 | 0.485 | 0.228 |
| clockgen | decide_ns | 1.5 min at the slow corner | 2.25 | 2.61 | 1.33 |
| clockgen | cmp1_width_ns | 1.0 min | 2.98 | 3.57 | 1.81 |
| clockgen | flash_window_ns | 1.0 min | 2.54 | 2.94 | 1.52 |
| dac_driver | errors (of 43 conditions) | 0 max | 0 | 0 | 0 |
| comparator | t_decide_ns, 1 mV, flash slice | 1 max | 0.959 | 0.964 | 0.576 |
| comparator | t_decide_ns, 1 mV, stage-1 wiring | 1 max | 0.714 | **1.006** | 0.564 |
| flash_input | offset_mv at the residue, nominal devices | | -1.65 | -0.60 | -0.40 |
| flash_input | gain_error_pct at the residue, nominal devices | | 0.35 | 0.13 | 0.09 |
| flash_input | load_amplify_ff on each residue line | 620 max | 589.2 | 571.2 | 576.5 |
| flash_input | load_track_ff | 620 max | 99.1 | 103.7 | 97.4 |
| flash_input | load_step_ff when cmp2 rises | 20 max | 0.018 | 0.004 | 0.011 |
| ladder | tap_error_mv | 7.8 max | 0.0 | 0.0 | 0.0 |
| ladder | ladder_ua | | 18.8 | 23.0 | 17.2 |
| MDAC loop, extracted core | pm_dm_deg | 60 min | 84.7 | 82.1 | 84.9 |
| MDAC loop, extracted core | pm_cm_deg | 45 min | 92.4 | 94.4 | 91.6 |
| stage 1, extracted core | settling error_mv | 8 max | 5.51 | 3.09 | 2.36 |

Figures in bold miss their bar. The comparator bench is the flash slice (flash_input with its comparator on taps 1 and 31), and without mismatch it prints the systematic offset and gain error at the residue, not the 30-sample sigma of the locked row. The ladder's tap error is below 1e-9 mV, since its resistors are linear in the model, and its current follows the res corner.

## Findings

- The bootstrap stress at ff_cold_rc_high was the same excess as at the locked ff_cold (1.9886 V), because both sit at 1.98 V and 0 C. The res and cap corner did not move it. The redesigned bootstrap meets it (see below).
- The bare comparator in stage-1 wiring misses 1 ns at ss_cold_rc_low by 6 ps, about as at the locked ss_cold. Low res and cap do not help the latch, whose load is mostly gate capacitance. The flash slice meets 1 ns here. It stays on the pending list under comparator_decision_time.
- The stage-1 decision window at ff_cold_rc_high (1.33 ns) is below 1.5 ns, but that bar covers the stage-1 decision and decode at the slow corners only, and the comparator decides in 0.56 ns at this crossing. The decode time at this crossing was not simulated on its own.
- The settling error on the extracted core is largest at ff_hot_low_vdd (5.51 mV), above the 3.4 mV or less of the locked corners, and still within 8 mV. Heat at the low supply leaves the OTA with its lowest gain and bandwidth of the set (66.0 dB, 302 MHz).
- Everything else meets its bar at all three crossings.

The first `make crossed`, on the schematic before the flash input stages and the drawn core, gave the same two misses (1.9885 V and 1.0015 ns) and settling errors of 1.54, 1.06 and 0.47 mV.

## After the device voltage work

The bootstrap on its inner rail, the clock generator with the cmp2 pulse and driven stack nodes, and the DAC driver with driven stack nodes were run again at the three crossings, `signoff sim sweeps/crossed.toml BENCH --corner CORNER`, with the device voltage scan as each deck's post script. The other benches of the table above were not run again.

| Block | Figure | Bar | ff_hot_low_vdd | ss_cold_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| bootstrap | ron_max_ohm | 150 max | 131.4 | 113.1 | 68.2 |
| bootstrap | peak_v, every device pair (V) | 1.98 max | 1.7035 | 1.797 | 1.9487 |
| clockgen | cmp2_lead_ns | 3 min | 29.59 | 28.28 | 30.13 |
| clockgen | cmp2_width_ns | 1.0 min | 2.44 | 3.74 | 1.92 |
| clockgen | flash_window_ns | 1.0 min | 2.39 | 3.63 | 1.88 |
| clockgen | gap_21_ns, gap_12_ns | 0.3 min | 0.833, 2.06 | 1.170, 3.38 | 0.636, 1.68 |
| clockgen | peak_v, held_v (V) | 2.18, 1.98 max | 1.7079, 1.62 | 1.7137, 1.622 | 2.1044, 1.98 |
| dac_driver | errors (of 58 conditions) | 0 max | 0 | 0 | 0 |
| dac_driver | peak_v, held_v (V) | 2.18, 1.98 max | 1.7813, 1.62 | 1.7296, 1.6203 | 2.1434, 1.98 |

Every row of these three benches is met at the three crossings.

## After the lower-power flash, comparator and ladder

On commit e4345a1 the benches whose cells changed ran at the three crossings, one at a time as `make crossed` runs them (`signoff sim sweeps/crossed.toml BENCH --corner CORNER`), beside the CI run of the same commit. The crossed decision time row now has the project's 0.85 ns.

| Bench | Figure | Limit | ff_hot_low_vdd | ss_cold_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| comparator_speed | t_decide_ns | 0.85 max | 0.506 | 0.760 | 0.403 |
| flash_load | load_amplify_ff, load_track_ff, load_step_ff | 620, 620, 20 max | 601.6, 99.1, 1.43 | 564.7, 103.7, 1.10 | 595.8, 97.4, 2.55 |
| ladder | ladder_kohm | | 6.64 | 5.42 | 7.26 |
| settling | error_mv | 8 max | 7.32 | 3.10 | 2.87 |

The loop bench met both phase margins at every crossing. The settling error at ff_hot_low_vdd grew from 5.51 mV in the first crossed run to 7.32 mV, within 8 mV but with less margin than at any locked corner (5.15 mV at ss_hot). That run predates the flash input stages' own changes, and we did not trace which change moved it. The 30-sample comparator bench was not run at the crossings. The bootstrap, clock generator and DAC driver cells did not change, so their figures above stand. A first comparator_speed run at ff_hot_low_vdd ran out of its 30 minutes under a niced, loaded machine and was run again.

## Clock divider

The clkdiv bench ran at the three crossings on commit 1312f00 (`signoff sim sweeps/crossed.toml clkdiv --corner CORNER`, schematic), with the same rows as at the locked corners. Every row is met. The deck holds no kit resistor or capacitor, so ss_cold_rc_low and ff_cold_rc_high read what ss_cold and ff_cold read.

| Figure | Limit | ff_hot_low_vdd | ss_cold_rc_low | ff_cold_rc_high |
|---|---|---|---|---|
| edges_missing | 0 max | 0 | 0 | 0 |
| first_edge_errors | 0 max | 0 | 0 | 0 |
| first_edge_delay_ns | 1 max | 0.414 | 0.564 | 0.285 |
| duty_a_pct, duty_b_pct | 49.5 to 50.5 | 49.96, 49.96 | 49.90, 49.91 | 49.97, 49.98 |
| skew_fall_rise_ns, skew_rise_fall_ns | 0.1 max | 0.026, 0.031 | 0.059, 0.062 | 0.020, 0.023 |
| shortest pulse of clka and clkb (ns) | 31.5 min | 31.97 | 31.94 | 31.98 |
| rsta_n, rstb_n release after its clock rises (ns) | 1 to 24 | 16.07, 16.08 | 16.14, 16.17 | 16.08, 16.09 |
| rstb_lag_ns | 0 min | 32.02 | 32.02 | 32.01 |
| rstb_clk2_margin_ns | 3 min | 15.48 | 15.21 | 15.61 |
| peak_v, held_v (V) | 2.18, 1.98 max | 1.698, 1.620 | 1.759, 1.620 | 2.072, 1.980 |
