# Device voltages of the whole converter

No device may see more than 2.18 V across any two of its terminals at any instant, nor more than 1.98 V held for longer than 1 ns. The bootstrap keeps 1.98 V at any instant. ngspice checks neither, so `joivane/stress.py` flattens a deck down to the kit's devices, reads every node from the run's raw file and gives, for every pair of terminals of every device, the peak and the largest voltage held for 1 ns. The block decks of the bootstrap, the clock generator, the DAC driver and the flash slice (flash_stress) run it as their post script at every corner. `make stress` runs it over the whole converter (bench scan of sweeps/stress.toml): 2 settling periods and 8 scanned periods of held inputs at +0.49 V, 0, -0.49 V, +0.49 V, -0.49 V, 0, +0.3125 V and -0.3125 V differential, with every device node saved and the correction logic as RTL, at reltol 1e-4 so that a node a fraction of a millivolt past a rail is resolved.

## First scan

The converter as it stood before this work (commit ae1ff0a, reltol 1e-3, the drawn core extracted), worst device of each block:

| Block | ff_cold peak (V) | ff_cold held (V) | ss_cold peak (V) | ss_cold held (V) |
|---|---|---|---|---|
| flash slices | 2.854 | 2.527 | 1.840 | 1.831 |
| stage-1 comparators | 2.314 | 2.167 | 1.894 | 1.847 |
| clock generator | 2.323 | 2.078 | 1.902 | 1.704 |
| DAC driver | 2.222 | 2.146 | 1.915 | 1.794 |
| MDAC core | 2.206 | 1.995 | 1.896 | 1.641 |
| bootstrap (its own limit 1.98 V at any instant) | 2.011 | 1.984 | 1.842 | 1.620 |
| ladder | 1.150 | 1.150 | 1.150 | 1.150 |

Each block's cause and fix has its own note:

- flash slices and stage-1 comparators: the latch reset lifted the preamplifier outputs, fn and fp were kicked past the supply at each clock edge, and the output NOR latch's stack nodes floated above it (flash latch reset note)
- clock generator and DAC driver: long-channel delay stages overshot the rails, and nodes between series PMOS floated and were pumped above vdd (clock generator cmp2 and DAC driver stack node notes)
- MDAC core: the select inverters were too weak for their wiring coupling (MDAC select inverter note)
- bootstrap: devices rested across both rails at ff_cold, where vdd is the limit itself (bootstrap attempt 4 note)

## Scan of commit b227b9b

`make stress` on commit b227b9b, the tree of run CI-b227b9b, worst device of each block:

| Block | ff_cold peak (V) | ff_cold held (V) | ss_cold peak (V) | ss_cold held (V) |
|---|---|---|---|---|
| flash slices | 2.1258, latch MLN1 at 194.70 ns | 1.9807, latch input drain at 162.61 ns | 1.7358 | 1.6736 |
| stage-1 comparators | 2.1516, input drain at 416.93 ns | 1.9807, reset device at 324.09 ns | 1.7446 | 1.6510 |
| clock generator | 2.1120, clk_buf driver at 578.41 ns | 1.9802, phi1eb driver at 739.03 ns | 1.7132 | 1.6217 |
| DAC driver | 2.0596, mid0 stack at 226.53 ns | 1.9803, mid2 stack at 228.36 ns | 1.7083 | 1.6215 |
| MDAC core | 2.0709, up2 inverter at 578.71 ns | 1.9809, select switch at 324.07 ns | 1.7517 | 1.6213 |
| bootstrap (its own limit 1.98 V at any instant) | 1.9839, Mtop at 130.88 ns | 1.9467 | 1.8175 | 1.5927 |
| ladder | 1.1502 | 1.1498 | 1.1501 | 1.1499 |

The times run from the start of the deck, whose scanned periods begin at 128 ns. Over all 2397 devices the scan reads peak_v = 2.1516 V and held_v = 1.9809 V at ff_cold, and 1.8175 V and 1.6736 V at ss_cold.

Every peak was under 2.18 V. At ss_cold every figure met the rule with 0.36 V or more to spare.

At ff_cold the held figures of five blocks sit 0.2 to 0.9 mV above 1.98 V, which is the supply itself at that corner. One of them was traced, in the flash slice's own deck: fn of the flash latch is held at the rail by its reset device while the preamplifier outputs ramp at the start of amplify, and it goes past the rail by the coupled current times that device's resistance, so a stronger reset device makes it smaller but not zero (flash latch reset note). The excursions in the stage-1 comparators, the clock generator, the DAC driver and the MDAC core were not traced in this scan. The flash slice's row (flash_device_held, 1.9807 V in its own deck) stays in the pending list for this reason, and the scan's held excursions and the bootstrap's figure below stand there under device_voltage_scan. The block decks of the clock generator and the DAC driver read exactly 1.98 V at ff_cold (CI run of b227b9b).

In the converter the bootstrap reads 1.9839 V at ff_cold against its own 1.98 V, where its deck reads 1.9545 V. The largest pair is Mtop's drain to gate as the gate boosts, which in the converter follows the clock generator's phi1 and phi1b edges and the MDAC's bottom plates instead of the deck's 50 ohm sources. Its row is judged in its deck, and this excess is recorded here only.

The scan took 12.3 CPU-minutes at ff_cold and 12.8 at ss_cold (user and system time of `signoff sim sweeps/stress.toml scan`), one thread each, on a machine shared with a CI run. It is not part of CI.

## Held excursions traced, node by node

We reran the ff_cold scan on commit 07eb395, whose circuits are those of b227b9b (`signoff sim sweeps/stress.toml scan --corner ff_cold`, 12.7 CPU-minutes), and read every saved node of its raw file against the rails instead of every device pair: the largest value that a node holds above 1.98 V, or below 0 V, for 1 ns after the two settling periods. The figures are the same as the scan's (held_v 1.9809 V).

| Nodes | Count | Worst held (V) | Where and when |
|---|---|---|---|
| MDAC select inverter outputs (down0b and the like, extracted core) | 6 | 1.9809 | down0b, 324.07 ns, 2 ns after CLK rise |
| stage-1 comparator fn and fp | 12 | 1.9807 | xcmp2 fn, 324.09 ns |
| flash latch fn and fp | 62 | 1.9807 | slice 1 fn, 162.61 ns |
| stage-1 comparator latn and latp, below ground | 10 | 1.9803 | 609.85 ns |
| DAC driver outputs and stack nodes | 19 | 1.9803 | mid2, 228.36 ns |
| clock lines and clock generator nodes | 10 | 1.9802 | phi1eb, 739.03 ns |
| flash latch latn and latp, below ground | 41 | 1.9802 | 193.02 ns |
| comparator outputs t0 to t5, d1 to d31 | 35 | 1.9801 | t4, 547.26 ns |
| bootstrap hold nodes, below ground | 2 | 1.9801 | 388.04 ns |

The table counts the 197 nodes that hold more than 0.01 mV past a rail. The bootstrap's boosted nodes rise well above the supply by design and are judged across its devices' terminals, as in the scan.

Every one of them is a node that a conducting device holds at a rail. Between 324 and 325.3 ns, for example, down0b sits 1.85 mV above the supply while the bootstrap turns on and the bottom plates slew to the input, and returns to the rail as the plates settle. The slewing plates couple a current through the select switches' gate overlap into down0b, and the inverter's PMOS holds the node at the rail plus that current times its own on-resistance. fn and fp of the comparators, the DAC lines and the clock lines behave in the same way on their own neighbours' edges.

A stronger holding device lowers such an excursion in proportion to its resistance but never removes it, and the flash latch's reset device shows this (1.9807 V at 1.26 um, 1.9803 V at 2.52 um, flash latch reset note). At ff_cold the supply is 1.98 V, which is also the held limit, so every node that a device holds at a rail while a neighbour moves ends a fraction of a millivolt past it. We did not find a way to close this by sizing.

## Scan of the current cells

`make stress` on commit f6996bd (run stress-f6996bd), whose circuits are those of 6132b0a: the comparator with 7.2/0.5 um input pairs, 1.5/0.5 um tails and kick dummies on clkd (the note Stage-1 comparator offset), and the flash input stage with its 1.25 um tail. The drawn core is extracted. 2638 devices, worst device of each block:

| Block | ff_cold peak (V) | ff_cold held (V) | ss_cold peak (V) | ss_cold held (V) |
|---|---|---|---|---|
| stage-1 comparators | **2.1987**, input device xcmp2.xminn drain to bulk at 224.97 ns | **1.9816**, reset device xcmp3.xmrstp at 324.09 ns | 1.7940 | 1.6223 |
| flash slices | 2.1253, input device xs6.xc.xminn at 256.80 ns | **1.9811**, clkd inverter xs5.xc.xmckdp at 324.44 ns | 1.7472 | 1.6409 |
| clock generator | 2.1122, clk_buf driver at 514.41 ns | **1.9802**, phi2b driver at 163.69 ns | 1.7132 | 1.6216 |
| MDAC core | 2.0709 at 578.72 ns | **1.9810** at 324.08 ns | 1.7513 | 1.6213 |
| DAC driver | 2.0610, mid0 stack at 546.53 ns | **1.9803**, mid2 stack at 228.41 ns | 1.7083 | 1.6215 |
| bootstrap (its own limit 1.98 V at any instant) | **1.9842**, Mtop at 258.88 ns | 1.9467 | 1.8124 | 1.5927 |
| ladder | 1.1495 | 1.1491 | 1.1495 | 1.1493 |

The whole converter fails the 2.18 V rule at ff_cold, at the stage-1 comparators. fn and fp pass 2.18 V at each of the ten rises of cmp1 after the settling periods, on 3 to 12 of the 12 nodes at each rise, for up to 40 ps at a time, and stay above 2.08 V for up to 0.29 ns. At the worst rise, in xcmp2, cmp1 crosses mid-supply at 224.87 ns, the cell's clkb falls through 1 V at 224.91 ns, and the latch's top node comes up from 0.35 to 1.63 V by 224.95 ns; fp peaks at 224.97 ns, while cmp1 (1.59 V) is still turning the reset devices off, and the input pairs take fn and fp down from 225.0 ns. The coupling path into fn and fp was not traced further. The same cell keeps 2.144 V in the flash slice deck at ff_cold (run CI-6132b0a), where clk is cmp2 and the inputs are the preamplifier outputs; no CI deck scans the comparator as stage 1 wires it.

At ss_cold every device meets the rule. At ff_cold the held figures reach 1.6 mV past the supply, at the stage-1 comparators; this scan's held excursions were not traced node by node as those of 07eb395 were. The bootstrap reads 1.9842 V against its own 1.98 V (1.9839 V on b227b9b). device_voltage_scan stays in the pending list with these figures.

The scan took 5.96 CPU-minutes at ff_cold and 6.05 at ss_cold (user and system time of `signoff sim sweeps/stress.toml scan`), one thread each, run side by side on 8 cores.
