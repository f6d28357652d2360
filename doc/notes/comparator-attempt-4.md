# Comparator, fourth attempt: fn and fp without a capacitor

The comparator no longer has the 2.2 x 2.2 um MIM on fn and fp, and its four input devices are 2.4/0.5 um instead of 2.4/0.95 um. The tails, the reset devices, the latch and the output stage are unchanged. Each MIM took a mismatch draw, so every device that follows the first comparator in a deck now gets another draw.

## Why the capacitor went

Most of the decision time was the first stage. In a scratch copy of the tt speed deck (build/dev/b_tt, the cell of 14e1022), on the timed decision of the t0 comparator fn rose to 1.93 V at the clock edge, then fell at about 2 V/ns, and the latch took over only when fn had reached about 1 V, 0.5 ns later. The regeneration and the output stage took the remaining 0.25 ns. Removing the 10 fF MIM alone cut the stage-1 decision time of the unit deck below by 0.22 to 0.29 ns at the ss corners.

The MIM was there for the device voltage rule. When the tails pull their nodes down at the clock edge, the input devices turn on, and the model hands the drain share of their new channel charge to fn and fp while the reset devices are already weak. Without the MIM fn reached 2.268 V at ff_cold. That charge goes with the channel area, so a shorter channel at the same width lifts fn and fp about half as far and also takes less charge from the preamplifier outputs.

We tried the following in scratch copies of the ff_cold flash_stress run (build/dev/st, the bench's netlist with the comparator edited by hand, read by joivane.stress with the bench's arguments):

| Change against the cell of 14e1022 | headroom_mv | peak_v | held_v |
|---|---|---|---|
| none | 106.0 | 2.1409 | 1.9807 |
| MIM 1.5 x 1.5 um | 98.2 | 2.1919 | 1.9807 |
| no MIM | 91.7 | 2.2679 | 1.9807 |
| no MIM, tails 2.4/0.5 um | 92.1 | 2.2620 | 1.9807 |
| no MIM, reset devices 2.52 um | 70.2 | 2.2587 | 1.9803 |
| no MIM, inputs 1.6/0.7 um | 112.8 | 2.1810 | 1.9803 |
| no MIM, inputs 2/0.6 um | 105.0 | 2.1675 | 1.9804 |
| no MIM, inputs 2.4/0.5 um (kept) | 105.2 | 2.1453 | 1.9804 |
| no MIM, inputs 2/0.5 um | 115.1 | 2.1443 | 1.9803 |
| no MIM, inputs 1.6/0.5 um | 128.9 | 2.1402 | 1.9803 |
| no MIM, inputs 1.2/0.5 um | 154.0 | 2.1321 | 1.9802 |

Every input size at 0.5 um meets the peak with about 35 mV to spare, and on the unit deck below they decide within about 20 ps of each other. We kept the width, so the input area falls only from 2.28 to 1.2 um2.

The decision times of the variants came from a unit deck (build/dev/unit/gen.py): the comparator in the stage-1 wiring on ideal taps through 100 ohm, or behind flash_input with its top plates on ideal sources, clocked by a copy of the clock generator's cmp1 or cmp2 edge with a 32 ns period. It reads 20 to 80 ps faster than comparator_speed. On it the cell of 14e1022 took 1.086 ns at ss_hot and 1.042 ns at ss_cold in the stage-1 wiring, without the MIM 0.792 and 0.824 ns, and the kept cell 0.681 and 0.738 ns.

## Offset

The input devices now have about 3.5 mV Vth sigma each instead of 2.6 mV. In the flash the preamplifier divides the latch's offset, so we measured how far 5 mV on one gate moves the trip point of the unit flash deck at tt, referred to the preamplifier input:

| Device | 2.4/0.95 um inputs | 2.4/0.5 um inputs |
|---|---|---|
| input device (MINP, MREFN) | 0.42 mV | 0.42 mV |
| fn/fp driver (MIP) | 0.21 mV | 0.16 mV |
| latch PMOS (MLP1) | 0.21 mV | 0.21 mV |
| latch NMOS (MLN1) | under 0.03 mV | under 0.03 mV |

With 3.356 mV um and a geometry factor of 1.15 for every device, the PMOS included, the latch's share at the preamplifier input grows from about 0.69 to 0.76 mV sigma. Smaller fn/fp drivers were faster still (0.695 ns at ss_cold with 1 um drivers) but raised that share to about 1.07 mV, so they were not kept.

The 30-sample row confirms that the change costs no offset that the draws can show:

| Run | offset sigma | offset mean | time |
|---|---|---|---|
| `signoff sim signoff/joivane.toml comparator --corner tt --samples 30 -j 1` on 146641b | 6.40 mV | 0.11 mV | 1323 s CPU |
| the same 30 sample decks with the comparator of 14e1022 (build/dev/mc_old) | 6.43 mV | -0.19 mV | 1656 s wall |
| the same decks with the kept comparator and the two MIMs left in, both plates on vss (build/dev/mc_newdummy) | 6.40 mV | 0.11 mV | 1641 s wall |

The last two runs share every mismatch draw, and the samples differ by 0.58 mV rms and 1.5 mV at most. Without the MIMs the draws moved each sample by 0.19 mV at most. The flash gain error of the signoff run stays within -1.28 to 1.60 % (mean -0.05 %) across the samples. The scratch runs ran one ngspice at a time beside other work and were timed by the wall clock.

## Results

Runs of `signoff sim signoff/joivane.toml BENCH --corner CORNER` on commit 146641b, CPU as the user time of the command:

| Row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| t_decide_ns | 0.518 | 0.704 | 0.761 | 0.407 |
| t_flash_ns, t_stage1_ns | 0.386, 0.518 | 0.636, 0.704 | 0.632, 0.761 | 0.268, 0.407 |
| comparator_speed CPU (s) | 222 | 242 | 217 | 212 |
| headroom_mv | 57.6 | 69.1 | 46.1 | 105.2 |
| peak_v (V) | 1.9633 | 1.8280 | 1.8531 | 2.1453 |
| held_v (V) | 1.8010 | 1.7113 | 1.6979 | **1.9804** |
| flash_stress CPU (s) | 26 | 25 | 23 | 27 |
| load_amplify_ff, load_track_ff, load_step_ff | 580.6, 100.8, 0 | 605.5, 104.4, 0 | 593.6, 103.7, 0 | 556.7, 97.4, 0 |
| flash_load CPU (s) | 12 | 12 | 15 | 14 |

The same speed command on commit 14e1022 read 0.882 ns at tt, 1.205 ns at ss_hot (flash slice) and 1.083 ns at ss_cold (stage-1 wiring), and flash_stress at ff_cold read 106.0 mV, 2.1409 V and 1.9807 V. The stage-1 wiring now sets the decision time at every corner. The flash load rows are unchanged, because the preamplifier sits between the residue and the latch. `signoff sim signoff/joivane.toml timing --corner tt` read d_errors 0 and error_mv 2.171 (128 s CPU), and a scratch copy of that run with the comparator of 14e1022 read 2.169 mV.

The quarter-current preamplifier makes the flash slice faster still. A scratch copy of the speed deck with flash_input edited as above and the kept comparator read t_flash_ns 0.583 at ss_cold and 0.598 at ss_hot (build/dev/f4_sscold and f4_sshot), with the stage-1 figures unchanged.

The comparator draws about half the charge per decision. We measured it in a copy of the tt speed deck (build/dev/pw_base and build/dev/pw_new) in which each comparator has its own supply source and decides 20 mV low and then 20 mV high. Over the 64 ns cycle that holds the toggling decision, the average supply current is:

| Comparator | 14e1022 | 146641b |
|---|---|---|
| flash slice (xflash) | 5.72 uA | 3.05 uA |
| t0 wiring (xouter) | 7.09 uA | 3.74 uA |
| t2 wiring (xinner) | 7.29 uA | 3.80 uA |

With every decision toggling, and the six stage-1 comparators taken as three of each wiring, the 37 comparators come to 0.40 mW before and 0.21 mW after at 1.8 V. The logic loads are not counted.

## Failures met

- With the MIM removed and nothing else changed, peak_v read 2.268 V at ff_cold, from the input devices' drain share at the clock edge. The shorter input devices fixed it.
- A 1.5 x 1.5 um MIM alone read 2.192 V, and stronger tails did not help (2.262 V).
- Reset devices of 2.52 um lowered held_v to 1.9802 V with the kept inputs, but took the ss_cold headroom to 14.3 mV, so they were not kept.
- held_v still reads 1.9804 V at ff_cold. Its worst window now starts 0.6 ns after cmp2 falls, when the preamplifier output that the reset pulled down recovers at 0.1 to 0.25 V/ns and couples through the input devices' gate-drain capacitance into fp, which the reset device holds 0.2 to 0.6 mV above the supply (scratch run with 1.2/0.5 um inputs, 197 to 198.6 ns). The kept cell behind the quarter-current preamplifier with its fourfold loads (flash_input edited by hand to a 0.75/0.5 um tail and 0.35 x 300 um loads) read 1.9803 V in the same kind of scratch run. This row stays open.
- A scratch copy of the speed deck with its bisection window narrowed to 8 mV lost the t0 comparator, whose trip point lies 6 mV or more from its threshold in that deck. On ideal taps the unit deck puts it within 0.6 mV, so the shift comes with the ladder. The scratch decks went back to 32 mV.
