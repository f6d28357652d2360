# Clock generator: cmp2 timing and device voltages

## cmp2 as a pulse

cmp2 used to be the buffered clock, so it fell with CLK and only a few tens of picoseconds before phi1e. The latch reset then reached the flash inputs at the instant the top plates were sampled.

cmp2_n is now a NAND of clk_buf and clk_late_n, where clk_late is the end of the flash hold chain that also ends phi2. cmp2 rises at CLK rise exactly as before and falls about when phi2 falls, so the flash latches stay clocked through the whole flash window and reset early in track, while the top switches still hold the flash inputs. The comparator keeps its decision in its SR latch and the correction logic reads it at CLK fall, so nothing downstream sees the shorter clock.

The NAND's nmos stack has clk_late_n at vss and clk_buf at the output. A small pmos gated by clk_late_n drives the stack node high whenever the lower nmos is off, so the node never floats.

We checked the hold in our own run (build/dev/hold, one comparator on cmp2 of the new clockgen at +3 mV and one at -3 mV, 1 kOhm sources, 10 fF on each output). From 1.5 ns after cmp2 rises until just before the next CLK rise, the high output stays above 1.617 V at ss_cold and 1.975 V at ff_cold, and the low output stays below 0.7 mV. The same holds through the cmp2 fall, 3.7 ns and 1.9 ns after its rise at those corners.

## Device voltages

A scan of the committed cell with joivane.stress (build/dev/cg, a copy of the clockgen deck at ff_cold with `write stress.raw`, from 128 ns) read peak_v = 2.3437 V and held_v = 2.0802 V. There were two causes:

- The delay chains used long-channel inverters (L of 0.5 to 1 um). When such a stage switches, the channel charge of the device turning off couples into its output, and every node of the lag, wait, hold and stage-1 reset chains went 0.15 to 0.36 V past a rail (hold1 0.34 V above vdd and 0.36 V below vss).
- The nodes between series pmos in the track, amplify and eval gates floated whenever the pmos above them was off. In the eval gate, clk_buf rises while reset_wait is still high, so evalgate_mid and evalgate_low were left at vdd and pushed 0.25 V above it, and they stayed about 0.1 V above vdd until phi2 fell.

Each delay stage is now a 0.42/0.84 um inverter at minimum length with an nmos capacitor to vss and a pmos capacitor to vdd on its output. The coupling into such a stage is small against its load, and the worst overshoot in the chains is now under 70 mV. The capacitor sizes were set to keep the old timing:

| Chain | Sets | Stage | Capacitors on each node |
|---|---|---|---|
| lag | phi1e to phi1 lead, gap from phi2 fall to phi1 rise | 1/2 um | 2.5/2.5 um |
| wait | phi2 rise after cmp1 | 0.42/0.84 um | 1.5/1.5 um |
| hold | phi2 fall and cmp2 fall after cmp2 rise | 0.42/0.84 um | 2/2.5 um |
| stage-1 reset | cmp1 fall after phi2 rise | 0.42/0.84 um | 1.5/1.5 um |

Every node between series pmos also has an nmos clear for each pmos above it, so the node is the NOR of those gates and is always driven. Clearing only the node below each pmos was not enough in a first try, because a pmos does not pass a level below its threshold. An intermediate run with the new chains but no clears read held_v = 1.9804 V at ff_cold. phi1_late sat 0.36 mV below vss for a nanosecond, pulled by the slow subthreshold tail of the floating ampgate_mid through the gate capacitance of the pmos it drives.

The worst peak is now clk_buf, 0.12 V above vdd for a moment when the eval gate's stack nodes are charged at phi2 fall (2.1044 V across Mclkbufp at ff_cold).

## Results

`signoff sim signoff/joivane.toml clockgen --corner CORNER`, schematic:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| cmp2_lead_ns | 29.478 | 28.298 | 28.284 | 30.126 |
| cmp2_width_ns | 2.5672 | 3.7529 | 3.744 | 1.9232 |
| flash_window_ns | 2.5043 | 3.6606 | 3.6348 | 1.8785 |
| gap_21_ns | 0.8122 | 1.0905 | 1.1699 | 0.636 |
| gap_12_ns | 2.2204 | 3.2063 | 3.3814 | 1.6822 |
| phi2_width_ns | 31.916 | 31.949 | 31.778 | 31.917 |
| phi1e_lead_ns | 0.3229 | 0.4543 | 0.4469 | 0.2298 |
| cmp1_lag_ns | 0.3251 | 0.4561 | 0.5025 | 0.2368 |
| decide_ns | 2.2182 | 3.2045 | 3.3258 | 1.6752 |
| cmp1_width_ns | 3.1123 | 4.5049 | 4.6458 | 2.3432 |
| peak_v (V) | 1.9049 | 1.7058 | 1.7137 | 2.1044 |
| held_v (V) | 1.8001 | 1.6221 | 1.622 | 1.98 |
| idd_ua | 99.3 | 89.2 | 87.9 | 110.8 |

Before the change the same deck gave gap_21_ns of 0.8136, 1.1125, 1.2045 and 0.6069 and phi1e_lead_ns of 0.2041, 0.2875, 0.2657 and 0.1433 (tt, ss_hot, ss_cold, ff_cold), so the gap is 1 to 3 % shorter at tt, ss_hot and ss_cold and 5 % longer at ff_cold. The idle current rose from 86.0 to 99.3 uA at tt, because the capacitors are charged every period.

## Open

The flash decision time of the comparator_speed deck got longer with the pulse. At ss_cold, `signoff sim signoff/joivane.toml comparator_speed --corner ss_cold` gave t_flash_ns = 1.1206 with the committed clockgen netlist and 1.2433 with the new one (0.4986 at ff_cold with the new one). Doubling the NAND's nmos, which makes the cmp2 edge faster, left 1.2433 unchanged, so the cause lies in the latch or flash slice state before the decision, not in the clock edge. The comparator_decision_time row was already missed at ss_cold before this change.

## The pulse and the flash offset

After the flash input stage and the comparator were changed for the device voltage rule (the flash latch reset note), the comparator row read 6.43 mV at tt with the pulse and 4.43 mV with the clock generator as it was before this change, and the model bench read 39.91 and 41.89 dB at ff_cold. The pulse was taken out once for that. It is back, because the difference is not the pulse:

- The comparator deck with its cmp2 from its own 50 ohm source, the clock generator's netlist unchanged, gave 6.44, 6.43 and 6.26 mV for pulses of 4, 16 and 29 ns from CLK rise, and with the same netlist and cmp2 falling with CLK 5.22 mV against 5.22 mV for a 4 ns pulse.
- The mismatch draws follow the order of the devices in the deck, and the clock generator comes before the flash slices. Each change of its device count draws another set of samples for the slices. The model's flash run holds 8 slices, and five variants of the clock generator that differ only in one delay chain or in the stack clears gave flash_sigma of 6.6 to 6.9 mV at ff_cold, against 3.0 mV for the old cell and 9.6 mV for the new one.

So the comparator row, at 30 samples, moves by about its own sampling error when the clock generator changes, and the model's 8-slice flash_sigma far more. The model bench note has the consequence for the model row.
