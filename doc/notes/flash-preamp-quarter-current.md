# Flash preamplifier at a quarter of the current

The 31 flash preamplifiers were the largest power item of the converter, 0.922 mW at tt with their switches and clamp bias in the block power run of b227b9b. We cut the tail to a quarter and made the loads four times longer, so the drop across a load, and with it the output common mode and the gain, stays where it was. The input pair, the switches, Cs, the clamps and their replica diode keep their sizes. The clamp bias is cut with the tail, because at its old current the clamps sat too close to the balanced output once the load was four times larger.

| Device | Before | Now |
|---|---|---|
| MTAIL | 3/0.5 um, 13.0 to 13.3 uA | 0.75/0.5 um, 2.8 to 3.5 uA |
| RLP, RLN | one 0.35 x 75 um res_high_po, about 65 kOhm | four 0.35 x 75 um segments in series (RLP1 to RLP4, RLN1 to RLN4), about 260 kOhm |
| MCSINK | 0.42/1 um, 1.5 to 2.0 uA | 0.42/6 um, 0.30 to 0.41 uA |

The loads are drawn as four segments rather than one 300 um body. The kit's res_high_po model puts half of a body's capacitance on each terminal, and with one long body half of the whole line's capacitance would sit on the output. Four segments spread it along the line as a drawn serpentine does, and one segment is the resistor that the cell already used.

## Operating point

These figures come from a DC, sweep and AC deck of the preamplifier with its clamps and replica, loaded by the comparator with cmp2 low and 2 fF of wire per side (scratch deck, build/dev/dc, with the project's .spiceinit). The onset is the output level at which one clamp sinks 1 uA, about what a saturated output pushes through 260 kOhm. The time constant is that of the differential output, from its -3 dB frequency.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| tail current (uA) | 3.13 | 2.87 | 2.80 | 3.47 |
| replica current (uA) | 0.355 | 0.304 | 0.315 | 0.413 |
| output common mode (V) | 1.320 | 1.121 | 1.158 | 1.508 |
| gain | 7.74 | 7.38 | 8.52 | 6.84 |
| clamp onset below the supply (V) | 0.249 | 0.236 | 0.187 | 0.317 |
| clamp current at the balanced output (nA) | 22.9 | 16.0 | 7.6 | 58.7 |
| saturated output below the supply (V) | 0.259 | 0.258 | 0.212 | 0.309 |
| output time constant (ns) | 8.0 | 9.7 | 9.6 | 5.9 |

The same deck on the cells before the change:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| output common mode (V) | 1.292 | 1.044 | 1.083 | 1.518 |
| gain | 5.82 | 6.09 | 7.06 | 4.03 |
| clamp onset below the supply (V) | 0.360 | 0.368 | 0.294 | 0.416 |
| clamp current at the balanced output (nA) | 91.4 | 44.3 | 14.1 | 422.1 |
| output time constant (ns) | 1.9 | 2.3 | 2.3 | 1.2 |

The common mode at ss_cold rose from 1.08 to 1.16 V, because the clamp no longer takes part of the branch current at balance, and the gain rose at every corner for the same reason. The plan's 1.23 V at ss_cold and 1.35 V at tt came from a deck without the clamps.

The output time constant is 6 to 10 ns, not the 3 ns of the plan. That figure counted only the latch's 8 to 10 fF against 260 kOhm, which gives 2.1 to 2.6 ns. At tt, leaving out the latch takes the constant from 8.0 to 5.9 ns, and keeping the latch but leaving out the clamps (0.42 um instead of 16 um) takes it to 4.7 ns, so the clamps' 13 fF and the resistor line's own capacitance make up the rest. What the slower output costs is a memory of the last decision. A scratch copy of the comparator_speed deck with the stage-1 comparators removed (build/dev/mem, tt) bisects the flash slice's trip point after one amplify phase at +full scale and after one at 100 mV below the threshold. The two trip points are -1.97 and -1.41 mV with the new cells, against -0.97 mV for both with the old ones, so the history moves the threshold by about 0.3 mV either way at the residue, about a hundredth of the flash LSB, and their mean sits 0.7 mV lower.

## Power

We put an ammeter in the vdd pin of the flash_input cell in a scratch copy of the flash_stress deck (build/dev/st, taps 1 and 31, full-scale and mid-scale residues) and averaged its current from 64 to 256 ns. The current is the tail, the replica and the load current of a saturated output through its clamp, so it depends a little on the residues. The ibias line is the OTA's and is not counted.

| tt | Before | Now |
|---|---|---|
| average vdd current of one slice, 64 to 256 ns (uA) | 16.84 | 3.87 |
| same, balanced in track, 12 to 30 ns (uA) | 15.22 | 3.29 |
| 31 slices at 1.8 V, from the average (mW) | 0.940 | 0.216 |

The before figure agrees with the 0.922 mW of the block power run. The old 0.42/1 um sink alone would have cost 95 uW of the new budget. The same deck at ff_cold gives 4.43 uA against 17.91 uA.

`make block_power` on 88c8b82 (491 s CPU) gives the flash input stages 0.214 mW against 0.922 mW in the run of b227b9b, within the plan's 0.25 mW. The flash comparators read 0.238 against 0.246 mW, every other block is unchanged to 0.001 mW, and the analog core sums to 1.254 against 1.970 mW.

## Rows on the committed cells

Runs: `signoff sim signoff/joivane.toml BENCH --corner CORNER` on commit 88c8b82, one bench and corner at a time. CPU is the user time of the command. The before figures are those of b227b9b in the fourth attempt of the latch reset note, and for comparator_speed a run of the same command on 14e1022 in the same hour.

| Row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| flash_reset_headroom (mV), before 55.7 / 56.8 / 39.8 / 106.0 | 145.6 | 141.0 | 95.4 | 195.7 |
| flash_device_peak (V), before 1.9373 / 1.7392 / 1.7735 / 2.1409 | 1.9382 | 1.7399 | 1.7375 | 2.1433 |
| flash_device_held (V), before 1.856 / 1.6753 / 1.6644 / 1.9807 | 1.8110 | 1.6857 | 1.6737 | **1.9805** |
| flash_stress CPU (s) | 33.2 | 32.7 | 30.3 | 29.7 |
| load_amplify_ff (fF) | 580.63 | 605.51 | 593.58 | 556.66 |
| load_track_ff (fF) | 100.77 | 104.37 | 103.65 | 97.37 |
| load_step_ff (fF) | 0.005 | 0.009 | 0.006 | 0.003 |
| flash_load CPU (s) | 12.7 | 11.1 | 15.0 | 14.9 |
| t_flash_ns, flash slice (ns) | 0.6393 | 1.0827 | 0.9398 | 0.4352 |
| t_flash_ns on 14e1022 (ns) | 0.6539 | 1.2053 | 1.0620 | 0.4332 |
| t_stage1_ns, both commits (ns) | 0.8821 | 1.1269 | 1.0833 | 0.7249 |
| comparator_speed CPU, now and before (s) | 205, 294 | 275, 289 | 247, 223 | 241, 237 |

The flash load is the same as before to 0.01 fF, because the deck measures it with the input pairs off (see below). The flash slice decides 15 to 123 ps sooner at tt and at the slow corners, where the higher gain and the higher common mode help the latch, and the stage-1 wiring now sets the decision time row at every corner. At ff_cold the slower of the rising and falling decisions is 2 ps later, while the rising one is 2 ps sooner and their mean moved from 0.4326 to 0.4327 ns. The same deck with 15 bisection steps instead of 11 (scratch copies of both ff_cold runs, build/dev/spfine) gives 0.4351 against 0.4336 ns for the slower direction and 0.4304 against 0.4317 ns for the other, so the split is real and not the step of the search. We left it, because the stage-1 wiring sets the row at ff_cold (0.725 ns) and the mean is unchanged.

The 30-sample offset run at tt (`signoff sim signoff/joivane.toml comparator --corner tt -j 1`, 1409 s CPU) gives:

| Figure | Now | Fourth attempt of the latch reset note |
|---|---|---|
| offset sigma at the residue, comparator 1 (mV) | 5.49 (mean -1.09) | 5.22 |
| offset sigma, comparator 31 (mV) | 5.76 (mean +2.85) | |
| flash gain error from the mean trip points at taps 1 and 31 (%) | +0.42 | |
| gain error of single samples, sigma (%) | 1.01 | |

The locked row (8 mV) is met, and the plan's 5 mV is missed as before. The sigma of 30 samples is itself uncertain by about 13 %, and the six resistor segments added to each flash_input shift the mismatch draws of every device that follows them in the deck, so the two runs do not share their latch draws. The input pair, which sets most of the offset, keeps its size and its draws. Its offset from threshold mismatch does not depend on the current, and the larger gain divides the latch's share further, so we see no cause for a rise in the cells.

The residue decks hold each slice's input stage without its latch. We ran two of them at the corners where their CI figures are worst, each beside a copy of the same run with the old flash_input (build/dev/settle_base, build/dev/memory_base):

| Row | Corner | Now | Old flash_input | CPU now (s) |
|---|---|---|---|---|
| residue_settling (mV) | ss_hot | 5.08 | 6.31 | 221 |
| residue_settling (mV) | ss_cold | 2.99 | 3.71 in the CI run of b227b9b | 252 |
| inter_sample_memory (mV) | ss_cold | 0.0247 | 0.0184 | 369 |

The settling error falls with the lighter flash load described below. The memory rises by 0.006 mV against its 4 mV limit, which fits the slower preamplifier outputs carrying some of the last sample back to the top plates through the pair's gate-drain capacitance.

## Flash load with the preamplifiers biased

The flash_load figures did not move by more than 0.01 fF with a quarter of the tail current. In that deck the top plates float in amplify, and its operating point leaves them at 84 mV (tt), where the input pairs draw 1.6 pA, so the load it reports is that of preamplifiers that are off. In the converter the top plates sit near vcm in amplify. A scratch copy of the deck with 1 GOhm from each top plate to vcm inside flash_input (build/dev/fl, about 400 kOhm of capacitive reactance at 10 MHz against it) gives:

| Corner | Amplify, before (fF) | Step, before (fF) | Amplify, now (fF) | Step, now (fF) |
|---|---|---|---|---|
| tt | 652.9 | 1.04 | 636.5 | 10.3 |
| ss_hot | 678.7 | 1.76 | 647.6 | 11.3 |
| ss_cold | 672.0 | 2.05 | 642.0 | 13.0 |
| ff_cold | 616.3 | 0.27 | 612.8 | 6.6 |

With the pairs on, the load in amplify misses 620 fF at three corners before and after the change, and the quarter current takes 3 to 31 fF off it. The residue decks, whose top plates do sit at vcm, see the difference: `signoff sim signoff/joivane.toml settling --corner ss_hot` reads 5.08 mV on 88c8b82 (221 s CPU), and a copy of that run with the old flash_input (build/dev/settle_base) reads 6.31 mV, the figure of the CI run of b227b9b. The step when cmp2 rises grows to 6.6 to 13 fF, within its 20 fF, because the latch's larger input capacitance at the decision now lowers the preamplifier's gain at 10 MHz, where the output pole (16 to 27 MHz) is near. We did not change the bench. The bench was later changed to read each state on the sampled top-plate bias, which gives 572 to 606 fF in amplify and a step of about 2 fF, because at mid-scale most pairs are driven to one side rather than balanced as the 1 GOhm tie holds them (see flash-load-bias.md).

## Failures met

- With the quarter tail and the fourfold load but the old 0.42/1 um sink, the gain fell to 4.6 at ff_cold and 5.3 at ss_hot (scratch DC deck). The clamp drew 47 to 197 nA at the balanced output, up to a tenth of a branch's current, and its conductance there was as large as the load's. A longer sink lowers the replica current, which lifts the clamp's bias and its onset toward the supply. Sinks of 0.42/2, 4, 6 and 8 um put the onset 0.17 to 0.38 V below the supply, and 0.42/6 um centres the spread of the four corners on 0.25 V.
- The onset spans 0.19 V (ss_cold) to 0.32 V (ff_cold), wider than a 0.2 to 0.3 V window. Replicas of 0.5 to 1.0 um, a longer replica, an 8 um clamp and a clamp of 38 fingers of 0.42 um, as wide as the replica, all left a spread of 0.13 to 0.16 V, so the spread was centred rather than narrowed. We have not traced its cause. The balanced output lies at least 0.15 V below the onset at every corner.
- An 8/0.15 um clamp would cut the output time constant at tt from 8.0 to 6.4 ns, but a scratch flash_stress copy read a reset headroom of 32 mV at ss_cold against 94 mV for 16 um in the same setting, and held_v 1.9806 V at ff_cold against 1.9804 V. The clamps stay 16 um. These two scratch runs lacked the project's .spiceinit (ngbehavior=hsa among others), which moves the flash_stress figures by a few millivolts, so only their comparison counts.
- Every figure in the tables above comes from runs with one thread and the project's .spiceinit.
- held_v at ff_cold still misses 1.98 V. The slower ramp lowered it from 1.9807 to 1.9805 V but cannot close it, see the fifth attempt in the latch reset note.
