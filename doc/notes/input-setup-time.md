# Input setup time

The timing deck first gave the input only 2 ns before CLK fall. At tt it printed error_mv = 76 with every stage-1 decision right (`signoff sim signoff/joivane.toml timing --corner tt`). The errors followed the size of the input step: a full-scale step couples through the 200 fF of each side into the summing node, which the top-plate switch (a 1/2 um low-Vt transmission gate, about 5 kOhm) returns to vcm with a time constant near 1 ns. The hold time was never the problem, because the charge is frozen when the top plates open and the stage-1 comparators had decided 3 ns after CLK fall at every corner.

We give the input a setup time instead of widening the top-plate switch, whose charge injection lands on the summing node. With 16 ns the deck printed 0.41 (tt), 1.35 (ss_hot), 7.14 (ss_cold) and 0.29 mV (ff_cold) in the first whole `signoff run`, too close to the 8 mV residue limit at ss_cold, so the setup time is now 20 ns, which gave 1.55 mV at ss_cold (`signoff sim signoff/joivane.toml timing --corner ss_cold`). The source in the application holds its sample for most of a period, so 20 ns costs nothing there.

## On the drawn core

With stage1 on the extraction of the drawn core and the flash input stages in place, the same deck with the same 20 ns setup gives 2.56 mV at tt, 4.25 mV at ss_hot, 9.83 mV at ss_cold and 2.75 mV at ff_cold (`signoff sim signoff/joivane.toml timing --corner CORNER`), with no late stage-1 decision. The ss_cold figure misses the 8 mV bar of row input_setup_residue, which the schematic met with 1.55 mV. The extraction puts about 56 fF of wiring on each summing node and 43 fF on each OTA output, which slows both the top-plate recovery and the loop, but we have not yet separated the two by a run. The row stays on the pending list with these figures. The setup time stays at 20 ns, since a longer one would ask more of the source.
