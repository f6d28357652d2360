# MDAC core: DRC rules met and summing-node wiring

The first layout of mdac_core matched its schematic in LVS at once but failed DRC on three rules. Its first extraction then put far more wiring on the loop nets than the schematic's estimates, and stage1 missed the settling limit on it.

## DRC

- capm.11 and capm.2b_a. Unrelated metal3 must stay 1.34 um from a MIM top plate (capm) and 1.2 um from a metal3 bottom plate. The via stacks in the routing channels between the unit rows sat 0.35 um from the plates. The channels of the array now start and end 1.6 um from the plates.
- met3.6 (m3.6 in KLayout). Metal3 needs 0.24 um² of area, and a via2 on a via3 of 0.4 um leaves only 0.16 um². Every stack now carries a 0.5 um metal3 square.
- LU.2 and LU.3. Every diffusion must lie within 15 um of a tap of the other kind. One tap at the start of each 70 um row was not enough, so a tap is placed about every 10 um.

## Loop-net wiring

Any capacitance from a summing node to a net that moves between sampling and amplify acts as a feedback or sampling cap that holds no signal charge. Against the 50 fF feedback unit, 0.5 fF of it is a gain error of about 1 %, or 5 mV at the edge of the residue range. Couplings that are the same on both sides cancel in the differential residue, so the layout aims at small and balanced ones.

| Step | Change | Summing node, total (fF) | Largest coupling from a summing node to a moving net other than its own units (fF) | core_loop crossover at tt (MHz) | settling at tt (mV) |
|---|---|---|---|---|---|
| 1 | tracks and spines in the order of net names | 100 | 6.5, sump to up0b, and 34 between the summing nodes | 30.6 | not run |
| 2 | loop nets on the nearest spines, a free track either side | 58 | 3.5, sumn to outp | 40.9 | 13.8 |
| 3 | summing nodes on the lowest tracks and outputs on the highest, output switches at the far end of the switch rows, input pair apart from the nmos cascodes | 52 | 4.2, sump to bp1n | 38.6 | not run |
| 4 | vss shield tracks on both sides of each summing node, vss spine next to the summing-node spines | 56 | 0.47, sumn to outp and to outn alike | 38.6 | 3.17 |
| 5 | output and cmfb spines moved to the right of the rows, where the output switches end | 56 | 0.42, sumn to bp4p | 40.2 | 2.91 (3.36, 3.23 and 3.43 at ss_hot, ss_cold and ff_cold) |
| 6 | unit pitch widened from 8.0 by 6.5 um to 10.5 by 8.0 um, then undone | 57 | 0.29, sumn to bp4p | 40.2 | 3.47 (4.20 at ff_cold) |
| 7 | on the pitch of step 5, cmfb placed between the two outputs in every channel and among the right spines | 56 | 0.42, sumn to bp4p | 40.7 | 2.89 |

The schematic of the same tree (no wire loads left on the core's nets) gives 60.0 MHz and 0.71 mV at tt, with every residue short of its ideal value by 0.15 % and no offset. On the layout of step 5 the residues at tt fall short by about 0.47 % and carry an offset of about +0.6 mV, so the worst case is Vin = -496 mV, whose residue lies 2.91 mV inside its ideal -485.5 mV. Each summing node still carries about 56 fF, half of it to vss (shields, spine and the tracks in five channels), and each OTA output 43 fF, so the loop crosses over a third lower than on the schematic. We take the larger shortfall to come mostly from the slower loop, and the offset from small unbalanced couplings of the summing nodes to clock and DAC control lines (0.01 fF against a 1.8 V edge is 0.3 mV at the residue), but we have not separated them by a run.

In step 6 each top plate had faced its neighbour's bottom-plate strip 1.7 um away, which put sumn against bp4p and the outputs. Widening the pitch cut those couplings but raised the settling error, because the cross couplings had been adding gain that covered part of the shortfall. We went back to the pitch of step 5.

Until step 7 the track order put cmfb beside outn only, which gave 7.4 fF from cmfb to outn against 3.4 fF to outp and 6.9 fF between the outputs. With cmfb between them it couples 9.4 and 10.0 fF to the two outputs, which only adds to the CMFB sense caps, and the outputs couple 0.27 fF to each other. This is what `layout/mdac_core.tcl` draws. ## Memory at ss_cold

The inter-sample memory at ss_cold is 0.90 mV on the layout of step 7 (0.93 mV in step 5) against 0.018 mV on the schematic of the same tree, well inside the 4 mV limit but far above the other corners. Balancing cmfb did not move it, so it does not come through the CMFB node. We have not found the path yet. The next runs to make are the memory deck at ss_cold with the wiring of the summing nodes, the outputs and the bottom plates added one group at a time to the schematic. With the top-plate switches widened to 2/0.15 and 4/0.35 um (commit 08350a4), `signoff sim signoff/joivane.toml memory --corner ss_cold` reads 0.0162 mV, so the path was the slow return of the summing nodes to vcm in track, which `doc/notes/mdac-top-plate-switch.md` traces for the timing deck.

Runs: `signoff run signoff/mdac_core.toml --only drc,lvs,pex,spec`, `signoff sim signoff/mdac_core.toml core_loop --corner tt` (with `--schematic` for the schematic figure) and `signoff sim signoff/joivane.toml settling --corner CORNER` (with `--schematic` for the schematic residues). The coupling figures are sums of the coupling capacitors between two nets in the extracted netlist (build/signoff/mdac_core/netlists/mdac_core.spice).
