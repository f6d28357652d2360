# Decision time at ss_cold with the flash input stage

The speed deck now times two things at ss_cold, each for 1 mV beyond its own trip point and in both directions: the flash slice (flash_input and its comparator wired as comparator 1, clocked by cmp2 from the clock generator, residue from 2 kOhm and 0.5 pF), and the bare comparator wired as the stage-1 comparators t0 and t2 (clocked by cmp1, input through 100 ohm). The row takes the slower of the two.

| Case | Flash slice | Stage-1 wiring | Run |
|---|---|---|---|
| comparator without kick cancellers, 65 kOhm preamplifier loads | 1.110 ns | 1.006 ns | `signoff sim signoff/joivane.toml comparator_speed --corner ss_cold` |
| same, loads shortened to 0.35 x 52 um (about 45 kOhm) | 0.921 ns | 1.005 ns | copy of that run with the load length changed in its netlist (build/dev/sp_r52) |

In the flash slice the latch pairs draw their channel charge from the preamplifier outputs when cmp2 rises, and through 65 kOhm the output common mode sags from 1.07 V to about 0.8 V at ss_cold, where the latch pairs are slow. The shorter loads hold the common mode higher and bring the slice under 1 ns, but they lower the preamplifier gain from about 7 to about 5, which raises the latch's share of the offset. They were not kept, because the 30-sample offset run and the tt conversion had been run with the 65 kOhm loads, and because the stage-1 wiring alone still misses 1 ns.

The stage-1 figure is the comparator cell itself, which the earlier attempts covered: 1.007 ns in the second attempt, 0.996 ns with low-Vt input pairs in the third (which lost the offset row), and 1.0015 ns with the kick cancellers. Without the cancellers the cell is back at about 1.006 ns. The flash window (phi2 fall after cmp2 rise) is 2.9 ns at ss_cold, and the stage-1 window (phi2 rise after cmp1 rise) 2.6 ns, so neither decision is cut short in the converter.
