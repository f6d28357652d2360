# Ladder taps not back at their DC values before phi1e falls

The flash input stage samples every tap on its capacitors until phi1e falls, so each tap must be back within 0.5 mV of its DC value by then. The tap recovery deck (benches/ladder_taps.sp: the whole analog core, a mid-scale start and then full-scale samples of alternating sign, judged in the fifth to eighth periods) misses this at the corners run so far:

| Corner | Worst error | Tap | Run |
|---|---|---|---|
| tt | 0.76 mV | 6 | `signoff sim signoff/joivane.toml ladder_taps --corner tt,ss_cold -j 2` |
| ss_hot | 2.97 mV | 5 | `signoff sim signoff/joivane.toml ladder_taps --corner ss_hot -j 1` |
| ss_cold | 2.71 mV | 4 | same run as tt |
| ff_cold | 0.81 mV | 26 | `signoff sim signoff/joivane.toml ladder_taps --corner ff_cold -j 1` |

These runs are on the tree with the flash input stage merged. Before the merge the same deck read 1.08 mV at tt, 3.27 mV at ss_hot, 3.03 mV at ss_cold and 0.98 mV at ff_cold.

## What we found and changed

The first version of the deck measured 2.48 mV at tt. A run with nine taps written out showed two kicks of the same sign on every tap, which excite the slowest mode of the ladder (about 12 ns with 53 fF of decoupling and 80 fF of sampling capacitance on each tap in track):

- The stage-1 comparators reset at CLK rise, at the start of track, and their input devices gave their channel charge back to taps 6 to 26. Taps 16 and 24 rose by 40 mV within 1 ns and were still 2 mV high 31 ns later.
- The flash top-plate switches inject about 20 mV of common mode onto the top plates when phi1e falls. At the next phi1 rise the top plates return to vcm while the bottom plates sit on the taps, so every tap gives up the same charge again.

cmp1 now also falls two gates after phi2 rises, so the stage-1 comparators reset about 3 ns into amplify while their SR latches hold the bits, and the ladder has most of a period to recover from that kick. The clock deck prints the cmp1 width (1.8 ns at ff_cold, 3.7 ns at ss_hot), and a row holds it at 1 ns or more. Each top switch got an NMOS dummy on phi1eb. With the input held at +FS after the fourth period, the dummy width was swept at ss_hot: 0.75 um left 1.06 mV, 1 um 0.6 mV, 1.25 um 0.40 mV and 1.5 um 0.97 mV. The dummies are 1.2 um. Removing the 53 fF tap decoupling instead brought the same early deck to 0.40 mV at tt, and it was not kept.

## The flash kick

With the input alternating in every period, the flash's own kick at phi1 rise dominates. A waveform run at tt shows the fixed pattern Cs (1 - a) (vcm - tap) on both capacitors of each tap (+30 mV at tap 4, -38 mV at tap 26) and a common-mode step of about -20 mV on every tap when phi1e falls, because phi1eb leads phi1e and the dummies do not cancel the switch charge at the edge itself. The ladder brings the taps back to within 0.2 to 0.6 mV in the roughly 29 ns of track that remain, and before the merge the worst periods reached 1.08 mV at tt and 3.0 to 3.3 mV at the slow corners, where the res_high_po is slower. The deck was also not run with the dummies removed.

## Tap decoupling sweep

Since the stage-1 reset has moved into amplify, we swept the tap decoupling C1 to C31 on the ladder sheet at ss_hot, the worst corner. Each size was netlisted with `make netlists` and run with `signoff sim signoff/joivane.toml ladder_taps --corner ss_hot -j 1`, with only W and L of the 31 capacitors changed or the capacitors removed:

| Decoupling | ss_hot | Worst tap |
|---|---|---|
| none | 6.16 mV | 9 |
| 2.5 x 2.5 um | 4.73 mV | 6 |
| 5 x 5 um (kept then) | 2.97 mV | 5 |
| 10 x 10 um | 2.09 mV | 7 |

The error falls as the decoupling grows. Less capacitance speeds the ladder up, but the charge that the bottom plates bring at phi1 rise then moves each tap further, and the larger kick wins. This is the reverse of the early deck, where removing the decoupling gave 0.40 mV at tt, and we take it that the kick from the stage-1 reset dominated that deck.

With the 25.7 kOhm ladder, 5 x 5 um was the best size within the range we swept, so the ladder kept it then and the figures in the table above are its own. The 10 x 10 um size was only a check of the direction. At tt it read 0.92 mV against 0.76 mV at 5 x 5 um (`signoff sim signoff/joivane.toml ladder_taps --corner tt -j 1`), and at ss_hot it still leaves four times the bound, so decoupling alone will not close the row. We did not run the smaller sizes or 10 x 10 um at ss_cold or ff_cold. Since the design did not change, we did not rerun settling, memory or timing.

## Options after the sweep

The next steps were a precharge of the bottom plates to vcm before they meet the taps, which removes the kick at its source, or a lower-impedance ladder down to the plan's 23 kOhm lower bound of that time. That bound left only about 10 % below the 25.7 kOhm, which was unlikely by itself to bring 2.97 mV down to 0.5 mV. The plan has since lowered the bound to about 6 kOhm, and the section below takes that way.

Note that a common error on tap i and tap 32 - i cancels in every flash and stage-1 threshold, and the tt conversion reads all 16 edge codes correctly. The row still judges each tap on its own.

Runs: `signoff sim signoff/joivane.toml ladder_taps --corner tt` and `--corner tt,ss_hot`, and copies of those runs with taps written out (build/dev/taps, taps2, taps3, taps6, and tv_A to tv_D at ss_hot, 560 ns).

## A ladder of a third of the impedance

Each segment first became three res_high_po strips of 2.85 x 5.8 um in parallel (mult=3), the same 2-square strip as before, and one dummy strip at each end is shorted to its reference. Every tap carries 15 x 15 um of cap_mim_m3_1 (0.46 pF). The ports are unchanged.

A single strip of the same resistance would be about 0.7 square, where the head resistance and the kit's short-length terms dominate. Three strips keep the unit that the first ladder used, and the threefold area brings the body mismatch of a segment to about 0.5 % in the kit model (0.0355 / sqrt(W L mult)).

| Corner | Ladder | Current | Ladder power | Gain error |
|---|---|---|---|---|
| tt | 8.57 kOhm | 58.2 uA | 29.0 uW | +0.233 % |
| ss_hot | 9.99 kOhm | 50.0 uA | 24.9 uW | +0.200 % |
| ss_cold | 9.60 kOhm | 52.0 uA | 25.9 uW | +0.208 % |
| ff_cold | 7.28 kOhm | 68.5 uA | 34.1 uW | +0.274 % |

These figures are the operating point of benches/ladder.sp (the ladder alone, each reference through 10 ohm) under the model header that signoff wrote for ladder_taps at each corner, on the netlist of commit 0bb43e4 (build/dev/dc2). The resistance is the on-chip Vref over the current, the power is Vref times the current, and the gain error is the drop across the two 10 ohm sources over 0.5 V. The ladder stays above 6 kOhm and within its 0.05 mW line at every corner. We did not rerun the conversion, which reads Vref while the DAC also draws on the references.

## The flash's edge step on the taps

The faster ladder with the old 5 x 5 um decoupling did not meet the row, and at tt it read higher than before:

| Corner | 25.7 kOhm, 5 x 5 um (CI of b227b9b) | 8.6 kOhm, 5 x 5 um | 8.6 kOhm, 15 x 15 um |
|---|---|---|---|
| tt | 0.600 mV | 0.916 mV (tap 18) | 0.153 mV (tap 3) |
| ss_hot | 2.336 mV | 2.025 mV (tap 6) | 0.469 mV (tap 4) |
| ss_cold | 2.27 mV | 2.004 mV (tap 5) | 0.410 mV (tap 3) |
| ff_cold | 0.700 mV | 0.726 mV (tap 26) | 0.172 mV (tap 29) |

The middle column is `signoff sim signoff/joivane.toml ladder_taps --corner tt,ss_hot -j 2` and `--corner ss_cold,ff_cold -j 2` on 14e1022 with the three-strip segments, which was not committed. The last column is the same two commands on the netlist of 0bb43e4.

A copy of the tt and ss_hot runs with eleven taps and the phases written out (build/dev/wave) showed that the ladder had recovered. At tt tap 18 was back within 0.011 mV 0.7 ns before phi1e fell, and 0.5 ns before phi1e fell the worst saved tap was within 0.012 mV at tt, 0.17 mV at ss_hot, 0.37 mV at ss_cold and 0.012 mV at ff_cold (ss_cold and ff_cold from build/dev/span, with all 31 taps). The row judges 100 ps before phi1e crosses half its swing, and phi1eb starts to rise about 0.3 ns before that crossing. At the judging instant at tt phi1eb stood at 0.70 V and phi1e at 1.65 V, and tap 18 had risen by 1.1 mV in 0.15 ns. The rising phi1eb couples onto the 62 top plates while the top switches still hold them, and through Cs onto the bottom plates and the taps, so every tap steps the same way at once. In 0.2 ns charge spreads over only about two segments, so a middle tap takes the step on its own capacitance whatever the ladder's resistance. We take it that the old ladder's slower tail had the opposite sign at the middle taps and hid part of the step, which would explain why tt read higher with the faster ladder. The old ladder was not run with its taps written out.

So we raised the tap decoupling, which lowers the step in proportion. The faster ladder takes the slower recovery that comes with it. The kick at phi1 rise, Cs (1 - a) (vcm - tap) on each plate, is antisymmetric about tap 16, so it excites the second mode of the ladder and not the first, and that mode is about 5 ns at ss_hot with 0.46 pF on each tap. On eleven saved taps, 10 x 10 um (0.21 pF) read 0.35 mV at tt and 0.81 mV at ss_hot (build/dev/dec10), and 15 x 15 um read 0.45 mV at ss_hot and 0.38 mV at ss_cold (build/dev/dec15). These were copies of the signoff runs with only the tap capacitors changed.

At the slow corners a tail of about 8 ns remains, longer than the ladder's modes with 5 x 5 um (about 4 ns). We did not trace it. The top plates settling to vcm through their slow switches would draw such a current through Cs, and the lower ladder impedance shrinks its effect on the taps in proportion.

With 15 x 15 um the recovery before the edge is slower, and part of the margin comes from the step offsetting the tail. On the eleven saved taps of the dec15 copies, 0.5 ns before phi1e falls, the worst tap read 0.31 mV at tt, 0.37 mV at ss_hot, 0.62 mV at ss_cold (tap 18) and 0.14 mV at ff_cold, against 0.16, 0.45, 0.38 and 0.10 mV at the judging instant. Tap 18 sits next to the middle, so most of that tail is common to taps 14 and 18 and cancels in their thresholds. The row has only 0.03 mV of margin at ss_hot. The step comes from the order of the phi1eb and phi1e edges and from the top switches and dummies of flash_input, not from the ladder, and letting phi1eb rise no earlier than phi1e falls would remove it at its source.

## Taps 1 and 31 against the comparator bench

The comparator bench holds two flash slices on taps 1 and 31 of a ladder that carries nothing else, and it judges the sample that is taken at the first phi1e fall after its operating point. We compared taps 1 and 31 at the instant phi1e crosses half its swing in that bench's circuit with the same taps in the ladder_taps deck, which holds all 31 slices, in its fifth to eighth periods. Both decks run on the netlist of 0bb43e4 under the signoff header of ladder_taps at each corner. The tap errors are against each deck's own operating point, and the span is tap 31 minus tap 1 (467.8 mV).

| Corner | Tap 1 | Tap 31 | Span | Share of the span |
|---|---|---|---|---|
| tt | -0.37 to -0.38 mV | -0.16 to -0.17 mV | +0.204 to +0.205 mV | +0.044 % |
| ss_hot | -0.10 to -0.13 mV | -0.10 to -0.13 mV | within 0.001 mV | under 0.001 % |
| ss_cold | -0.12 to -0.14 mV | -0.14 to -0.16 mV | -0.021 to -0.024 mV | -0.005 % |
| ff_cold | -0.53 to -0.54 mV | -0.39 to -0.40 mV | +0.141 to +0.142 mV | +0.030 % |

The flash span differs by at most 0.044 % (at tt), far under the 0.2 % that would matter for the model's flash gain. The common part of the two taps' shift moves both inputs of a slice together and cancels in its threshold, so the comparator bench's gain and offset stand for the converter's flash with this ladder.

The single-slice side is build/dev/span15/CORNER/one.sp: the circuit of benches/comparator.sp without its bisection, both residues held at vcm through track as in the bench, gear and reltol 1e-4 as in ladder_taps, 100 ns. The converter side is the dec15 copy of ladder_taps above.

## Rows rerun with the new ladder

| Row | Corner | Figure | Command | CPU |
|---|---|---|---|---|
| ladder_tap_recovery | tt, ss_hot, ss_cold, ff_cold | 0.153, 0.469, 0.410, 0.172 mV | `signoff sim signoff/joivane.toml ladder_taps --corner ss_hot,ss_cold -j 2`, then `--corner tt,ff_cold -j 2` | 17 and 18 min |
| comparator_offset_sigma | tt | 6.43 mV over 30 samples (mean gain error +0.16 %) | `signoff sim signoff/joivane.toml comparator --corner tt -j 2` | 28.5 min |
| comparator_decision_time | tt | 0.872 ns | `signoff sim signoff/joivane.toml comparator_speed --corner tt -j 1` | 4.3 min |
| inter_sample_memory | tt | 0.0085 mV | `signoff sim signoff/joivane.toml memory --corner tt -j 1` | 5.4 min |

All of them ran on the netlist of 0bb43e4. We did not run settling, timing, conversion or edge, nor the comparator rows at other corners.

## Four strips, and phi1eb after phi1e

With the quarter-current flash preamplifier and the faster comparator merged, the three-strip ladder read 0.488 mV at ss_hot and 0.487 mV at ss_cold (`signoff sim signoff/joivane.toml ladder_taps --corner ss_hot,ss_cold -j 2` on 82bd54c), too close to the 0.5 mV row. Two changes were tried on that tree:

| Change | ss_hot | ss_cold | ff_cold |
|---|---|---|---|
| phi1eb driven from phi1e, so it rises 0.15 to 0.31 ns after phi1e falls (clockgen) | 1.063 mV (tap 16) | | |
| four strips per segment (6.4 kOhm at tt) | 0.328 mV (tap 3) | 0.361 mV (tap 3) | 0.184 mV (tap 27) |

Runs: `signoff sim signoff/joivane.toml ladder_taps --corner CORNER`, the clockgen change on 82bd54c by hand, the four strips on 3acf387.

Letting phi1eb rise after phi1e falls made the row twice as bad, so the clock generator keeps its order. The dummies then take their charge from top plates that already float, and the step reaches the taps through Cs while the bottom plates are still on them. We did not look further.

The ladder has four strips per segment. Its operating point under each corner's model header (the ladder alone, each reference through 10 ohm, scratch copies of benches/ladder.sp on 3acf387):

| Corner | Ladder | Current | Ladder power | Gain error from the 10 ohm sources |
|---|---|---|---|---|
| tt | 6.43 kOhm | 77.5 uA | 38.6 uW | 0.31 % |
| ss_hot | 7.49 kOhm | 66.6 uA | 33.2 uW | 0.27 % |
| ss_cold | 7.20 kOhm | 69.2 uA | 34.5 uW | 0.28 % |
| ff_cold | 5.46 kOhm | 91.2 uA | 45.4 uW | 0.37 % |

The ladder falls below 6 kOhm only at ff_cold, where it still draws less than its 0.05 mW line.
