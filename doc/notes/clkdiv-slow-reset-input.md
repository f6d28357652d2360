# Clock divider: slow rst_n edges and the held voltage rule

The clkdiv deck drives rst_n through 50 ohm with 0.5 ns edges, as clk2. We ran the ff_cold deck of commit 1312f00 once by hand with 5 ns edges on rst_n (release times unchanged) to see what a slow reset source does.

Every timing figure stayed within its row (first_edge_delay_ns 0.287, rsta_n and rstb_n 16.08 and 16.09 ns after their clocks rise, shortest pulse 31.975 ns), but held_v read 1.9812 V against 1.98 V. The node is rst, the output of the reset input inverter. While rst_n ramps from 0 V towards the inverter's threshold, about 1.5 ns of the 5 ns edge, the inverter's pmos holds rst at the supply and the ramp couples into it through the gate-drain capacitance of both devices, so rst sits 0.8 to 1.4 mV above 1.98 V for that time.

Sizing does not remove this. The excursion is the coupled current times the resistance of the holding device, and both scale with the device width, so their product is set by the process and by the slope of rst_n. A Schmitt input would hold its output in the same way. The rule is met when the ramp up to the threshold lasts well under 1 ns, as with the 0.5 ns edges of the deck, so rst_n must come from a driver with edges of that kind. The same holds for clk2, which the plan already drives with 0.5 ns edges.
