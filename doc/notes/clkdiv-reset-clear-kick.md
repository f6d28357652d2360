# Clock divider: reset clear kick on the held latch nodes

Each flip-flop on clk2 fall in clkdiv clears through a NAND in its master latch (the held node m and rn) and a NOR in its slave latch (the held node s and rst). The stack node of each gate has a clear device, so it is never left floating. The divider's next state is a NAND of its state qa and en, built the same way.

In the first cut the reset sat on the stack device next to the rail, with the clear gated by the reset. When rst_n was asserted with m high, the NAND's output mb and its stack node, under the nmos whose gate is m, both rose from vss to vdd in about 0.15 ns. m is held at vdd only through a 0.42 um transmission gate (the input gate while clk2 is high, the keeper while it is low), so both edges coupled into it and lifted it past the supply. In the divider, en falling at an assertion lifted qa in the same way, less because an inverter drives qa.

| Run at ff_cold | peak_v (V) | Worst pair |
|---|---|---|
| reset next to the rail | 2.1693 | m of the first synchroniser flip-flop (2.169 V), at an assertion |
| reset next to the output in the flip-flops, en next to the rail in the divider | 2.0576 | qa, gate to bulk of the divider NAND, at an assertion |
| reset and en next to the output (this tree) | 2.0716 | master keeper of the release delay flip-flop, at an assertion |

The runs are `signoff sim signoff/joivane.toml clkdiv --corner ff_cold` on commits adba1f4 and c7c1235, and for the first stack order the same deck run by hand on a netlist of that variant. 2.1693 V is 11 mV under the 2.18 V limit, and the first deck, with a 0.5 ns maximum step, already read 1.9971 V at tt from the same kick.

## Fix

The reset now drives the stack device next to the output in every gate: rn on the upper nmos of the NAND and m on the lower, rst on the lower pmos of the NOR and s on the upper, and en on the upper nmos of the divider NAND. Each clear is gated like the device between its node and the rail. An assertion then only turns off the device at the output, the stack node does not move, and the held node sees only the output's own edge. The divider's dummy load on qb was raised to match the clear gate that qa now drives.

What is left at ff_cold is the Miller bump of the small inverters that switch at an assertion (mf of a master latch about 90 mV past the supply for well under a nanosecond), 108 mV under the limit.
