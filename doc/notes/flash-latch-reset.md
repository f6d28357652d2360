# Flash latch reset lifts the preamplifier outputs

When cmp2 falls, the comparator's first stage resets. The tails turn off, fn and fp are pulled to the supply, and the input pairs' sources and channels follow them up. The input gates are the preamplifier outputs behind 65 kOhm, and about 38 fF of channel per side lifts them with the channel. Because the gate rises with the channel, the input devices stay on until the channel reaches the supply, so the gate ends near its start plus about two thirds of the supply.

The flash_stress bench holds one flash slice (taps 1 and 31) behind the clock generator, with residues of +full scale, -full scale, mid-scale and +full scale in four periods. It reads the preamplifier headroom after the first period and the device voltages of the slice.

| Corner | headroom_mv | peak_v | held_v | CPU (s) |
|---|---|---|---|---|
| tt | -596.8 | 2.397 | 2.074 | 16.2 |
| ss_hot | -197.7 | 1.863 | 1.791 | 18.2 |
| ss_cold | -212.1 | 1.843 | 1.819 | 18.5 |
| ff_cold | -869.5 | 2.850 | 2.522 | 17.2 |

Runs: `signoff sim signoff/joivane.toml flash_stress --corner CORNER` on the cells as committed, with joivane.stress as the post script. CPU is the user time of the whole command, SKY130 load included. At ff_cold the preamplifier outputs reach 2.85 V for about 1.5 ns.

## Other nodes above the supply

The same run at ff_cold finds two more nodes of the comparator above the supply, which the lifted gates had hidden:

- fn and fp reach 2.255 V for a few tens of picoseconds when cmp2 rises. The latch regenerates while fn and fp are still high and only weakly held, and the drivers' gate-drain capacitance (MIP, MIN) lifts them.
- The stack node sn of the output NOR latch floats at up to 2.20 V (sp at 2.02 V) while both of its series PMOS are off, which holds 2.16 V across MSP4 for longer than 1 ns.
- fp rests 1.4 mV above the supply for over 1 ns after a reset (1.9814 V held across MRSTN).

Both must be fixed in the comparator cell before flash_device_peak and flash_device_held can pass, whatever is done at the preamplifier outputs.

## Drain switches tried

An NMOS switch on cmp2 (1/0.15 um) was placed between each side's input drains and fn or fp, so that the reset lifts fn and fp alone. In the ff_cold flash_stress run (scanned by a scratch script before joivane.stress landed, which reads the same figures on the unchanged cells), the reset no longer moved the preamplifier outputs, but headroom_mv read -246, peak_v 2.226 and held_v 2.137, for two reasons:

- With the switch open through the reset, the input devices sit in triode with their channels at ground. When cmp2 rises, fn dumps its charge into the drain node, which carries half of the channel capacitance (about 40 fF against about 5 fF on fn), and the input devices move into saturation. About a third of the channel charge is given back to the gate, and a preamplifier output at the supply (one side of a saturated preamplifier) rises by 0.25 V at the decision.
- fn and fp collapse to about 0.1 V within 0.25 ns, before the first stage has integrated any difference, so the latch decides on almost no gain. The comparator_speed deck at ss_hot found no decision at all (its measures came out of interval).

The drain switches were therefore not kept.

## What a fix must do

The channel charge of the latch inputs changes once per cycle in any arrangement where the input pair conducts in saturation during the decision and ends the decision in triode. When that charge changes faster than the preamplifier can follow, the gate moves by the charge over the rest of the gate node's capacitance (about 20 fF), whatever the load resistance. The remaining candidates are:

- A clamp on each preamplifier output that starts to conduct a little below the supply, sized to sink the reset charge (about 50 fC in 0.5 ns at ff_cold). A first trial with a PMOS clamp (4/0.15 um) biased from a 0.26 uA PMOS diode, in a copy of the ff_cold flash_stress run (build/dev/clamp), held the outputs 219 mV below the supply at ff_cold, but its onset sat below the ff_cold common mode (1.55 V), so it clipped the saturated output at 1.47 V. The bias must be reworked so that the clamp stays off at the balanced output at every corner.
- A reset that releases the channel charge only while the preamplifier is balanced (the top plates hold vcm from phi1e rise until phi1e falls), with the channel charge at the start of the decision no smaller than at the end of the reset, so the decision edge only pulls the gates down.

## Second attempt: reset in track, output clamp, latch without stacks

The flash_stress bench now drives the slice's cmp2 from its own 4 ns pulse at CLK rise, which is the timing that the clock generator is being changed to, so the latch resets in track while the top switches hold the preamplifier inputs at vcm. The deck runs at reltol=1e-4. With the cells unchanged, the bench reads:

| Corner | headroom_mv | peak_v | held_v | CPU (s) |
|---|---|---|---|---|
| tt | -636.5 | 2.437 | 2.208 | 17.2 |
| ss_hot | -628.2 | 2.248 | 2.123 | 17.3 |
| ss_cold | -595.7 | 2.216 | 2.113 | 16.6 |
| ff_cold | -837.8 | 2.818 | 2.487 | 19.2 |

Runs: `signoff sim signoff/joivane.toml flash_stress --corner CORNER`, CPU as user time of the command. The ss corners read worse than with the old timing because the reset now starts from the balanced common mode rather than from an output pulled low in amplify. The lift from the common mode is about 1.25 V at ff_cold.

We then tried the following in scratch copies of the ff_cold run (build/dev/s1 to s4r, hand-edited netlists run by ngspice and read by joivane.stress with the same arguments as the bench):

| Run | Change against the committed cells | headroom_mv | peak_v | held_v |
|---|---|---|---|---|
| s1 | clamp on each preamplifier output: PMOS 8/0.15 um to an NMOS enable on phi1, gate from a 0.42/0.15 um PMOS diode fed 1 uA from ibias | -64.6 | 2.236 | 2.163 |
| s2 | s1, clamp body tied to its source, 136 fF NMOS decoupling on the clamp bias, tail pull-ups on clk, output NOR stacks in reverse order | -45.8 | 2.313 | 2.162 |
| s3 | s2, output latch replaced by a weak keeper pair with set and reset devices (no series devices), first-stage reset released one inverter after the tails | -50.4 | 2.343 | 1.982 |
| s4 | s3 without tail pull-ups and delayed reset, clamp 16/0.15 um | -18.7 | 2.252 | 1.983 |
| s4r | s4 with load resistors four times longer and a quarter of the preamplifier tail | -0.2 | 2.259 | 1.982 |

What each step showed:

- The clamp works. A 0.42/0.15 um replica diode at 1 uA puts the clamp's 1 uA onset 0.19 to 0.33 V below the supply, and the clamp draws 8 to 170 nA at the balanced output across the four corners (DC sweep of the clamp alone). In s4 the reset peak at ff_cold is 1.85 V, and with the fourfold load 1.64 V. The clamp's gate couples the reset edge onto its bias, which rose by 0.23 V in s1, so the bias needs its decoupling.
- The clamp's drain node floats when the phi1 enable opens, and the enable's charge takes it 20 to 110 mV below ground. With the clamp's body on the supply that holds more than 1.98 V across it. Tying the body to the clamp's source removes this and matches the replica's body bias.
- The remaining headroom loss in s4 is not the reset. The cmp2 rising edge lifts a preamplifier output already at the supply in amplify by 19 mV (1.9987 V at 66.2 ns), where the clamp is gated off.
- Reversing the NOR stacks moves the fault: the stack node is trapped at the supply after the latch flips and is pumped past it. The keeper latch has no series devices, and held_v fell from 2.16 to 1.98 V.
- fn and fp still peak at 2.25 V when cmp2 rises. Tail pull-ups make it worse (2.31 V), because the input channels then form from fn and fp, and releasing the reset one inverter late did not help (2.34 V).
- held_v ends 1.5 to 3 mV above the supply on fn while the reset holds it, when the residue steps at phi2 rise and couples through the input devices' gate-drain capacitance, and on a saturated preamplifier output in amplify, lifted by the latch's tail node drifting up through the reset.

None of these cell changes was kept, because none closes the three rows and the comparator_speed, flash_load and comparator rows were not run on them. The next step is the fn and fp kick at cmp2 rise and the decision-edge lift of a saturated output.

## Third attempt: s4 in the cells, reset device and fn/fp capacitance

The s4 design is now in the schematics. flash_input has the output clamps (PMOS 16/0.15 um, body on the source, enabled by an NMOS on phi1), their 0.42/0.15 um replica diode fed 1 uA from ibias, and 136 fF of gate capacitance on that bias. The comparator's NOR latch is replaced by the set and reset devices with a weak keeper pair. Run as a schematic at ff_cold, it reproduces s4: headroom_mv -19.3, peak_v 2.250, held_v 1.9832.

The waveforms of s4 show that fn and fp are not lifted by MIP and MIN. fn reaches 2.22 V at ff_cold while latp is still at 0.05 V. When the tails switch on, the input pairs form their channels, and the drain share of that charge leaves fn and fp, which only the reset devices hold. The side on the higher preamplifier output forms its channel first, while its 0.42 um reset device is still on. The side on the lower output forms it about 0.1 ns later, after the reset is off, and that side is the one that reached 2.23 V. We tried in scratch copies of the ff_cold run (build/dev/v):

| Run | Change against s4 | peak_v |
|---|---|---|
| a | reset devices 1.26 um | 2.236 |
| b | 5 fF on fn and fp | 2.153 |
| c | reset devices driven one inverter after clkb | 2.268 |
| d | a with 3 fF on fn and fp | 2.162 |
| e | a with a 1.2 x 1.2 um MIM capacitor on fn and fp | 2.165 |
| f | e with 0.84 um reset devices | 2.172 |

The inverter in c releases the reset only about 30 ps later, which does not cover the late side. Run e is what the comparator now holds. The wider reset also removes the 1.5 mV that fn held above the supply when the residue steps.

| Corner | headroom_mv | peak_v | held_v | CPU (s) |
|---|---|---|---|---|
| tt | -18.4 | 1.991 | 1.872 | 24.7 |
| ss_hot | -315.0 | 1.935 | 1.703 | 23.3 |
| ss_cold | -181.9 | 1.855 | 1.689 | 22.2 |
| ff_cold | -19.7 | 2.162 | 1.9828 | 18.6 |

Runs: `signoff sim signoff/joivane.toml flash_stress --corner CORNER` on the committed cells, CPU as user time of the command. peak_v now meets 2.18 V at every corner, and held_v meets 1.98 V except at ff_cold.

The same cells give these figures on the other rows that use them, from `signoff sim signoff/joivane.toml BENCH --corner CORNER`:

| Row | tt | ss_hot | ss_cold | ff_cold | Before |
|---|---|---|---|---|---|
| comparator decision time (ns) | 0.728 | 1.035 | 0.957 | 0.584 | 0.742, 1.205, 1.121, 0.565 |
| flash load in amplify (fF) | 580.6 | 605.5 | 593.6 | 556.7 | unchanged |
| flash load step (fF) | 0.007 | 0.010 | 0.006 | 0.006 | |
| comparator offset sigma (mV) | 4.87 | | | | 4.33 |

The output latch alone (s4 as ported) decided in 0.856 ns at ss_hot. The wider reset and the 3 fF take part of that back. The decision is faster than before at tt, ss_hot and ss_cold, but 18 ps slower at ff_cold, where the stage-1 wiring sets the figure (flash slice 0.393 ns, stage-1 0.584 ns). The flash slice sets it only at ss_hot (1.035 ns against 0.961 ns for stage-1). The offset sigma grew by 0.54 mV and is still within the 5 mV target.

## Open after the third attempt

- At ss_hot and ss_cold the reset now falls before phi1 rises, so the phi1 enable has not turned the clamp on and the outputs rise to 1.94 V and 1.80 V. Enabling the clamp on phi2b instead (on from phi2 fall to phi2 rise) gives headroom_mv -16.5 at ss_cold in a scratch copy (build/dev/e2b), where the only excursion left is the decision edge at 66.26 ns. This change is not yet in the cell, because the comparator, comparator_speed and flash_load rows have not been run on it.
- At ff_cold a preamplifier output at the supply in amplify stays 2.8 mV above it for more than 1 ns (held_v 1.9828 across MINN of flash_input at 240.4 ns). Its source has not been found. The resistor model carries no current into the node at DC, and the kit's FET models have no gate current.
- The decision edge still lifts a saturated output by about 19 mV at tt and ff_cold. Once the other two items are closed, headroom_mv can be read over the reset only.

A scratch copy of the tt run with load resistors four times longer (0.35 x 300 um) and a quarter of the preamplifier tail (0.75/0.5 um) read headroom_mv 24.7, peak_v 2.003 and held_v 1.803 (build/dev/r4, 31.6 s CPU).

## Fourth attempt: clamps always on, a firmer output latch, 10 fF on fn/fp

The third attempt's cells were changed in scratch copies of flash_stress (hand-edited netlists read by joivane.stress, at ff_cold first) and then in the schematics:

- The clamps lost their phi1 enables, and their drains go to vss. At ss the reset falls before phi1 rises, so the enabled clamp was still off. Always on, a clamp also catches the decision edge's lift and the slow creep of a saturated output, which the latch's tail node drives up through its input devices in reset (40 nA into a saturated output at ff_cold held it 2.8 mV above the supply). A saturated output in amplify now sits at the clamp's onset and draws its load current, 3 to 4 uA at most per slice while saturated.
- The output latch's keeper went from 0.42/0.5 um to 0.42/0.15 um, and the set drivers' PMOS from 0.84 to 0.42 um. The set driver's rising edge at the reset had kicked the output 46 mV above the supply, and the long keeper held it there for more than 1 ns.
- The MIM on fn and fp went from 1.2 x 1.2 um to 2.2 x 2.2 um (about 10 fF). With the clock generator's own cmp2 edge, slower than the deck's 50 ohm pulse, fn reached 2.21 V at ff_cold with 3 fF.

| Variant at ff_cold (scratch) | headroom_mv | peak_v | held_v |
|---|---|---|---|
| third attempt | -19.0 | 2.165 | 1.9826 |
| clamps always on, through their enables | 12.5 | 2.172 | 1.9814 |
| clamps always on, drains on vss | 51.3 | 2.172 | 1.9814 |
| and the firmer output latch | 51.4 | 2.172 | 1.9806 |
| and 2.52 um reset devices | 25.8 | 2.172 | 1.9803 |
| the firmer latch with 10 fF on fn/fp, clock generator's cmp2 | 106.0 | 2.141 | 1.9807 |

The 2.52 um reset devices left the ss_cold headroom at -18.1 mV and were not kept.

Runs on the committed cells, `signoff sim signoff/joivane.toml BENCH --corner CORNER`:

| Row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| flash_stress headroom_mv | 55.7 | 56.8 | 39.8 | 106.0 |
| flash_stress peak_v (V) | 1.9373 | 1.7392 | 1.7735 | 2.1409 |
| flash_stress held_v (V) | 1.856 | 1.6753 | 1.6644 | **1.9807** |
| flash_load load_amplify_ff, load_track_ff, load_step_ff (fF) | 580.6, 100.8, 0.001 | 605.5, 104.4, 0 | 593.6, 103.7, 0 | 556.7, 97.4, 0 |
| comparator offset sigma, 30 samples (mV) | 5.22 | | | |

flash_stress took 34 to 38 s of CPU per corner. The held figure at ff_cold is fn of the latch, 0.4 to 0.7 mV above the supply for about 1 ns while the preamplifier outputs ramp at the start of amplify and couple through the latch inputs' overlap capacitance into the reset device. A stronger reset device lowers it (1.9803 V at 2.52 um) but never to the rail, and raises the reset lift at ss_cold. It stays in the pending list as flash_device_held.

With 10 fF on fn and fp the comparator decides more slowly in stage-1 wiring (0.882 ns at tt against 0.742 ns), and the flash slice more quickly at ss_hot and ss_cold. The decision time row stays in the pending list with the figures of the CI run in the README.

A scratch copy of the third attempt's tt run with load resistors four times longer (0.35 x 300 um) and a quarter of the preamplifier tail (0.75/0.5 um) read headroom_mv 24.7, peak_v 2.003 and held_v 1.803 (build/dev/r4 of that tree, 31.6 s CPU). The always-on clamps then draw about 1 uA per saturated output.

## Fifth attempt: a slower preamplifier ramp

The quarter-current preamplifier (see the note on it, commit 88c8b82) drives the latch inputs through 260 kOhm, so its outputs ramp about four times more slowly. flash_stress at ff_cold (`signoff sim signoff/joivane.toml flash_stress --corner ff_cold`, 29.7 s CPU) now reads headroom_mv 195.7, peak_v 2.1433 and held_v 1.9805. The other corners meet every row (held_v 1.811, 1.6857 and 1.6737 V at tt, ss_hot and ss_cold).

Two excursions are left at ff_cold, both in the comparator:

| Node | Cells of b227b9b | Cells of 88c8b82 | When |
|---|---|---|---|
| fn held by MRSTP in reset | 1.9807 V | 1.9805 V | start of amplify (164.88 ns now), as the rising preamplifier output couples in |
| latn below ground, held by the latch (MRSTOP and MIVP2 d-g, MLP1 g-b) | 1.9802 V | 1.9804 V | through the decision (67.05 and 259.06 ns now), as fp falls and couples through MIN |

The second figure comes from a scan of the same scratch runs restricted to the output stage and the latch (build/dev/heldby.py on build/dev/st). The falling fp pulls latn below ground through MIN's gate-drain capacitance while MLN2 holds it. With 260 kOhm the preamplifier outputs recover more slowly from the sag at cmp2 rise, fp falls more slowly, and the undershoot lasts longer at a smaller depth.

For the first, we drove the comparator alone at ff_cold in reset (cmp2 low) with prep rising by 0.12 V and pren falling by 0.07 V in linear ramps (build/dev/kick):

| Ramp of prep | fn above the supply, peak (mV) | fn above the supply, held for 1 ns (mV) |
|---|---|---|
| 60 mV/ns | 0.296 | 0.263 |
| 20 mV/ns | 0.099 | 0.095 |
| 10 mV/ns | 0.049 | 0.048 |
| 5 mV/ns | 0.038 | 0.024 |

fn rises by about 5 uV per mV/ns, which is the gate-drain capacitance of MINP and MREFN (about 1.6 fF together) against the reset device. For held_v to read 1.9800 V, a rising preamplifier output must stay under about 10 mV/ns for the whole of its rise. A saturated output rises at its branch current over its node capacitance, about 60 mV/ns at ff_cold with the quarter current. The output time constant would have to be about 35 ns at ff_cold, longer than amplify at the slow corners, so the preamplifier cannot close this row by its ramp. A lower resistance on fn in reset, or less overlap between the latch inputs and fn, is needed in the comparator, and the latch undershoot needs its own fix there as well.
