# Flash load on the residue above 620 fF with top-plate dummies

The flash load deck measured 574 fF (tt), 598 fF (ss_hot), 581 fF (ss_cold) and 553 fF (ff_cold) on each residue line in amplify with the 2 um top switches alone, against 620 fF. The 1.2 um dummies that were added for tap recovery (see the ladder tap note) have their channel formed in amplify, and they add about 2 fF to each top plate, which reaches the residue in series with Cs. The load rose to 630, 660, 645 and 603 fF, so the row now fails at three corners. The step when cmp2 rises stays at 0.02 fF or less and the track load at about 100 fF.

The fix we expect to work is a narrower preamplifier pair (3/1 um instead of 4/1 um). By our estimate it takes about 70 fF off each line and raises the offset at the residue by about 5 %, because a larger share of the residue then reaches the gates. It was not simulated here. Removing the dummies would also pass the row, but it would undo part of the tap recovery work.

Runs: `signoff sim signoff/joivane.toml flash_load --corner tt,ss_hot,ss_cold,ff_cold` before and after the dummies.

## Narrower preamplifier pair

The pair is now 3/1 um. The rows it touches were run again on the schematic:

| Figure | 4/1 um pair | 3/1 um pair | Run |
|---|---|---|---|
| load in amplify, tt / ss_hot / ss_cold / ff_cold (fF) | 630 / 660 / 645 / 603 | 581 / 606 / 594 / 557 | `signoff sim signoff/joivane.toml flash_load --corner C` |
| load step when cmp2 rises (fF) | 0.02 or less | 0.008 or less | same |
| offset sigma at the residue, comparator 1 / 31, 30 samples (mV) | 4.15 / 4.64 | 4.34 / 4.87 | `signoff sim signoff/joivane.toml comparator --corner tt --samples 30` |
| gain error, mean and sigma (%) | +0.31, 0.66 | 0.69 sigma | same |
| flash slice decision time, 1 mV, ss_cold (ns) | 1.110 | 1.121 | `signoff sim signoff/joivane.toml comparator_speed --corner ss_cold` |

The load drops by about 50 fF rather than the 70 fF we estimated, and every corner now meets 620 fF with at least 14 fF to spare. The offset rises by 5 %, as expected. The conversion was not rerun bench by bench after this change; the whole sign-off run gives its figures.
