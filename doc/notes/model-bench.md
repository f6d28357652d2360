# Model bench: fit of the MDAC run, shared ladders and CPU time

The model bench (`python3 -m joivane.model_bench`) runs each block in one ngspice process and fits the model's parameters from what they print. Three of its first versions failed before it gave figures that we keep.

## Capacitor ratios from the whole amplify phase

The MDAC run fits Vout = r_in Vin - r_dac D Vref + Vx / beta + offset over the amplify phase of three samples, with Vx the differential summing node. Fitted from 1 ns after phi2 rises, it gave r_in = 3.30, r_dac = 0.78 and beta = 0.25 at tt, which the settled residues (0.4588 V for 4 x 0.49 - 3 Vref) do not allow. In the first nanoseconds one side of the OTA's input pair is nearly off, and its gate capacitance, which is most of the summing node's load, is no longer linear. Fitted from 4 ns on, the ratios are 3.987 and 0.997 with beta = 0.152, and the residual of the fit stays under 0.5 mV. The fit now starts 4 ns after phi2 rises (FIT_DELAY), and the bench prints how far the model's residue lies from the simulated one at each decision.

The time constant was first read from the times at which the largest residue came within 30 % and 3 % of its value at the flash decision. A synthetic residue with tau = 8 ns read 6.3 ns, because 30 ns is then less than four time constants and the value at the decision is not the settled one. The time constant is now fitted to the decay of the residue's slope, which needs no settled value, and tests/test_blocks.py checks it at 4, 8 and 16 ns.

## Mismatch in one process

Every device that the kit gives a mismatch term draws it once per instance when the deck sets MC_MM_SWITCH=1 after signoff's header, so the units, slices and comparators of one deck are separate instances. In a hand run at tt three 4.85 um units read 50.037, 50.029 and 49.976 fF with the header's seed 1, the same again on a second run, and other values with seed 7. An alterparam and reset between two .ac runs kept the ratio of two units to 5 digits, so the searches keep each device's draw. The capacitor run fails if all its units read the same value.

## Stage-1 comparators on one ladder

Twelve stage-1 comparators, two on each threshold, first shared one ladder. Their trip points lay 70 mV inside the outer thresholds (+/-312.5 mV) and followed the threshold almost linearly, as if the thresholds were 0.78 of their value. Six comparators on one ladder gave 41 mV, so the error grows with the number of latches that kick the same taps when cmp1 rises. Each set of six comparators now has a ladder of its own, as in stage1, which gives +37 and -30 mV at the outer thresholds at tt. That is within the 62.5 mV redundancy, so it does not reach the codes. Note that this bench holds no flash input stages on the taps and no sampling capacitors on the input, both of which make the converter's taps and input stiffer than here, so the figure is likely pessimistic. The flash slices get a ladder for each pair (one on tap 1, one on tap 31) for the same reason, as in the comparator row's bench.

## CPU time

The first full set of runs took well over the 3 CPU-minutes per corner that the bench may cost. The MDAC record of 4 periods (0.5 ns maximum step) took about 60 s at tt, and 12 flash slices searched over 10 transients of 70 ns took more than 90 s. The bench now:

- runs under the start-up file that signoff gives each run, with ng_nomodcheck among its settings; a hand run of the MDAC deck without that file spent 70 s on setup alone
- records 3 MDAC periods, with the largest residue second, so the first period serves both as start-up and as one of the three fitted samples
- starts the clock of the flash and stage-1 decks in track, so the judged decision comes in the first period (transients of 39 ns and 8 ns)
- searches 8 flash slices (4 on each edge tap) and 12 stage-1 comparators in 9 steps, which resolves the trip points to 0.25 mV and 0.4 mV

With these settings the bench took 2.7, 3.4, 3.1 and 4.0 CPU-minutes at tt, ss_hot, ss_cold and ff_cold (`/usr/bin/time signoff sim signoff/joivane.toml model --corner C` on a loaded machine), still above the 3 minutes aimed at except at tt. Timed block by block at ff_cold in a hand run with the same decks, the MDAC record took 80 s, the flash slices 50 s, the stage-1 comparators 43 s and the OTA, capacitor and noise runs 3 s together. Three ways to cut it were tried at ff_cold and not kept:

| Change | Result |
|---|---|
| MDAC record with a 1 ns maximum step instead of 0.5 ns | 80.6 s instead of 79.9 s, the same parameters within 1 % |
| flash and stage-1 transients with a 0.2 ns maximum step instead of 0.1 ns | 59 s and 58 s instead of 50 s and 43 s, and the flash sigma read 6.0 mV instead of 4.3 mV |
| the searched offsets set by alter on DC sources instead of alterparam and reset | 62 s and 49 s, the same trip points within the search step |

Each operating point of these decks needs gmin stepping, because every latch is bistable there, and that and the transient itself cost more than loading the circuit again. The open item stands in `signoff/pending` as model_bench_cpu.

## Flash draws

The model's flash_sigma came from one run of 8 slices. When the clock generator was changed for the device voltage rule, the same flash cells read flash_sigma of 3.0 mV at ff_cold with the old clock generator, 9.6 mV with one new version and 6.6 to 6.9 mV with five variants that differed in one delay chain or a few clears, and the model's sndr_db swung from 41.89 to 38.96 dB. The mismatch draws follow the order of the devices in the deck, and the clock generator comes ahead of the slices, so each change of its device count drew a new set of 8 slices. Eight samples give a sigma that is itself uncertain by about a quarter.

The flash run is now 4 processes of 8 slices, each with its own seed (1 to 4), and flash_sigma comes from all 32. ngspice keeps the first seed it reads, so the deck puts `.option seed` ahead of the header's. A hand run of the flash block alone at ff_cold, in a scratch folder outside the tree with the cells of each version swapped in and under the start-up file that signoff gives its runs, gave:

| Cells | flash_sigma from 32 slices (mV) |
|---|---|
| flash input stage and comparator before the device voltage work, old clock generator | 7.39 |
| clamped flash input stage and comparator, old clock generator | 6.35 |
| clamped flash input stage and comparator, clock generator with the cmp2 pulse | 6.72 |

The clamped cells are better by about 0.7 to 1 mV, and the earlier 4.9 mV at tt (CI run of 3a6be1d) was a low draw of 8. With the 32 slices the model bench read sndr_db = 40.29 dB at ff_cold on this tree (`signoff sim signoff/joivane.toml model --corner ff_cold`, 7.0 CPU-minutes against about 4.5 with one run of 8), against 40 dB. The 30-sample comparator row at tt read 5.22 mV on the same cells.

## Flash deck on a moving residue

The flash deck above stepped the residue early in amplify and judged the first decision from the operating point, so it did not see the preamplifiers lag the settling residue. It now drives eight slices spread over the thresholds with a residue that rises as the MDAC's does, judges the second decision of each run, takes the shifts from a run without mismatch and the sigma from eight seeded runs (flash-preamp-lag.md).
