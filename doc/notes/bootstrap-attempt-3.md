# Bootstrap: third attempt on device stress

After the second attempt one device pair still read 1.9886 V at ff_cold, because the boosted gate and guard went 8.5 mV below vss as phi1 rose and pgate rose a few millivolts above vdd through Mstart's overlap. At ff_cold vdd is 1.98 V, so every millivolt past a rail counts against the 1.98 V target. The third attempt tried to cancel these edges with small coupling capacitors instead of stronger switches, which had failed in the second attempt.

## What was tried

Each variant was a copy of the netlist that xschem writes from xschem/bootstrap.sch, simulated with the deck benches/bootstrap.sp unchanged, through `signoff sim signoff/joivane.toml bootstrap --corner CORNER` in a scratch copy of the tree. A copy of the deck with extra prints gave the worst pair of each device group, and the minimum and maximum of the inner nets.

| Variant, ff_cold | stress_max_v (V) | ron_max_ohm | Limiting pair |
|---|---|---|---|
| Second attempt, as committed | 1.9886 | 68.6 | vdd to gate and guard, gate 8.6 mV below vss at phi1 rise |
| 2 x 2 um MIM from phi1 onto gate | 1.9848 | 68.9 | pgate to bot, pgate 5.6 mV above vdd |
| same, Mkeep 2 um | 1.9827 | 69.7 | bot below vss at phi1 rise |
| same as row 2, plus 2 x 2 um MIM from phi1b onto pgate | 1.9816 | 69.1 | guard 1.6 mV below vss at the end of the gate discharge |
| row 4 with Mdischarge 0.7 um | 1.9813 | 69.1 | phi1b itself 1.3 mV above vdd |

Wider kick capacitors (2.5 and 3 um) and a MOS kick onto guard or hold did not move the figure below 1.9813 V. The best variant gave these figures at the locked corners:

| Corner | stress_max_v (V) | ron_max_ohm |
|---|---|---|
| tt | 1.8324 | 97.6 |
| ss_hot | 1.733 | 133.8 |
| ss_cold | 1.7607 | 110.6 |
| ff_cold | 1.9813 | 69.1 |

## Result

The kick capacitors remove the gate and pgate excursions, but they couple the boosted nodes back into the clock lines. In the deck phi1 and phi1b come from 50 ohm sources, and phi1b then overshoots vdd by 1.3 mV and phi1 by 6 mV, which Marm and Mdischarge see as gate to body. The figure improves from 1.9886 to 1.9813 V but still misses 1.98 V, and the on-resistance rises by about 1 %.

We left xschem/bootstrap.sch as it was after the second attempt. The variant misses the row as well, and its load on phi1 and phi1b would change the clock edges of every block, so the residue, timing and conversion benches would all need a rerun at every corner to show that no other row moves.

## Open

The remaining excess is set by how well the clock lines and the boosted nodes stay inside the rails, not by any one device. Closing it probably needs the clock generator's phi1 and phi1b buffers to clamp their own overshoot, or a bootstrap whose gate discharge ends at a level a few millivolts above vss by design.
