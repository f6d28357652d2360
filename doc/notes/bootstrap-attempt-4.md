# Bootstrap: fourth attempt on device stress, inner rail and clipped clocks

The first three attempts tuned a cell in which, during phi2, the top plate sat at vdd while the gate, guard and bottom plate sat at vss, and in which phi1 and phi1b drove gates whose other terminals rested on the opposite rail. At ff_cold, where vdd is 1.98 V, each of those devices was exactly at the 1.98 V limit, so any kick past a rail failed the row. This attempt changes the rest levels instead of the kicks.

## Design

The cell now has an inner rail, vtop, about 1.6 % below vdd. Every device that used to hang from vdd hangs from vtop, and the clocks reach the cell's devices only through two clip devices whose gates sit on vtop:

- Rtop (res_high_po, 0.35/4) from vdd to vtop and Rbleed (0.35/290) from vtop to vss set vtop at vdd - 32 mV at ff_cold and vdd - 27 mV at ss_hot, with 6 uA from vdd at tt. Ctop (MIM, 20 x 20 um) from vtop to vdd holds vtop when the gate boosts. Rtop sits on an nwell at vdd.
- Mcharge charges the top plate to vtop, so Cboost never holds the full supply. Cboost grows from 22 to 25 um to win back part of the boost that vtop costs.
- Mprotect has its gate on vtop.
- Mclipon and Mclipdis (3/0.15, gate on vtop, pwell on the source) pass phi1 and phi1b as on and dis, which swing from vss to vtop - Vt. Mstart (now 3 um) takes on and Mdischarge (now 5 um) takes dis, so that neither hangs between a clock rail and the opposite rail.
- Marm has its pwell on hold instead of vss, so phi1b never faces vss across it.
- Mground is 3 um instead of 6 um. Bot then falls slowly enough at phi1 fall that it does not kick on below vss through Mstart.

The rest levels of the two phases are then:

| Net | phi2 | phi1 |
|---|---|---|
| top | vtop | vin + boost |
| gate, guard | vss | vin + boost, vtop - Vt |
| bot | vss | vin |
| pgate | vtop | vin |
| on, dis | vss, vtop - Vt | vtop - Vt, vss |
| hold | phi1b - Vt | vss |

The largest rest voltage across any device is vdd minus the inner margin (vtop against vss, and phi1 or phi1b against vtop), so the kicks of the earlier attempts (gate a few millivolts below vss, pgate above the top plate) land inside a 30 mV margin. Only the clip devices and Marm touch a clock input, and the cell's load on phi1 and phi1b is their drain capacitance and the gate of Marm.

## Results

Run from the schematic with `signoff sim signoff/joivane.toml bootstrap --corner CORNER`. peak_v is the scan of every terminal pair of the 21 kit devices under xdut by `python3 -m joivane.stress --from 380e-9 --within xdut`. The deck's own stress_max_v now lists the pairs of the new cell and agrees with it.

| Corner | ron_max_ohm before | ron_max_ohm now | stress_max_v before | peak_v now | held_v now |
|---|---|---|---|---|---|
| tt | 96.84 | 97.03 | 1.8293 | 1.7734 | 1.7709 |
| ss_hot | 132.13 | 134.78 | 1.8076 | 1.7940 | 1.5929 |
| ss_cold | 109.12 | 112.28 | 1.8315 | 1.8074 | 1.5927 |
| ff_cold | 68.65 | 68.60 | 1.9886 | 1.9545 | 1.9514 |

At ff_cold the worst pairs are gate to pgate on Mtop, Mkeep and Mfollow at phi1 rise (1.9545 V), dis to vtop on Mclipdis and vtop to vss on Rbleed (1.952 V).

The gate timing and the charge drawn from vin come from a scratch copy of the deck that also wrote its raw file, over the period from 384 to 448 ns with vin at 1.15 V. The gate's on and off times are taken where it crosses vin + 0.5 V, from the 50 % points of phi1's rising and falling edges.

| Corner | gate on (ns), before / now | gate off (ns), before / now | charge from vin per period (fC), before / now |
|---|---|---|---|
| tt | 0.33 / 0.25 | 0.66 / 0.26 | 443 / 256 |
| ss_hot | 0.42 / 0.45 | 1.10 / 0.51 | 448 / 295 |
| ss_cold | 0.43 / 0.59 | 0.74 / 0.73 | 286 / 308 |
| ff_cold | 0.21 / 0.18 | 0.52 / 0.13 | 474 / 241 |

The gate now turns off earlier after phi1 falls at tt, ss_hot and ff_cold, and at the same time at ss_cold. It turns on 0.16 ns later at ss_cold. At every corner except ss_cold, vin is loaded less than before. At ss_cold it is loaded 8 % more. The first period boosts the gate to the same level as before at every corner. The outputs drift less in phi2 than before (0.3 to 1.3 mV over 27 ns, against 0.4 to 3.0 mV), and no static path other than the bleed appears. The cell draws about 11 uA from vdd late in phi2, of which 6 uA is the bleed, so the two bootstraps add about 0.02 mW at tt.

## What did not work

- A foot for the discharge paths (Mground and Mdischarge ending on a node held a little above vss by a diode-connected 2 to 20 um nmos) latched the cell at ss_hot. About 0.85 pC reaches that foot within 4 ns of phi1 falling. The foot rose to 0.69 V, Mground's gate (hold, a threshold below phi1b) lost its drive, bot stayed at 0.84 V through phi2 and the next phi1 did not boost. Attempt 2 latched through the same foot for a different reason. The gate idled at a threshold, so Mfollow stayed on. An ideal foot at 20 to 50 mV closed the row (1.966 to 1.936 V at ff_cold) but cost 2 to 5 ohm at ss_hot, and no passive foot holds such a level against that charge.
- Mstart on on at 1 um lost to Mkeep at ss_hot and ss_cold. Pgate stayed at 1.15 V and the cell did not boost. At 3 um with a 1 um clip it boosted, but the gate rose 1.9 ns after phi1 at ss_cold and drained the boost capacitor while Mkeep and Mstart fought, which cost 8 % of Ron. The 3 um clip brings the rise back to 0.6 ns.
- Mdischarge on dis at 1 um left the gate high for 10 ns into phi2 at ss_cold, because dis stops a threshold below vtop. At 4 um the gate fell 0.88 ns after phi1 at ss_cold, and 5 um matches the earlier 0.74 ns.
- With Ctop at 10 x 10 um, vtop rose by 27 mV as the gate boosted, and the figure read 1.973 V at ff_cold.

## CPU

ngspice alone, one thread, on a scratch copy of the deck with the same corner header, before and after in the same hour: 1.14 / 1.48 s (tt), 0.80 / 1.05 s (ss_hot), 0.77 / 0.88 s (ss_cold), 1.07 / 1.34 s (ff_cold). The whole `signoff sim` of one corner, with the scan, took 3.3 to 4.1 s of user time, against 2.7 to 3.2 s before.
