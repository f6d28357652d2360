# Clock divider deck: time step and reset windows

The clkdiv deck releases rst_n eight times, 4 ns later against clk2 in each 292 ns window, and scans every device for the voltage rule. Its first versions read excursions that the circuit does not have.

## Maximum step

With `.tran 0.05n T 0 0.5n` the steps through a clock edge grew to 0.2 ns, while the edges in the cell take about 0.1 ns.

- With trapezoidal integration the divider's nodes rang from step to step (dmf read 1.257, 1.996, 1.659 and 1.892 V on four steps after a clk2 fall), and the tt run read peak_v = 2.0615 V.
- With gear and the same steps the tt run read held_v = 1.8096 V and the ff_cold run 1.9817 V. At ff_cold the worst pair was the slave node s of the rsta_n flip-flop, which rose to 1.9947 V after an assertion and came back over about 1 ns on steps of 0.2 to 0.5 ns.

The ff_cold deck of that version (eight windows of 388 ns, 3104 ns in all) under `signoff sim`, and the same deck cut at 2342 ns and run by hand:

| Setting | Length (ns) | Timepoints | held_v (V) | peak_v (V) |
|---|---|---|---|---|
| gear, 0.5 ns maximum step, reltol 1e-3 | 3104 | 10920 | 1.9817 | 2.0666 |
| gear, 0.5 ns maximum step, reltol 1e-4 | 2342 | 13979 | 1.9801 | 2.0997 |
| gear, 20 ps maximum step, reltol 1e-3 | 2342 | 59438 | 1.9800 | 2.0839 |

The excursion shrinks with the step and is numerical. The reset drivers, which we had enlarged after the 1.8096 V reading at tt, read 1.8000 V at tt and 1.9800 V at ff_cold at their first sizes on the deck of commit adba1f4 (run by hand), so that reading was numerical too. The larger drivers stay, for edges under 0.3 ns.

The deck now runs with gear and a 0.1 ns maximum step. At ff_cold the 0.1 ns run (by hand, three runs side by side) took 25438 timepoints and 59031 iterations against 48563 and 106034 for 0.05 ns under `signoff sim`, read held_v 1.9800 V in both, and moved the timing figures by at most 23 ps (first_edge_delay_ns 0.276 against 0.299). Trapezoidal integration at 0.1 ns read peak_v 2.1466 V, so gear is kept.

## Reset windows

In a version with rst_n low for only 30.25 ns, the assertion in one window fell 2 ns after a clk2 rise and the release on the next one. clka was still low at the release and rose at that rise, so the deck read a clka rise before the first fall, first_edge_errors = 1 and pulses of -64 ns. The circuit was right, because the divider sets clka high at the first clk2 rise with en low, and en stays low for two clk2 falls after a release. rst_n is now low for 38.25 ns in every window, which always holds a clk2 rise before the release.
