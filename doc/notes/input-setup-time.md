# Input setup time

The timing deck first gave the input only 2 ns before CLK fall. At tt it printed error_mv = 76 with every stage-1 decision right (`signoff sim signoff/joivane.toml timing --corner tt`). The errors followed the size of the input step: a full-scale step couples through the 200 fF of each side into the summing node, which the top-plate switch (a 1/2 um low-Vt transmission gate, about 5 kOhm) returns to vcm with a time constant near 1 ns. The hold time was never the problem, because the charge is frozen when the top plates open and the stage-1 comparators had decided 3 ns after CLK fall at every corner.

We give the input a setup time instead of widening the top-plate switch, whose charge injection lands on the summing node. With 16 ns the deck printed 0.41 (tt), 1.35 (ss_hot), 7.14 (ss_cold) and 0.29 mV (ff_cold) in the first whole `signoff run`, too close to the 8 mV residue limit at ss_cold, so the setup time is now 20 ns, which gave 1.55 mV at ss_cold (`signoff sim signoff/joivane.toml timing --corner ss_cold`). The source in the application holds its sample for most of a period, so 20 ns costs nothing there.

## On the drawn core

With stage1 on the extraction of the drawn core and the flash input stages in place, the same deck with the same 20 ns setup gives 2.56 mV at tt, 4.25 mV at ss_hot, 9.83 mV at ss_cold and 2.75 mV at ff_cold (`signoff sim signoff/joivane.toml timing --corner CORNER`), with no late stage-1 decision. The ss_cold figure misses the 8 mV bar of row input_setup_residue, which the schematic met with 1.55 mV. The extraction puts about 56 fF of wiring on each summing node and 43 fF on each OTA output, which slows both the top-plate recovery and the loop. The setup time stays at 20 ns, since a longer one would ask more of the source. The last CI run before the fix read 2.20 mV (tt), 3.37 (ss_hot), 9.56 (ss_cold) and 2.41 mV (ff_cold).

## Top-plate switch widened

Runs at ss_cold separated the two causes (`doc/notes/mdac-top-plate-switch.md`). The summing nodes still carried 1.3 mV of difference when phi1e fell, decaying with a time constant of 3.5 ns, and the schematic with only the summing-node wiring added missed the bar by itself with 8.07 mV. The slower loop adds only a settling shortfall that follows D. The top-plate switches are now 2/0.15 um NMOS and 4/0.35 um PMOS, twice the old width, in the schematic and the layout alike. With the setup time unchanged at 20 ns the deck gives:

| Corner | error_mv before | error_mv after | d_errors after |
|---|---|---|---|
| tt | 2.20 | 2.11 | 0 |
| ss_hot | 3.37 | 3.32 | 0 |
| ss_cold | 9.56 | 2.24 | 0 |
| ff_cold | 2.41 | 2.48 | 0 |

The figures after the fix come from `signoff sim signoff/joivane.toml timing --corner CORNER` on commit 08350a4, one corner a run. What remains grows with the size of D, from 1.0 to 1.3 mV at D = ±1 to 1.6 to 2.2 mV at D = ±3 at tt and ss_cold, and does not depend on the setup time. It is the settling shortfall of the loop on the drawn core.
