# CPU time of the long decks

The first settling run at tt took 11 min 16 s of CPU for 16 clock periods, about 42 s a period, four times the plan's estimate. Two causes were found, both by rerunning the first three periods of that deck by hand in ngspice 45 at tt with the same netlists:

| Variant, 3 periods at tt | Accepted timepoints | CPU (s) |
|---|---|---|
| `.tran 0.1n`, correction logic through d_cosim | 2774 | 109 |
| `.tran 0.1n`, no XSPICE devices | 2204 | 78 |
| `.tran 1n 192n 0 2n`, correction logic through d_cosim | 1164 | 68 |
| `.tran 1n 192n 0 2n`, no XSPICE devices | 550 | 35 |

- ngspice takes the step of `.tran` as the largest step when no maximum is given, so `.tran 0.1n` held the whole period at 0.1 ns steps. The decks now give a maximum step of 2 ns and let the truncation error set the step near the clock edges.
- ngspice lowers trtol from 7 to 1 when XSPICE devices are present ("Reducing trtol to 1 for xspice 'A' devices"), which doubles the timepoints. The residue decks therefore drive the analog core (joivane_core) without the correction logic, and only the conversion bench, which reads codes, carries the d_cosim logic.

A 2 ns maximum step does not move the residue. The whole settling deck at tt gave error_mv = 0.6762 with a 2 ns maximum step and 0.6523 with 0.25 ns, a difference of 0.024 mV against the 8 mV limit.

With these changes the settling deck (16 periods) took 3 min 18 s at tt under `signoff sim signoff/joivane.toml settling --corner tt`, about 12 s a period.

The conversion deck itself, with the correction logic through d_cosim, was first timed over its first 8 periods at tt (a copy of the deck that `python3 -m joivane.conversion` wrote, with `.tran 0.5n 512n 0 2n`, run by hand while a whole `signoff run` kept the other seven cores busy). It took 5 min 12 s of CPU, about 39 s a period, so the 87 periods of the bench then took close to an hour per corner on a loaded machine. The whole `bash .ci/run` on a clean clone of that tree took 3670 s of wall time on 8 cores and about 290 minutes of CPU, most of it in the four conversion runs.

## trtol with the logic in d_cosim

ngspice lowers trtol from 7 to 1 when a deck holds XSPICE devices, which the conversion and edge decks do for the correction logic. `.options xtrtol=7` keeps 7. The conversion module compares both on the first 8 samples of the tone (10 periods with the two that read the last code), and `make trtol` repeats the comparison, which runs `signoff sim sweeps/typical.toml trtol --corner tt`. Its first run on the schematic of this tree gave:

| Run, 10 periods at tt | Log says | CPU (s) | Timepoints | Iterations | Codes of samples 0 to 7 |
|---|---|---|---|---|---|
| trtol 1 | Reducing trtol to 1 for xspice 'A' devices | 263.0 | 7077 | 25495 | 31 53 7 21 81 122 100 40 |
| xtrtol = 7 | Override trtol to 7 for xspice 'A' devices | 147.3 | 3034 | 13310 | 31 53 7 21 81 122 100 40 |

The codes are the same, so the conversion and edge decks now set xtrtol = 7. The command fails if either log lacks its line.

We repeated it with the flash input stages (3/1 um preamplifier pair) and stage1 on the extraction of the drawn core, by `make trtol` on this tree while the clean-clone CI run kept the other cores busy:

| Run, 10 periods at tt, flash input stages and drawn core | CPU (s) | Timepoints | Iterations | Codes of samples 0 to 7 |
|---|---|---|---|---|
| trtol 1 | 375.3 | 6998 | 24817 | 11 52 9 23 80 119 99 41 |
| xtrtol = 7 | 191.2 | 3162 | 13429 | 11 52 9 23 80 119 99 41 |

The codes are again the same, at 0.51 times the CPU.

Other settings were compared in the same way and rejected, all on the schematic in a scratch copy of this tree:

- Trapezoidal integration in place of gear, with xtrtol = 7, took 0.77 times the CPU over the same 10 periods, but sample 5 read 121 instead of 122.
- reltol = 2e-3 in the conversion deck cut the timepoints of the 70-period tone from 21248 to 14581 and the CPU by a fifth, but the SNDR moved from 26.36 to 27.33 dB. In the edge deck it read the same 14 wrong codes with 29 % less CPU.
- reltol = 2e-3 in the residue decks cut their CPU at tt by 17 to 28 %, but moved their figures, most of all the timing figure at ss_cold (table below). We kept reltol = 1e-3 in every deck.

| Figure (mV), residue decks at reltol = 2e-3 | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| memory error_mv | 0.0097 (0.0093) | 0.0376 (0.0404) | 0.0153 (0.0039) | 0.0064 (0.0065) |
| settling error_mv | 0.7155 (0.7254) | 1.3491 (1.33) | 0.9144 (0.90) | 0.6498 (0.58) |
| timing error_mv | 0.3879 (0.4005) | 0.6065 (0.59) | 0.9997 (1.55) | 0.3404 (0.29) |
| startup cycles | 0 (0) | 0 (0) | 0 (0) | 0 (0) |

Figures in parentheses are at reltol = 1e-3, from our own runs at tt and from the whole CI run that the README names at the other corners (schematic, the same netlists). The runs at 2e-3 were `signoff sim signoff/joivane.toml BENCH --corner CORNER` in a scratch copy of this tree with `reltol=2e-3` added to the deck's `.option` line.

## Edge codes in their own bench

The held centres of codes 0 to 7 and 120 to 127 used to follow the tone in the conversion deck. They now run in the edge bench (`python3 -m joivane.conversion edge`), which holds mid-scale for 2 periods and then the 16 centres, 20 periods in all. The conversion deck keeps 4 settling periods and the 64 samples and now ends 2 periods after the last sample, 70 periods in all instead of 87. The edge bench read 14 wrong codes at tt, ss_hot and ff_cold (`signoff sim signoff/joivane.toml edge --corner CORNER`, schematic), the same count as the whole run before the split, with codes 1 to 6 reading 0 and 121 to 126 reading 127.

## Start-up deck

The start-up deck ran 25 cycles after the end of its 1 us ramp. It now ends after 20, which still places a start-up of up to the 16-cycle limit and averages the final residue over the last 3. At tt both lengths gave cycles = 0 and a final residue of -99.535 mV (`signoff sim signoff/joivane.toml startup --corner tt`, schematic), and the CPU fell from 8.5 to 7.0 minutes.

## CPU per bench and corner

Each bench was timed with `/usr/bin/time` around `signoff sim signoff/joivane.toml BENCH --corner CORNER` on this tree (schematic), counting user and system CPU of signoff and its ngspice children. Two other sessions shared the 8 cores, so the figures carry the slowdown of a loaded machine. The comparator row was timed as one nominal run (`--samples 0`) and multiplied by its 30 samples.

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| conversion (70 periods, xtrtol = 7) | 21.1 | 19.9 | (21.1) | (21.1) |
| edge (20 periods, xtrtol = 7) | 4.9 | 4.6 | (4.9) | 4.7 |
| memory (2 x 12 periods) | 5.9 | (5.9) | (5.9) | (5.9) |
| settling (16 periods) | 4.1 | (4.1) | (4.1) | (4.1) |
| startup (36 periods) | 7.0 | (7.0) | (7.0) | (7.0) |
| timing (10 periods) | 2.7 | (2.7) | (2.7) | (2.7) |
| loop | 0.9 | (0.9) | (0.9) | (0.9) |
| ota, bootstrap, clockgen, dac_driver, comparator_cap, comparator_speed | 0.8 | (0.8) | (0.8) | (0.8) |
| comparator, 30 samples, tt only | 7.2 | | | |
| Sum | 54.6 | 45.9 | 47.4 | 47.2 |
| clkdiv (2.34 us, eight releases, 25500 timepoints and 59000 iterations a corner), commit 1312f00, not in the sum | 0.78 | 0.78 | 0.77 | 0.75 |
| comparator_stage1 (30 samples, first to last file of each sample in the CI run of 6132b0a, see Stage-1 comparator bench), not in the sum | 15.0 | 13.0 | 14.3 | 16.1 |

Figures are CPU minutes. Those in parentheses were not measured and take the tt figure, since the measured ss_hot and ff_cold runs lie within 6 % of it. The whole run comes to about 195 CPU minutes, against about 290 before. Before the split a conversion run took close to an hour, and the 75-minute allowance of the bench now holds with a margin of more than three times.

The SNDR of the 70-period conversion with xtrtol = 7 is 26.36 dB at tt and 28.40 dB at ss_hot, against 26.46 and 28.58 dB in the whole run before, and the power 0.931 and 0.819 mW against 0.932 and 0.819 mW (schematic).

## Open

The whole run is still about 15 minutes above the 180 CPU minutes set for it, and the flash input stages (31 of about 15 devices each) will add to the conversion, edge and residue decks, which all carry the flash. The residue decks (memory, settling, startup and timing, 86 periods a corner) now cost about as much as the conversion itself. We see two ways to close the gap, each of which needs its own recorded comparison:

- a shorter constant train in the memory deck, whose 12 mid-scale periods only serve as the reference of the alternating train
- fewer settling periods ahead of the judged samples in the settling, timing and conversion decks

## Clean-clone CI run with the flash input stages and the drawn core

The whole `bash .ci/run` on a clean clone of commit 81de767, with an empty HOME, took 3185 s of wall time on 8 cores and ended SIGNOFF OPEN for joivane (SIGNOFF PASS for mdac_core), with exit 0. `times` at its end gave 333 min 17 s of user and 2 min 16 s of system CPU for its children, so about 335 CPU-minutes in all. A `make crossed` and a `make trtol` ran beside it on the same machine, outside its process tree, so the wall time is that of a loaded machine and the CPU figure is the run's own.

The signoff run did not run the conversions first, so the wall time is close to the sum of the benches over 8 cores rather than the longest single run. Each conversion took about 25 minutes of wall time at one corner in this run (70 periods with xtrtol = 7, and about 4 minutes more for the logic power deck).

The sum is far above the 180 CPU-minutes that a 2-core machine needs to finish within CI's two hours, and it rose from about 195 with the flash input stages (31 of 19 devices each) in every deck that holds the flash and with the new benches (ladder_taps, edge). It stays on the pending list as cpu_budget. The largest items left to cut, each of which needs its own recorded comparison, are the four conversions, the logic power deck (16 periods of kit cells at 0.1 ns steps per corner), the ladder_taps deck (reltol = 1e-4 and a 0.5 ns maximum step over 9 periods), and the constant train of the memory deck.

## Charge tolerance, bypass and the comparator search

Each setting below was tried with `signoff sim signoff/joivane.toml BENCH --corner tt` under `/usr/bin/time` on scratch copies of commit 6beb1c1 (drawn core, flash input stages), with the setting added to the `[spice]` options. Helper runs of other work shared the 8 cores, so the CPU figures carry a loaded machine's slowdown and vary by about a quarter from run to run. The iteration counts of the conversion deck do not depend on the load.

First, the conversion deck over its first 6 periods (a copy of the deck that the trtol bench wrote, run by hand):

| Setting | Timepoints | Iterations | CPU (s) | Codes of samples 0 to 3 |
|---|---|---|---|---|
| as in CI (reltol = 1e-3, xtrtol = 7) | 1913 | 8092 | 87.2 | 11 52 9 23 |
| bypass = 1 | 1912 | 8141 | 73.0 | 11 52 9 23 |
| abstol = 1e-10, with bypass | 1929 | 8206 | 82.1 | 11 52 9 23 |
| vntol = 1e-5, with bypass | 1907 | 8061 | 81.4 | 11 52 9 23 |
| chgtol = 1e-13 | 914 | 5479 | 90.8 (heavier load) | 11 52 9 23 |
| chgtol = 1e-13, with bypass | 901 | 5557 | 52.3 | 11 52 9 23 |

chgtol sets the floor of the charge that the truncation-error estimate is relative to. Raised from 10 fC to 100 fC it leaves the 200 fF sampling arrays and the decoupling as they were and loosens the control of the small nodes (latches, switch gates, the flash's 40 fF Cs), and it cuts a third of the iterations. Bypass reuses a device's last evaluation when its terminal voltages barely move.

The residue decks then ran whole:

| Bench, tt | as in CI | chgtol = 1e-13 | bypass = 1 | both |
|---|---|---|---|---|
| memory error_mv (CPU s) | 0.0132 (479) | 0.007 (227) | 0.4888 (304) | 0.2746 (198) |
| settling error_mv (CPU s) | 2.8471 (268) | 2.8676 (216) | | 2.6368 (145) |
| startup cycles, final residue (CPU s) | 0, -100.30 mV (441) | 0, -100.29 mV (332) | | 0, -100.53 mV (217) |
| timing error_mv | 2.20 (CI run of 81de767) | 2.202 (136) | | |
| edge_code_errors | 0 (CI run of 81de767) | 0 (246) | | |
| ladder_taps error_mv, reltol = 1e-4 in the deck | 0.865 (CI run of 81de767) | 0.891 (272) | | |

Bypass moves the memory figure from 0.013 to 0.49 mV, which is the size of the numerical error it brings to a difference of two runs, so it is not used. chgtol keeps every residue figure within 0.03 mV.

The ladder_taps deck keeps its own reltol of 1e-4. With reltol 1e-3 (and chgtol) it read 0.406 mV instead of 0.891, which would meet the 0.5 mV row only by a looser tolerance.

The whole conversion at tt with chgtol = 1e-13 took 1128 s of CPU and gave 42.311 dB, against 42.979 dB in the CI run of 81de767, with 7 of its 68 codes one LSB apart. To tell which is right, the same deck ran with reltol = 1e-4 and the default chgtol (56227 timepoints, 206258 iterations, 2536 s of CPU). Its 68 codes equal those of the CI run at reltol = 1e-3, and differ from the chgtol run at the same 7 samples. The flash's 40 fF sampling capacitors hold less than 100 fC, so chgtol loosens the control of what the flash reads, which the residue figures do not see. The conversion, edge and ladder_taps decks (the last one reads the flash's charge on the taps) kept the default chgtol, and the memory, settling, startup and timing decks set 1e-13 in their own `.option` line.

That did not hold in the whole run. The clean-clone `bash .ci/run` of commit 9ef9af2, with those four decks at chgtol = 1e-13 and the wider top-plate switches, failed two rows that had passed in every run before. In the constant train of the memory deck at tt, where every input is mid-scale, one sample read D = +2 and a residue of -997 mV, and another a residue of -498 mV with D = 0, so memory.error_mv was 997 mV. In the start-up deck at ss_hot, one sample of the settled train read D = 0 instead of +1 (residue +394 mV), so start-up read 12 cycles. Both are single wrong stage-1 decisions or DAC states with the input far from every threshold, which no circuit change explains. The same decks without chgtol gave 0.014 mV (memory at tt) on the same circuit, and the earlier start-up runs 0 cycles. A charge floor of 100 fC lets the truncation error of the latches' small nodes grow until a latch can settle the wrong way, so all four decks are back at the default. The same run took 299 CPU-minutes (296 min 44 s user and 2 min 29 s system for its children) and 2835 s of wall time.

The comparator row's deck bisected each trip point over +/-64 mV in 12 transients of 70 ns at a 20 ps maximum step. One nominal run at tt (`--samples 0`) took:

| Search | CPU (s) | offset_mv |
|---|---|---|
| +/-64 mV, 12 steps, 20 ps | 79 | -1.8485 |
| +/-64 mV, 12 steps, 50 ps | 52 | -1.8485 |
| +/-64 mV, 12 steps, 0.1 ns | 24 | -1.9735 |
| +/-32 mV, 10 steps, 50 ps | 50 | -1.8329 |

The deck now searches +/-32 mV in 10 steps at 50 ps, which resolves 0.06 mV. Its 30 samples at tt (`signoff sim signoff/joivane.toml comparator --corner tt -j 2`) gave a sigma of 4.342 mV, against 4.34 mV in the CI run, with the widest sample at -12.07 mV, in 1129 s of CPU, where the old search, at 79 s a sample, would take about 40 minutes. Total power is specified at tt only, so the conversion now runs its logic power deck (about 4 CPU-minutes) at tt alone and prints the analog power at the other corners.

## Clean-clone CI run of 271c542

The whole `bash .ci/run` on a clean clone of commit 271c542, with an empty HOME and nothing else running, took 2981 s of wall time on 8 cores and ended SIGNOFF OPEN for joivane (SIGNOFF PASS for mdac_core), with exit 0. `times` gave 327 min 37 s of user and 2 min 36 s of system CPU for its children, so 330 CPU-minutes in all. It now holds the model bench at every corner with its planted fault, the agreement at tt, and the logic, reset and flow benches, which together add about 30 CPU-minutes, against the logic power deck and the comparator search that were taken out.

Each run's time from the first to the last file in its folder, in seconds, one ngspice thread each with at most 8 runs on the 8 cores, so close to its CPU time:

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| conversion (with the logic power and the agreement at tt) | 1681 | 1346 | 1441 | 1344 |
| edge | 407 | 401 | 435 | 417 |
| startup | 596 | 583 | 597 | 612 |
| memory | 529 | 494 | 539 | 550 |
| ladder_taps | 413 | 391 | 432 | 411 |
| settling | 378 | 348 | 392 | 381 |
| timing | 218 | 205 | 202 | 201 |
| model | 165 | 171 | 171 | 221 |

The 30 comparator samples ran 365 s side by side. The four conversions take 97 minutes of the 330, and the four residue decks 114. Without a cheaper simulation of the flash, which every one of these decks holds, the run stays far above 180 CPU-minutes, and cpu_budget stays on the pending list.

The last clean-clone `bash .ci/run`, of commit bd8fb13, differs from 271c542 only in where the conversion takes its OTA noise run and in how the Python writes the source block of two decks, and it printed the same figures in every row. It took 3256 s of wall time and 347 CPU-minutes (344 min 37 s user and 2 min 50 s system), so the CPU figure of one run varies by about 5 % on this machine.

## Latches out of the residue decks

The CPU of a deck follows the number of devices that ngspice evaluates at each iteration, more than the number of timepoints. The flash holds 31 slices of 40 devices (15 in the input stage, 25 in the latch) in a core of about 1730, so its latches alone are about 45 % of every deck that holds it. Three variants of the timing deck at tt, each run once with `/usr/bin/time` around `signoff sim signoff/joivane.toml timing --corner tt` in a scratch copy of commit 687b2bf, three side by side:

| Flash in the deck | CPU (s) | error_mv | d_errors |
|---|---|---|---|
| whole, as in CI | 180.3 | 2.1101 | 0 |
| latch clocks held low, so no latch fires | 169.7 | 2.0934 | 0 |
| no latches | 101.2 | 2.0738 | 0 |

Holding the latches idle saves 6 %, so their cost is in being evaluated, not in the steps that their decisions force.

The memory, settling, start-up and timing decks read only the stage-1 residue and decisions, and the residue reaches the flash only through the input stages, whose sampling capacitors and preamplifier inputs are its whole load. The flash is therefore now 31 instances of one slice (spice/flash_slice.spice: an input stage and its latch), and these four decks define the slice as its input stage alone (benches/flash_slice_unlatched.spice). The conversion, edge, ladder_taps, loop and flash_load decks keep the whole slice: the first two read the flash's codes, ladder_taps judges what the flash draws from the taps (its row is not met, so its deck does not change), and flash_load measures the latches' pull on the residue lines when cmp2 rises. The first split of the flash failed on an ngspice limit (the note on a supply port lost in a subcircuit with many ports).

Each deck at tt with the whole flash (a scratch copy of commit 687b2bf) and with the input stages alone (the tree of commit 3678d78), by `signoff sim signoff/joivane.toml BENCH --corner tt` under `/usr/bin/time`, eight runs side by side on the 8 cores each time:

| Deck at tt | whole flash: CPU (s), figure | input stages alone: CPU (s), figure |
|---|---|---|
| memory | 481, error_mv 0.0140 | 231, error_mv 0.0131 |
| settling | 345, error_mv 2.7871 | 182, error_mv 2.7265 |
| startup | 574, 0 cycles, final -100.39 mV | 293, 0 cycles, final -100.42 mV |
| timing | 180, error_mv 2.1101, 0 decisions | 117, error_mv 2.0738, 0 decisions |

The CPU halves and the figures fall a little. Without the latches' clock gates on cmp2, phi2 and phi1e fall within 10 ps of where they fall with the whole flash (settling deck at tt). The decks that keep the whole slice printed at tt what the CI run of bd8fb13 printed: ladder_taps 0.78869 mV, flash_load 100.77, 580.63 and 0.008 fF, loop 84.695 and 92.101 deg, and edge 0 wrong codes.

The clean-clone `bash .ci/run` of commit 3678d78 (empty HOME, nothing else running) took 2654 s of wall time and 272 CPU-minutes (269 min 38 s user and 2 min 32 s system), against 347 for bd8fb13, and exited 0 with SIGNOFF OPEN for joivane and SIGNOFF PASS for mdac_core. Only the four decks that changed printed other figures, each lower than with the whole flash by 2 to 3 % at every corner: settling 2.7265, 5.8838, 3.4451 and 2.8005 mV at tt, ss_hot, ss_cold and ff_cold (2.7871, 6.0352, 3.5248 and 2.8596 in bd8fb13), the setup residue 2.0738, 3.2278, 2.2067 and 2.427 mV (2.1101, 3.3175, 2.2424 and 2.4752), and memory 0.0131, 0.0134, 0.016 and 0.0049 mV (0.014, 0.0147, 0.0162 and 0.0047). Start-up read 0 cycles at every corner in both.

The flash_load bench on the unlatched slice read the same load as on the whole slice (580.63 fF in amplify at tt), so the difference is not in the small-signal load of the residue lines but in how the preamplifier outputs move in amplify, where the latch's gates load them. An AC run of one flash_input and its comparator with cmp2 low (the model's flash noise deck with an ammeter in each preamplifier output, run by hand with the headers of the CI run) gave 8.2 fF on each output at tt and 8.5 fF at ss_hot. With 8 fF on each preamplifier output in the unlatched slice, each run once with `signoff sim` in scratch copies of commit 3678d78:

| Figure (mV) | whole flash, CI run of bd8fb13 | input stages alone, CI run of 3678d78 | input stages and 8 fF |
|---|---|---|---|
| settling at tt | 2.7871 | 2.7265 | 2.7566 |
| settling at ss_hot | 6.0352 | 5.8838 | 5.9991 |
| setup residue at tt | 2.1101 | 2.0738 | 2.0928 |
| setup residue at ss_hot | 3.3175 | 3.2278 | 3.2913 |

The capacitor takes three quarters of the difference away, and the residue decks now carry it (commit 3a6be1d). What is left, 0.04 mV at the most, is on the side of a lower figure, so the README and the datasheet give the whole-flash figures of bd8fb13 beside these.


## Clean-clone CI run of 3a6be1d

The whole `bash .ci/run` on a clean clone of commit 3a6be1d, with an empty HOME and nothing else running, took 3048 s of wall time and 309 CPU-minutes (305 min 53 s user and 2 min 54 s system), and exited 0 with SIGNOFF OPEN for joivane and SIGNOFF PASS for mdac_core. Its figures equal those of bd8fb13 in every row but memory, settling and the setup residue, and its conversion codes are the same at all four corners. Settling read 2.7566, 5.9991, 3.5038 and 2.8247 mV at tt, ss_hot, ss_cold and ff_cold, the setup residue 2.0928, 3.2913, 2.2333 and 2.4433 mV, and memory 0.0133, 0.0136, 0.0166 and 0.005 mV.

The CPU of one run varies with the machine more than we had seen. The decks that did not change took 15 to 20 % longer in this run than in the run of 3678d78 an hour before it (ladder_taps 32.0 against 27.9 CPU-minutes at four corners, the conversions 115.6 against 96.6), and about as long as in the run of bd8fb13 (31.4 and 112.7). Against bd8fb13, then, the unlatched slice saves about 46 of the 110 CPU-minutes of the four residue decks, and the whole run went from 347 to 309 CPU-minutes. The run of 3678d78 (272) shows what the same decks take on a faster hour.

Each run's time from the first to the last file that it writes in its folder (links left out), in minutes summed over the four corners, one ngspice thread a run with at most 8 runs on the 8 cores, so close to its CPU time:

| Bench | bd8fb13 | 3678d78 | 3a6be1d |
|---|---|---|---|
| conversion (locked) | 112.7 | 96.6 | 115.6 |
| ladder_taps | 31.4 | 27.9 | 32.0 |
| edge | 31.0 | 24.4 | 31.0 |
| startup (locked) | 39.1 | 17.8 | 22.3 |
| comparator, 30 samples at tt (locked) | 20.7 | 17.4 | 22.2 |
| memory (locked) | 32.6 | 15.9 | 19.4 |
| model (locked agreement and model rows) | 14.0 | 12.3 | 16.6 |
| comparator_speed | 14.5 | 12.8 | 15.5 |
| settling (locked) | 22.3 | 11.7 | 14.0 |
| timing | 16.6 | 7.9 | 8.9 |
| loop (locked) | 5.4 | 4.3 | 5.4 |
| flow | 3.3 | 2.8 | 3.3 |
| the seven short benches (clockgen, flash_load, dac_driver, logic, ota, bootstrap, reset) | 2.6 | 2.1 | 2.5 |
| sum of the spec runs | 346.1 | 254.0 | 308.6 |

The rest of the 309 CPU-minutes is the planted faults (373 s of wall time), the build, pytest and the mdac_core configuration.

## Why 180 is out of reach

The rows of the specification's locked file alone need the four conversions, the 30 comparator samples, memory, settling, start-up, the loop and the model. In the run of 3a6be1d they took 216 CPU-minutes (247 in bd8fb13), and 176 in the faster hour of 3678d78, before the planted faults and the build. The four conversions are 45 % of that, and they must hold the whole flash, which is 1240 of the core's 1730 devices, because they read its codes. So no tolerance or deck length that keeps the figures can bring the whole run under 180 CPU-minutes; that would take a flash that costs less to simulate, which is a change of the design. The attempts so far, each recorded above: xtrtol and the edge split, the shorter start-up deck, the logic power at tt alone and the comparator search, the charge tolerance and bypass (both rejected), and the unlatched slice in the residue decks. cpu_budget stays on the pending list with the run of 3a6be1d as its figure. On a 2-core machine the run would take about 155 minutes, over CI's 120.

## Device voltage decks and the 32-slice flash run

The clean-clone CI run of b227b9b took 387 CPU-minutes and 3924 s of wall time on 8 cores (`times` at the end of .ci/run), on a machine that also ran `make stress` for part of the hour. The new and changed decks cost, from the first to the last file of each run folder (wall time of one thread each):

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| flash_stress (one flash slice behind the clock generator, 4 periods at reltol 1e-4, device scan) | 29 s | 26 s | 23 s | 24 s |
| clockgen (with the device scan) | 16 s | 20 s | 19 s | 20 s |
| dac_driver (480 ns instead of 360 ns, with the device scan) | 7 s | 9 s | 8 s | 9 s |
| bootstrap (with the device scan) | 2 s | 2 s | 2 s | 2 s |
| model (flash slices from four runs of 8) | 485 s | 482 s | 515 s | 584 s |

The model bench took 184 to 267 s per corner with one run of 8 slices (CI run of bd8fb13). The four flash runs add about 2.5 CPU-minutes to each of its eight runs in CI (four corners, and four more under its fault), about 20 CPU-minutes in all, and the device voltage decks add about 2. The rest of the rise from 309 CPU-minutes is the load of the hour, which the timepoints of the conversion do not show (23500 to 24431 at the four corners).

The clean-clone CI run of e4345a1 took 400 CPU-minutes (396.6 user and 3.8 system) and 4249 s of wall time on 8 cores. Crossed-corner benches and `make block_power` ran beside it for most of the hour, at first under nice 19. The flash_load deck is now a transient on the sampled top-plate bias and takes about 4 CPU-minutes a corner instead of 15 s (doc/notes/flash-load-bias.md).

## Integration, deck lengths and the fault's corner

The interleaved benches will add about 50 CPU-minutes, so the conversion, edge, ladder_taps, startup, memory and model decks must first cost 0.75 times their CPU at tt in commit 8818cc7 or less. Every change below was run at tt by `signoff sim signoff/joivane.toml BENCH --corner tt` under `/usr/bin/time`, in this tree and beside it in a checkout of 8818cc7, in the same hour and on the same loaded machine (the lead's interleaved benches and another helper's runs shared the 8 cores). CPU is the user and system time of signoff and its children. In the checkout of 8818cc7 the memory, startup and ladder_taps decks got a `rusage tranpoints traniter` line after each transient, which was not committed and changes no simulation, so that they print their timepoints and iterations as the changed decks do.

### Trapezoidal integration

`make integration` (`signoff sim sweeps/typical.toml integration --corner tt`) converts the held values of the conversion bench, the settling period and all 64 samples, three times at once: gear with reltol = 1e-4 as the reference, and gear and trapezoidal integration at reltol = 1e-3, all with xtrtol = 7. Each run's codes are compared with the reference one by one. Its run on this tree, from 12:22 to 13:18 UTC:

| Run, 67 periods at tt | CPU (s) | Timepoints | Iterations | Codes apart from the reference | SNDR (dB) |
|---|---|---|---|---|---|
| gear, reltol = 1e-4 (reference) | 3182.4 | 55216 | 203674 | | 41.4196 |
| gear, reltol = 1e-3 | 1532.7 | 21972 | 94517 | 0 of 65 | 41.4196 |
| trapezoidal, reltol = 1e-3 | 1102.7 | 13593 | 63571 | 0 of 65 | 41.4196 |

Trapezoidal integration reads every code of the reference, as gear does, at 0.72 times the CPU and 0.62 times the timepoints of gear. The conversion and edge decks now use it. The sample that read 121 instead of 122 in the earlier 10-period trial, on the schematic of an older tree, reads the reference's code here. The stress scan keeps gear, because it reads peak node voltages, which the comparison does not cover.

### Conversion

The conversion deck now settles for one period, the reset period of the logic, instead of four, since the start-up bench reads 0 cycles. The noise is still drawn over the four periods ahead of the record and the first three are dropped, so the settling value, the 64 held values and their noise draw are those of the 4-period deck. The deck is 67 periods long instead of 70, and `make trtol` now compares its first 8 held values, the settling period and 7 samples. Both runs were started together at 13:09 UTC (a first pair at 12:50 was stopped from outside at 13:06 and is not counted).

| Conversion at tt | CPU (s) | Timepoints | Iterations | sndr_db | power_mw (analog, logic) | agreement_db | vref_mv |
|---|---|---|---|---|---|---|---|
| 8818cc7: gear, 4 settling periods | 1900.7 | 22995 | 98942 | 41.4196 | 1.1705 (1.1493, 0.0212) | 1.2029 | 498.43 |
| this tree: trapezoidal, 1 settling period | 1352.1 | 13593 | 63571 | 41.4196 | 1.1726 (1.1507, 0.0219) | 1.2029 | 498.43 |

The ratio is 0.711. The 64 codes of the record are the same in both runs. The power rose by 2.1 uW (0.18 %), 1.4 uW in the analog pins and 0.7 uW in the logic replayed from the recorded bits. The integration comparison covers the codes and not the power, so this difference is not shown to be on either side of the reference. It is 8 % of the 27 uW left below the project's 1.2 mW target.

### Edge codes

The edge deck holds mid-scale for one period instead of two ahead of the 16 centres and uses the same integration.

| Edge at tt | CPU (s) | Timepoints | Iterations | edge_code_errors |
|---|---|---|---|---|
| 8818cc7: gear, 2 mid-scale periods, 20 periods | 491.0 | 6445 | 27776 | 0 |
| this tree: trapezoidal, 1 mid-scale period, 19 periods | 305.8 | 3831 | 17791 | 0 |

Both runs were started together at 13:47 UTC, and the 16 held centres read their own codes in both. The ratio is 0.623.

### ladder_taps

ladder_taps now loads the taps with the flash input stages alone (the unlatched slice of the residue decks, with 8 fF on each preamplifier output for the latch inputs) and runs at the reltol = 1e-3 that signoff sets instead of 1e-4 in its own line.

| ladder_taps at tt | CPU (s) | Timepoints | Iterations | error_mv | worst_tap |
|---|---|---|---|---|---|
| 8818cc7: whole slices, reltol = 1e-4 | 517.4 | 7864 | 28589 | 0.15887 | 4 |
| unlatched slices, reltol = 1e-4 (this tree with the deck's old reltol, run alone at 12:42 UTC) | 257.7 | 7488 | 26720 | 0.14543 | 3 |
| this tree: unlatched slices, reltol = 1e-3 | 159.0 | 3451 | 13541 | 0.13673 | 3 |

The first and last runs were started together at 13:55 UTC. The ratio is 0.307. The figure falls by 0.022 mV, 0.013 mV of it with the latches and 0.009 mV with the looser tolerance. The latches reach the taps only through the preamplifiers, so their kick when they fire is the likely cause of the first part, which the 8 fF do not stand for. Both moves read the taps as recovering a little better than the whole flash does. We keep the change because the row has a wide margin at every corner (0.159 to 0.361 mV against 0.5 in the CI run of e4345a1), and the same 14 % at the worst corner (ss_cold) would still leave about 0.19 mV. The figure is now that of the input stages alone, as the README says.

### Memory

The constant train of the memory deck now stops after 4 periods (268 ns instead of 780 ns), and its last residue stands for every later mid-scale period of the alternating train. In the 12-period constant train of 8818cc7 the residue read -156.71 uV at every period from 2 to 11, the same to 0.01 uV. The alternating train did not change and gave the same timepoints and iterations in both runs. The run of 8818cc7 started at 13:36 UTC, right after the changed deck's run, which started at 13:32.

| Memory at tt | CPU (s) | Timepoints (alternating + constant) | Iterations | error_mv | mid_samples |
|---|---|---|---|---|---|
| 8818cc7: 12-period constant train | 271.3 | 7484 (3771 + 3713) | 30917 (15595 + 15322) | 0.0173 | 5 |
| this tree: 4-period constant train | 220.6 | 5112 (3771 + 1341) | 21148 (15595 + 5553) | 0.0173 | 5 |

The ratio is 0.813.

### Start-up

The supplies, references, bias and input of the start-up deck now ramp over 250 ns instead of 1 us, and the run still ends 20 cycles after the ramp (1.55 us instead of 2.3 us). The CMFB node still starts at the upper rail. Both runs were started together at 13:41 UTC.

| Start-up at tt | CPU (s) | Timepoints | Iterations | cycles | final_mv |
|---|---|---|---|---|---|
| 8818cc7: 1 us ramp, 2.3 us | 336.5 | 8869 | 36535 | 0 | -99.291 |
| this tree: 250 ns ramp, 1.55 us | 249.9 | 6896 | 28475 | 0 | -99.290 |

The ratio is 0.743.

### Model and its planted fault

The model bench does not change. Its planted fault (feedback_unit_size) was aimed at sndr_model, a row at every corner, so CI ran the whole model bench four more times under it. It now fails a project row that holds the same 40 dB on the same figure at tt alone (sndr_model_typical), and CI runs the bench once under it. The feedback units keep the size and the layout that a designer could draw by mistake, and sndr_model still holds every corner of the clean design.

| Model at tt | CPU (s) | sndr_db |
|---|---|---|
| model bench, 8818cc7 (13:59 UTC) | 353.5 | 41.569 |
| model bench, this tree (13:51 UTC) | 403.2 | 41.569 |
| model bench under the fault, a patched copy of this tree (13:42 UTC) | 353.3 | 30.646 (sndr_model_typical fails) |

The same deck took 353.5 and 403.2 s in two runs 8 minutes apart, so the load alone moves the CPU of one run by about an eighth. With the fault at every corner, CI ran the bench once clean and four times under the fault, which we count at the tt figure of the faulty run: 353.5 + 4 x 353.3 = 1766.7 s in 8818cc7 against 403.2 + 353.3 = 756.5 s here, a ratio of 0.428. The faulty run is `signoff sim signoff/joivane.toml model --corner tt` in a copy of this tree with tests/faults/feedback_unit_size.patch applied and `make netlists layout rtl` run (the fault's own build, and the logic that a fresh copy lacks); signoff's own faults check was not run to its end (it first runs every spec row on a clean copy, a whole run, which we stopped).

### The six decks together

| Deck at tt | 8818cc7, CPU (s) | this tree, CPU (s) | Ratio |
|---|---|---|---|
| conversion | 1900.7 | 1352.1 | 0.711 |
| edge | 491.0 | 305.8 | 0.623 |
| ladder_taps | 517.4 | 159.0 | 0.307 |
| startup | 336.5 | 249.9 | 0.743 |
| memory | 271.3 | 220.6 | 0.813 |
| model, with the fault's reruns | 1766.7 | 756.5 | 0.428 |
| sum | 5283.6 | 3043.9 | 0.576 |

The six decks together cost 0.576 times their starting CPU at tt, against the 0.75 of the plan. Without the fault's reruns, counting the model bench alone, they cost 2690.6 s against 3870.4 s, or 0.695. The conversion alone is 44 % of what is left. The whole CI run of this tree has not been made. Its CPU, against the 240 CPU-minutes of a 2-core machine in CI's two hours, comes from the final clean-clone run. The comparator_speed deck, for which the plan names one decision run per corner and wiring, was not changed.

## Interleaving logic benches

The benches of the interleaving logic have no corners and run once in CI, and the model bench's pairs run at every corner. Each figure is one `signoff sim signoff/joivane.toml BENCH --corner tt` on the interleaving logic's branch, with other helpers' ngspice runs on the machine:

| Bench | CPU | Wall |
|---|---|---|
| logic2x (mostly the C++ build of Verilator's model) | 22 s | 12 s |
| reset2x (48 releases in one Icarus run) | 2 s | 2 s |
| flow2x | 128 s | 113 s |
| model, with the 200 pairs | 406 s | 418 s |

The pairs add one conversion of 200 records of 4096 samples and three measurements of each 8192-sample stream, about 2 s of CPU beside the block runs. The fault instances_swapped reruns the logic2x bench alone, about 20 s more.

## Interleaved mode benches

Each figure is the CPU of the bench's own ngspice runs as the bench prints it, from `signoff sim signoff/joivane.toml BENCH --corner CORNER` on the interleaved branch (gear integration, the clock divider on transistors), with the CPU-cut runs of the long decks sharing the machine for most of the hour.

| Bench | Corners in CI | Timepoints | Iterations | CPU a corner (s) |
|---|---|---|---|---|
| interleaved, 74 clk2 periods of two whole cores and the logic | tt | 17272 | 75385 | 2732 |
| crosstalk, 12.75 clk2 periods of two cores with latch-free slices | tt, ss_hot, ss_cold, ff_cold | 3204 to 3364 | 13417 to 14564 | 324 to 437 |
| hold2x, 28.75 clk2 periods of the same | tt | 6943 | 29642 | 716 |

With the clock divider deck (about 46 s a corner) and the interleaving logic benches above, the mode adds about 84 CPU-minutes to a CI run, against the plan's 50 for the interleaved bench and the crosstalk deck alone. The interleaved bench costs about twice a 64-period conversion of one instance after the cuts above, which is what two whole instances over 74 clk2 periods (37 instance periods) should cost.

The interleaved bench was also run with trapezoidal integration at tt, with the deck otherwise unchanged, by `signoff sim signoff/joivane.toml interleaved --corner tt --out build/signoff/interleaved_trap` on a scratch copy of the tree whose deck set method=trap. Its 68 codes, the 4 settling samples included, are those of the gear run code by code.

| Integration | Timepoints | Iterations | CPU (s) | SNDR (dB) | Image spur (dBc) | Power of the pair (mW) |
|---|---|---|---|---|---|---|
| gear, as committed | 17272 | 75385 | 2732 | 41.4446 | -46.34 | 2.3115 |
| trapezoidal | 11155 | 53484 | 1982 | 41.4446 | -46.34 | 2.3076 |

The two runs did not share an hour (gear from 13:07 with the CPU-cut runs beside it, trapezoidal from 14:07 beside the clean-clone CI run), so their CPU ratio of 0.73 is rough, and the ratio of timepoints (0.65) is the firmer figure. The power of the pair moved by 0.17 %, as the conversion's did under the same change. The bench still runs gear in the tree that CI ran, and the change is left for the next revision of the deck.

## Clean-clone CI run of ee57672

The whole `bash .ci/run` on a clean clone of ee57672 with an empty HOME took 5313 s of wall time and 365 CPU-minutes (360.9 user and 3.9 system) on 8 cores. Two single-corner design runs shared the machine for part of the hour: the interleaved bench on trapezoidal integration and the gear conversion at ss_hot below. The run holds the interleaved mode, whose benches took 2688 s (interleaved), 275 to 377 s a corner (crosstalk) and 595 s (hold2x) of CPU. Without them the run comes to about 280 CPU-minutes, against the 240 that a 2-core machine gives in CI's two hours, so cpu_budget stays in the pending list. signoff started the interleaved bench, the longest of the run, only after about 40 minutes, and the last 35 minutes of the wall time are that bench alone.

The conversion on trapezoidal integration reads at ss_hot and ss_cold 38.98 and 40.01 dB, against 39.24 and 40.25 dB in run CI-e4345a1 on gear. The side-by-side comparison that admitted the trapezoidal rule ran at tt only. We ran the conversion at ss_hot once more with gear and one settling period (`signoff sim signoff/joivane.toml conversion --corner ss_hot` on a scratch copy of ee57672 with METHOD = "gear"), which read 39.2428 dB, the figure of run CI-e4345a1, with 21538 timepoints against 13340. The fall at the slow corners therefore comes from the integration and not from the shorter settling. At ss_hot the two runs differ in one code of 65, sample 53 of the record, which the trapezoidal run reads as 112 and gear as 111, and that one code is the 0.26 dB. Both rows are still met (38 dB at every corner). A gear run at reltol = 1e-4 at ss_hot, the reference of the integration comparison, on the same scratch copy (53274 timepoints), read 39.2428 dB with every code equal to the gear run at reltol = 1e-3, and sample 53 as 111. So at ss_hot gear matches the reference and the trapezoidal rule does not, by one code, and the trapezoidal rule fails the plan's test there. The conversion and edge decks should go back to gear at least at the slow corners. That change came after the CI run of ee57672 and is not in the tree, so it stands in the pending list as conversion_integration.

## Stage-1 comparator bench

The comparator_stage1 bench runs 30 seeded samples at each of the four corners. Each sample is one ngspice process of ten 72 ns transients, six comparators on the ladder, the clock generator and the DAC driver. In the clean-clone CI run of 6132b0a a sample took 25.9 to 32.2 s (first to last file of its folder, one thread, with the rest of the run on the other cores): 901, 778, 857 and 965 s at tt, ss_hot, ss_cold and ff_cold, 58 CPU-minutes in all. The model bench runs the same deck nine times a corner (one run without mismatch and seeds 1 to 8), and took 724, 682, 705 and 838 s a corner in the same run, first to last file of each folder.
