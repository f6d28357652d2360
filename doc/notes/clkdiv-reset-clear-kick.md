# Clock divider: reset clear kick on the master latch

Each flip-flop on clk2 fall in clkdiv clears through a NAND in its master latch (the held node m and rn) and a NOR in its slave latch (the held node s and rst). The stack node of each has a clear device, so it is never left floating.

In the first cut the reset sat on the stack device next to the rail, with the clear gated by rn (NAND) and rst (NOR). When rst_n was asserted while m was high, the clear pmos pulled the NAND's stack node from vss to vdd in about 0.1 ns under the upper nmos, whose gate is m. m is held only by the 0.42 um keeper, so the edge coupled through that device's gate capacitance and lifted m past the supply:

| Run | peak_v (V) | Worst pair |
|---|---|---|
| tt, 0.5 ns maximum step (first deck) | 1.9971 | m of the synchroniser's master, drain to bulk of its input gate, at the assertion 10 ns into the third window |
| ff_cold, the deck as committed, first stack order | 2.1693 | m of the first synchroniser flip-flop, at an assertion |
| ff_cold, the deck as committed, reset next to the output | 2.0576 | keeper of the rsta_n flip-flop's master, at an assertion |

The ff_cold runs are `signoff sim signoff/joivane.toml clkdiv --corner ff_cold` on this tree, and for the first stack order the same deck run by hand on a netlist of that variant. 2.1693 V is 11 mV under the 2.18 V limit.

## Fix

The reset now drives the stack device next to the output in both gates: in the NAND rn is on the upper nmos and m on the lower, and in the NOR rst is on the lower pmos and s on the upper. Each clear is gated like the device between its node and the rail (m for the NAND, s for the NOR). An assertion then only turns off the device at the output, the stack node does not move, and the held node sees only the output's own edge through its gate-drain capacitance.
