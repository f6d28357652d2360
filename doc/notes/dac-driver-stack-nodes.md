# DAC driver: floating stack nodes

Each output of the DAC driver is a NOR of phi2_n and one or two restored comparator bits, with phi2_n on the pmos next to vdd. When phi2 falls, phi2_n turns that pmos off. If a pmos lower in the stack is also off, the nodes between them are left at vdd and the rising gate pushes them above it. Nothing brings them back until phi2 rises again.

A copy of the committed deck with `write stress.raw` (build/dev/dd, ff_cold, scanned by joivane.stress from 0 ns) read peak_v = 2.2513 V and held_v = 2.1482 V. The up stack nodes stayed 0.19 V above vdd for the rest of the state (2.1482 V held from drain to source of Mup0p2), and the mid and down stack nodes reached 0.2 to 0.28 V above vdd. The deck already reaches this state, because the bits change while phi2 is low as they do in the converter.

## Fix

Every node between series pmos now has an nmos to vss for each pmos above it, gated like that pmos. Each such node is the NOR of the gates above it and is driven at every instant. The clears are 0.42/0.15 um, 21 in all.

A first try cleared each node only through the pmos directly above it. The extended deck at ff_cold then read peak_v = 2.2344 V and held_v = 2.217 V. With phi2_n high, the lower node of a three-pmos stack was left floating near vss, because a pmos does not pass a level below its threshold, and a falling bit on the pmos below pulled it 0.18 to 0.27 V under vss.

## Bench

The deck now also steps through codes 6, 3 and 0 after the mid-rail state, so every bit falls while phi2 is low and each unit goes from up to mid to down. The level check covers these states too, and the deck writes stress.raw after the run.

## Results

`signoff sim signoff/joivane.toml dac_driver --corner CORNER`, schematic:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 |
| checked | 58 | 58 | 58 | 58 |
| peak_v (V) | 1.981 | 1.7012 | 1.7296 | 2.1434 |
| held_v (V) | 1.8 | 1.62 | 1.6203 | 1.98 |

The worst peak is on the restored bits. t0_buf to t5_buf go up to 0.16 V above vdd for a moment when a bit rises (2.1434 V from drain to gate of Mdown2p2 at ff_cold), which leaves 37 mV to the limit.
