# MDAC top-plate switch too slow for the drawn summing nodes

In track the top-plate switches hold the summing nodes at vcm while the bottom plates follow the input. An input step couples through the four 50 fF units of each side onto its summing node, and the switch must bring the node back before phi1e falls. Whatever is left is sampled with the charge. In amplify it appears at the residue about seven times larger, the ratio of all the capacitance on the summing node to the 50 fF feedback unit.

On the drawn core the timing deck (input held from 20 ns before to 3 ns after CLK fall) missed the 8 mV bar of row input_setup_residue at ss_cold with 9.56 mV, while the schematic read 1.98 mV in the same tree. The worst sample is Vin = +450 mV after a 900 mV step.

## Runs

Every run is at ss_cold, on commit d709e79. Runs 1 and 2 are `signoff sim signoff/joivane.toml timing --corner ss_cold`, the second with `--schematic`. The others are scratch copies of the decks of run 1 or run 2 in build/, run by ngspice alone with the summing nodes and vcm written out, and judged by `python3 -m joivane.residue timing`. Runs 5 and 6 change only the W of the four top-plate devices in the extracted netlist, whose wiring stays as drawn.

| Run | Change | error_mv | Summing-node difference 1 ns before phi1e falls, Vin = +450 mV sample (mV) |
|---|---|---|---|
| 1 | none, extracted core | 9.56 | |
| 2 | none, schematic core | 1.98 | |
| 3 | run 1, nodes written out | 9.42 | 1.47 |
| 4 | run 3 with the setup time at 28 ns | 3.47 | |
| 5 | run 3 with the top-plate switches at 4/0.15 and 8/0.35 um | 2.42 | 0.00 |
| 6 | run 3 with the top-plate switches at 2/0.15 and 4/0.35 um | 2.36 | -0.03 |
| 7 | run 2 with 56 fF on sump and 58 fF on sumn to vss | 8.07 | 1.28 |

Run 3 differs from run 1 by 0.14 mV only because the saved nodes change the time steps.

- Lengthening the setup time to 28 ns took the Vin = +450 mV sample from -9.42 to -2.33 mV and the mid-scale sample after a 450 mV step from +4.44 to +0.02 mV. The errors that remain take the sign opposite to D and lie between 1.6 and 3.5 mV wherever D is not zero. They are the settling shortfall of the slower loop on the drawn core, which the setup time does not touch.
- In run 3 the summing-node difference decays as exp(-t / 3.5 ns). It reads 34.0, 11.6, 3.7 and 1.5 mV at 12, 8, 4 and 1 ns before phi1e falls, and 1.27 mV where phi1e crosses mid-supply. The mid-scale sample, which has no settling shortfall, gives the ratio to the residue directly: -0.66 mV on the summing nodes became +4.44 mV, a factor of 6.7. The 1.27 mV of the worst sample therefore accounts for about 8.5 of its 9.42 mV.
- The schematic with only the summing-node wiring of the extraction added (run 7) shows the same 3.5 ns decay and misses the bar by itself. The loop, slowed by 43 fF on each OTA output, accounts for the D-dependent part only, which is 2.4 mV at most in runs 5 and 6.

The cause is therefore the recovery of the summing nodes through the top-plate switch. The extraction puts 56 fF of wiring on sump and 58 fF on sumn, half of it to vss, and with the 1/0.15 um NMOS and 2/0.35 um PMOS the time constant at ss_cold became too long for the 20 ns setup time.

## Fix

Both halves of the top-plate switch are twice as wide, 2/0.15 um NMOS and 4/0.35 um PMOS, the size of the output reset switches. The change is made in xschem/mdac_array.sch and layout/mdac_core.tcl alike. In run 6 the difference 12 ns before phi1e falls is 0.66 mV against 34.0 mV before, and 1 ns before it falls no more than 0.03 mV is left. Four times the width (run 5) removed no more error, so the smaller size was kept.

- Charge injection. Each top plate sits at vcm when the switch opens, so its charge does not depend on the signal and lands equally on both sides. In run 6 the common mode of the summing nodes steps by 2.6 to 2.7 mV when phi1e falls (2.1 to 2.3 mV in run 3), and the difference steps by 0.03 mV, as in run 3.
- Clock load. A transient of the added gates at ss_cold gives 0.74 fF for each extra 1/0.15 um NMOS and 1.73 fF for each extra 2/0.35 um PMOS, so phi1e gains 1.5 fF and phi1eb 3.5 fF. The clockgen deck's estimates are raised to 202 fF and 104 fF. The phi1e lead over phi1 moved from 0.267 to 0.266 ns at ss_cold, and no other gap moved by more than 3 ps.

## Figures after the fix

All runs are on commit 08350a4, with the extracted core in every bench that holds stage1. The figures before the fix are from the last CI run.

| Figure | Command | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| timing.error_mv (mV) | `signoff sim signoff/joivane.toml timing --corner C` | 2.11 | 3.32 | 2.24 | 2.48 |
| the same before | | 2.20 | 3.37 | 9.56 | 2.41 |
| timing.d_errors | same runs | 0 | 0 | 0 | 0 |
| settling.error_mv (mV) | `signoff sim signoff/joivane.toml settling --corner C` | 2.79 | 6.04 | 3.52 | 2.86 |
| the same before | | 2.85 | 6.03 | 4.76 | 2.77 |
| memory.error_mv (mV) | `signoff sim signoff/joivane.toml memory --corner C` | 0.0140 | 0.0147 | 0.0162 | 0.0047 |
| the same before | | 0.0132 | 0.0805 | 0.911 | 0.0049 |
| loop.pm_dm_deg | `signoff sim signoff/joivane.toml loop --corner C` | 84.70 | 83.86 | 82.18 | 85.23 |
| loop.pm_cm_deg | same runs | 92.10 | 93.37 | 94.43 | 92.05 |
| core_loop phase margin (deg) | `signoff run signoff/mdac_core.toml -j 1` | 83.48 | 81.39 | 78.87 | 84.39 |
| clockgen.phi1e_lead_ns | `signoff sim signoff/joivane.toml clockgen --corner C` | 0.204 | 0.288 | 0.266 | 0.143 |

The core's own configuration ended SIGNOFF PASS: no DRC error, 174 devices and 36 ports matched, 1960 fF of wiring (1959 fF before), and its planted missing via2 caught by LVS. Every clockgen row holds at its corners with the new loads. The decision-window row applies at ss_hot and ss_cold only. The clockgen run forced onto tt, ss_hot and ff_cold printed 1.33 ns for it at ff_cold, where the row does not apply, and so exited non-zero.

The settling error at ss_cold fell by 1.2 mV and the memory at ss_cold by a factor of 56. Both decks also begin track phases with a large step on the bottom plates, so we take the slow return of the summing nodes to have been the path of the ss_cold memory that the layout note left open. Start-up took 0 cycles at tt and ss_cold, as before (`signoff sim signoff/joivane.toml startup --corner C`). We did not rerun startup at ss_hot and ff_cold, ladder_taps, edge or conversion with the wider switches.
