# Flash load on the residue above 620 fF with top-plate dummies

The flash load deck measured 574 fF (tt), 598 fF (ss_hot), 581 fF (ss_cold) and 553 fF (ff_cold) on each residue line in amplify with the 2 um top switches alone, against 620 fF. The 1.2 um dummies that were added for tap recovery (see the ladder tap note) have their channel formed in amplify, and they add about 2 fF to each top plate, which reaches the residue in series with Cs. The load rose to 630, 660, 645 and 603 fF, so the row now fails at three corners. The step when cmp2 rises stays at 0.02 fF or less and the track load at about 100 fF.

The fix we expect to work is a narrower preamplifier pair (3/1 um instead of 4/1 um). By our estimate it takes about 70 fF off each line and raises the offset at the residue by about 5 %, because a larger share of the residue then reaches the gates. It was not simulated here. Removing the dummies would also pass the row, but it would undo part of the tap recovery work.

Runs: `signoff sim signoff/joivane.toml flash_load --corner tt,ss_hot,ss_cold,ff_cold` before and after the dummies.
