# Flash preamplifier lag behind the residue

After the quarter-current change the flash preamplifier outputs had a time constant of 6 to 10 ns, and they still lagged the residue when cmp2 rose, 28.3 to 30.1 ns after phi2. The transistor SNDR at ss_hot fell to 39.24 dB with gear integration, and the flash decided 17 of the 64 samples of that record otherwise than the residue at its cmp2 rise asked for, by up to 10.8 mV at the residue. The MDAC's residue itself was right: the same residues quantized ideally give 42.6 dB.

The lag grows with how far the preamplifier input moves in amplify. The top plate first jumps toward minus the tap, because the residue starts near zero, and then follows the residue to its final value, so the outer trip points move outward. The recorded residue is worse than a settling from zero, because it often swings 60 to 140 mV the other way in the first 2 ns (samples 10, 17, 23, 42 and 49 of the ss_hot record) before it turns toward its final value.

## Why the benches passed

- The comparator row and the model's flash deck stepped the residue through 2 kOhm and 0.5 pF early in amplify, so the preamplifiers had most of the phase to follow a settled level.
- The model's flash deck judged the first decision after the clock started, from the operating point, which gave a flash sigma of 4.05 mV at tt against 5.58 mV in the 30-sample comparator row.
- The conversion at ss_hot is held to 38 dB, and the model was compared with the transistors at tt alone.

## Model bench

The flash deck of the model bench now drives every slice with a residue that sits at vcm in track and rises from zero at the deck's own phi2 rise, by the slew rate and time constant of the same corner's MDAC run. The judged decision is the second of the run, after a whole track phase, as in the comparator row's bench. Each trip point is referred to the residue at the slice's own cmp2 rise. The deck holds slices 1, 5, 9, 13, 19, 23, 27 and 31, each pair on a ladder of its own, and the model takes the shift of every other slice by interpolation over the thresholds. Eight runs with seeds 1 to 8 give 64 slices for the sigma, taken about each slice's own mean.

A gain and an offset fitted to slices 1 and 31 alone did not describe the shipped cell. At ss_hot the nominal shifts of slices 1, 5, 9 and 13 were -14.2, -11.0, -7.6 and -3.6 mV, about 3 % of the threshold at the edge and 3.8 % near the middle, and the fitted gain read 40.24 dB where the shifts of each slice read 39.69 dB.

Runs on the shipped cell (`signoff sim signoff/joivane.toml model --corner ss_hot`, 402 s CPU, and scratch runs of the same block decks with the conversion's held values, build/dev/agree):

| Figure | tt | ss_hot |
|---|---|---|
| model SNDR reached by 90 % of 200 draws (dB) | | 39.69 |
| flash sigma at the residue, 64 slices (mV) | 4.97 | 5.11 |
| model without mismatch on the 64 held values of the conversion (dB) | 42.26 | 41.47 |
| transistors, gear, same values (dB) | | 39.24 |

The model bench therefore shows the miss at ss_hot, but the model without mismatch still reads 2.2 dB above the transistors there, because the deck's residue settles from zero and the recorded one first swings away. On the repaired cell the lag no longer moves any decision (below), so the deck's simpler residue no longer matters to the figures.

## Repair

The preamplifier now has a 1.25/0.5 um tail (4.9 to 5.4 uA) and a split load: a 0.35 x 45 um res_high_po from the supply to a common node, then two 0.35 x 55 um segments to each output. The common segment sets the output common mode, and only the per-side segments load the differential output, so the gain is about 5 and the time constant 1.5 to 2.1 ns. The clamps are 10/0.15 um with the body on vdd, and the clamp sink is 0.42/3.6 um, so the replica current follows the larger load current of a saturated output.

Variants were compared on a scratch deck of slices 16, 20, 23, 27 and 31 on the shipped clock generator and ladder, each with a residue that either rises from zero with a 4.5 ns or 5.5 ns time constant or steps in 0.5 ns, no mismatch (build/dev/lag in a scratch worktree). The excess is the shift of slice 31 beyond what the residue's own settling leaves at cmp2 rise:

| Cell | Gain (tt, ss_hot) | Time constant (ns, tt, ss_hot) | Slice vdd current at tt (uA) | Excess at ss_hot, 4.5 / 5.5 ns (mV) |
|---|---|---|---|---|
| quarter-current cell | 7.78, 7.40 | 7.33, 8.88 | 3.86 | 13.95 / 19.77 |
| cell before the quarter-current change | 5.82, 6.06 | 1.71, 2.09 | 16.80 | 0.76 / 1.64 |
| 1.25 um tail, three 60 um segments, 2 x 40 um res_xhigh_po between the outputs | 4.88, 4.85 | 1.97, 2.41 | 6.09 | 0.95 / 2.08 |
| kept: 1.25 um tail, split load | 4.87, 4.80 | 1.78, 2.14 | 5.78 (DC) | 0.76 / 1.70 |

- The clamps alone (none, 8 um, two fingers) did not close the lag, and a clamp of 10 um or less without a lower differential load read -19 to -63 mV of reset headroom at ss_cold.
- A resistor between the outputs lowers the differential gain and the time constant for no current. It was first tried in res_xhigh_po for its small capacitance per ohm. That device loses its temperature coefficient in ngspice, so its gain over temperature would not be simulated, and the split load does the same job in res_high_po with less capacitance on the outputs.
- No variant at the present current fits the project's 1.2 mW target. The kept cell draws about 2.2 uA more per slice, about 0.12 mW at tt.

The gear conversion with the residue saved (build/dev/convrec, the analog core extracted, 64 samples at bin 11) reads:

| Cell | tt (dB) | ss_hot (dB) | flash decisions otherwise than the residue at cmp2 rise, ss_hot |
|---|---|---|---|
| quarter-current cell | | 39.24 | 17 |
| res_xhigh_po variant | 42.57 | 42.61 | 0 |
| kept cell | 42.57 | 42.61 | 0 |

The two variants give the same codes at both corners. The kept cell's block rows, from `signoff sim signoff/joivane.toml flash_stress flash_load comparator_speed ladder_taps --corner tt,ss_hot,ss_cold,ff_cold -j 3` (1310 s CPU):

| Row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| flash_reset_headroom (mV) | 91.6 | 91.8 | 66.4 | 124.3 |
| flash_device_peak (V) | 1.953 | 1.772 | 1.760 | 2.142 |
| flash_device_held (V) | 1.801 | 1.654 | 1.659 | 1.9807 |
| flash_load amplify, step (fF) | 597.1, 0.31 | 613.9, 0.47 | 596.1, 0.44 | 576.6, 0.19 |
| comparator_decision_time, flash slice and stage 1 (ns) | 0.424, 0.515 | 0.725, 0.703 | 0.691, 0.760 | 0.285, 0.404 |
| ladder_tap_recovery (mV) | 0.131 | 0.371 | 0.407 | 0.146 |

- held_v at ff_cold rose from 1.9803 to 1.9807 V. The faster output ramps faster at phi2 rise and couples through the latch inputs' gate-drain capacitance into fn while the reset device holds it. Every faster variant did the same, the cell before the quarter-current change too.
- The flash slice now sets the decision time at ss_hot, 0.725 ns against 0.85 ns, because its gain fell from 7.4 to 4.8.
- The flash load in amplify at ss_hot rose from 605.8 to 613.9 fF against 620 fF, with the input pair's larger current.

## Clean-clone CI run

Run CI-0162beb (the whole `bash .ci/run` on a clean clone of commit 0162beb) read the transistor SNDR at 42.57, 42.57, 42.79 and 42.50 dB at tt, ss_hot, ss_cold and ff_cold, the model bench at 40.91, 40.96, 41.20 and 40.87 dB with a flash sigma of 5.33, 5.02, 4.87 and 5.61 mV, and the model without mismatch within 0.00 to 0.18 dB of the transistors at every corner. The 30-sample flash comparator row read 6.93 mV at tt against 5.58 mV with the quarter-current stage, and the power at tt 1.299 mW.
