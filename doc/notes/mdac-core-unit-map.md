# MDAC core unit map

The MDAC core (cell mdac_core) holds the ota and mdac_array leaves in one Magic cell, drawn by `layout/mdac_core.tcl`. This note gives the placement that the script draws.

## Capacitor array

Every capacitor is a cap_mim_m3_1 of 4.85 um by 4.85 um (50 fF) except the CMFB reference cap. The eight signal units and the two CMFB units sit in the two middle rows of a 4 by 7 grid, ringed by 18 dummies whose plates are both tied to vss. The map, top row first, seen from above:

| Row | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| 4 | D | D | D | D | D | D | D |
| 3 | D | C3N | CCMN | C4N | CCMP | C3P | D |
| 2 | D | C1P | C2P | C4P | C1N | C2N | D |
| 1 | D | D | D | D | D | D | D |

| Unit | Top plate | Bottom plate | Role |
|---|---|---|---|
| C1P, C2P, C3P | sump | bp1p, bp2p, bp3p | DAC units, positive side |
| C4P | sump | bp4p | feedback unit, positive side |
| C1N, C2N, C3N | sumn | bp1n, bp2n, bp3n | DAC units, negative side |
| C4N | sumn | bp4n | feedback unit, negative side |
| CCMP, CCMN | cmfb | outp, outn | CMFB sense caps |
| D | vss | vss | dummies |

Each side's five units (four signal units and one CMFB unit) take one column each of the five inner columns, so both sides have their centroid on the array's vertical centre line, and the two feedback units sit in the middle column, one in each row. In height the two sides' centroids lie a fifth of a row pitch apart.

The summing nodes are the top plates, so the bottom plates carry the switched references and the parasitic capacitance of the plates to the substrate lands on the driven side. Rows 1 and 3 are mirrored left to right, which lets the pins of the row below and the row above share one routing channel without crossing.

The CMFB reference cap CREF (10 um by 10 um, cmref to vss) sits to the right of the ring, outside it, because it only stores the refresh level and does not take part in any ratio.

## Transistors

The transistors stand in six rows under the array, each device with nf = 1 as in the schematics, with its gate contact at the bottom. Every row has a gate channel of metal2 tracks below and a source-drain channel above. Nets that leave a channel run on vertical metal3 spines beside the rows, where the ports are labelled: the outputs (outp, outn, otap, otan) and cmfb on the right, every other net on the left, with the summing nodes nearest the rows and vss next to them. In every channel the summing-node tracks lie between grounded shield tracks (see `mdac-core-drc-and-loop-wiring.md`).

| Row, bottom up | Devices | Pattern |
|---|---|---|
| 1 | ota current sinks, tail and bias (nfet_01v8) | `1SscCTTTTsCTTTTBTTTTScTTTTcCsS2` |
| 2 | ota folding sources (pfet_01v8) | `AaaA` seven times |
| 3 | ota pmos cascodes and bias | `GEOooOOooOOooOFH` |
| 4 | ota nmos cascodes and input pair | `XKkPQQPPQQPPQQPkKKkY` |
| 5 | mdac_array nmos switches and inverters | one bit after another, both sides of a switch side by side |
| 6 | mdac_array pmos switches and inverters | as row 5 |

The letters are those of the table at the top of the script. The input pair (P for M1, Q for M2) and the folding sources (A, a) are common-centroid in one dimension, and the pmos cascodes (O, o) share the pair's pattern. The nmos cascodes (K, k) have three units a side, which one row can't centre exactly, so they are interleaved around the input pair with their centroids about a third of a device pitch apart. The input pair row sits next to the switch rows and the array, so the summing-node spines stay short. Substrate and well taps are placed at the start of each row and then about every 10 um along it.
