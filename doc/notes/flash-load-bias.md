# Flash load read on biased preamplifiers

The flash_load deck gives the capacitance that the 31 flash input stages put on each residue line at 10 MHz, as the imaginary part of the line's admittance seen from the 100 ohm source. It reads three states with the residue at mid-scale: track (CLK high), amplify (CLK low) and the decision (cmp2 high while phi2 is still high). The rows flash_load_track and flash_load_amplify take the first two, and flash_load_step the change from amplify to the decision.

## Cause

The deck used to run one AC analysis per state with the phases held by DC sources. In amplify and in the decision phi1e is low and the top plates float, so the operating point put them where junction leakage alone balances, about 84 mV at tt. The input pairs were then off, and the deck read the load of preamplifiers that draw no current. In the converter each top plate is sampled at vcm in track and sits at vcm plus a share of the residue less its tap in amplify.

The scratch figures with 1 GOhm from each top plate to vcm in the quarter-current note (637 fF at tt, 648 fF at ss_hot) went too far the other way. With that tie every top plate sits at vcm, so all 31 pairs are balanced and fully on. At mid-scale the real top plates spread by up to about 170 mV either side of vcm, and most pairs are driven to one side.

## Fix

The deck is now one transient. The phases are PWL sources through their 50 ohm resistors, in the clock generator's order and at its tt spacing from `signoff sim signoff/joivane.toml clockgen --corner tt` on 128ae2e:

| Edge | Time (ns) |
|---|---|
| phi1eb rises (leads phi1e by one inverter) | 124.9 |
| phi1e falls | 125.0 |
| phi1 falls, phi1b rises (phi1e lead 0.32 ns) | 125.3 |
| phi2 rises, phi2b falls (gap 2.22 ns) | 127.7 |
| cmp2 rises | 335.0 |

Every edge takes 0.2 ns. cmp2 is low in track and amplify, as the clock generator leaves it after its pulse. The decision is held with phi2 high for 205 ns instead of the clock's 2.2 ns, so that it can be read at 10 MHz as the AC deck read it.

The top plates are sampled at vcm when phi1e falls. In amplify at tt they sat at 1.074 and 0.747 V for slice 1, 0.985 V for the positive side of slice 8 and 0.897 V on both sides of slice 16 (scratch copy of the deck with the top plates written out, build/dev/load/d1.sp), and they held those levels to within 2 mV until the end of that run at 560 ns.

A 2 mV sine at 10 MHz on resp runs from t = 0, so no state begins with a step. Each state is read over one whole period, from 20, 230 and 440 ns. The voltage of the line and the current of its source are projected on the cosine and sine of the period, and the load is the imaginary part of their ratio over omega. The projection rejects a constant current and a linear drift of the floating top plates. We chose the sine over a step because the preamplifier's Miller share depends on frequency (its output pole is at 16 to 27 MHz), so the charge after a step depends on how long it is integrated, while the sine gives the quantity of the rows' 10 MHz definition.

The transient uses a fixed 50 ps step (`tran 50p 540n 0 50p` with `.options interp`), so each period is 2000 points from a fixed index, and reltol 1e-5.

The preamplifier outputs settle for tens of nanoseconds after phi2 rises and after cmp2 rises, and a period read in that time takes their tail for load. In the scratch deck at tt (cmp2 at 345 ns), one period read from a later start gives:

| Period starts after phi2 rises (ns) | 7 | 12 | 22 | 32 | 42 | 52 | 72 | 112 |
|---|---|---|---|---|---|---|---|---|
| amplify (fF) | 370.8 | 444.5 | 548.9 | 583.4 | 590.2 | 590.4 | 590.2 | 590.4 |

| Period starts after cmp2 rises (ns) | 5 | 10 | 15 | 25 | 35 | 55 | 75 | 95 |
|---|---|---|---|---|---|---|---|---|
| decision (fF) | 1058.5 | 785.6 | 647.8 | 573.0 | 570.7 | 585.5 | 588.6 | 588.6 |

The deck therefore starts each period about 100 ns after the state's last edge. We scanned only tt. At the other corners the step stays within 1.5 to 2.1 fF, as at tt, where a period read before the tail had died gave 200 fF. The same deck with the sine at zero amplitude (build/dev/load/d2.sp) gave a background of the size of the signal in the first period after each edge and less than 2e-4 of it in the second.

## Checks

- In track the top plates are held at vcm by their switch, so the AC deck already read that state correctly. The transient gives the AC figure to within 0.01 fF at every corner (table below).
- A 25 ps step at tt (scratch, build/dev/load/s25.sp) gave 590.492 fF in amplify, 100.774 fF in track and 1.928 fF of step, against 590.492, 100.774 and 1.924 fF with 50 ps, in 715 s of CPU.
- reltol 1e-4 and 1e-5 agreed to 0.12 fF in amplify on an earlier version of the deck that read amplify 12 ns after phi2.

## Figures

Before is the AC deck. Its tt column is `signoff sim signoff/joivane.toml flash_load --corner tt` on 128ae2e, and its other columns are the runs of 88c8b82 in the quarter-current note. We did not rerun the AC deck at those corners on 128ae2e. After is `signoff sim signoff/joivane.toml flash_load --corner CORNER` on 210ca3e, one corner at a time. The ss_cold and ff_cold runs were made on the working tree just before that commit, with the same deck and cells. CPU is the user time of that command.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| load_track_ff, before (fF) | 100.774 | 104.37 | 103.65 | 97.37 |
| load_track_ff, after (fF) | 100.774 | 104.373 | 103.651 | 97.372 |
| load_amplify_ff, before (fF) | 580.63 | 605.51 | 593.58 | 556.66 |
| load_amplify_ff, after (fF) | 590.492 | 605.763 | 586.656 | 572.086 |
| load_decide_ff, after (fF) | 588.57 | 603.65 | 584.69 | 570.61 |
| load_step_ff, before (fF) | 0.002 | 0.009 | 0.006 | 0.003 |
| load_step_ff, after (fF) | 1.924 | 2.111 | 1.964 | 1.473 |
| CPU, before (s) | 15.9 | 11.1 | 15.0 | 14.9 |
| CPU, after (s) | 414.3 | 370.1 | 423.6 | 399.7 |
| timepoints, after | 11110 | 11116 | 11084 | 11139 |

Every row is met at every corner with the cells as they are, the closest being amplify at ss_hot, 14.2 fF under 620 fF, so the flash input stage was not changed. The biased load in amplify lies between 7 fF below (ss_cold) and 15 fF above (ff_cold) the off-pair figure, and 40 to 55 fF below the balanced figures of the 1 GOhm scratch deck. The step when the latches fire rises from less than 0.01 fF to 1.5 to 2.1 fF.

## Step of 100 ps

The 50 ps grid cost 6 to 7 CPU-minutes a corner. With `tran 100p 540n 0 100p` and a period of 1000 points the deck reads the same figures at tt within 0.05 fF in 0.6 times the CPU. Both runs are `signoff sim signoff/joivane.toml flash_load --corner tt` in the same hour, the 50 ps deck on the tree with the three-strip ladder and the 100 ps deck on the four-strip ladder that replaced it, so part of the difference may be the ladder's.

| Step | amplify (fF) | decide (fF) | track (fF) | step (fF) | timepoints | CPU (s) |
|---|---|---|---|---|---|---|
| 50 ps | 590.469 | 588.54 | 100.774 | 1.926 | 11110 | 403.6 |
| 100 ps | 590.519 | 588.59 | 100.774 | 1.929 | 5758 | 238.7 |

The deck now uses 100 ps.

In the CI run of e4345a1 the 100 ps deck took, as ngspice's own analysis time on a machine shared with other runs:

| Corner | Analysis time (s) | Timepoints | Iterations |
|---|---|---|---|
| tt | 282.9 | 5758 | 15833 |
| ss_hot | 239.5 | 5721 | 13689 |
| ss_cold | 264.2 | 5721 | 14333 |
| ff_cold | 311.8 | 5788 | 15975 |

The iterations of the 50 ps comparison run were not kept, so the ratio above rests on its CPU and timepoints alone. The deck costs about 18 CPU-minutes over the four corners, against about 1 for the AC deck it replaced.
