# Flash top plates settling slowly, and a tap-dependent offset

The first flash_input reset each top plate to vcm through a minimum LVT transmission gate (0.42 um NMOS and PMOS). At ss_cold the comparator bench found a systematic offset of 2.3 mV on comparator 1 and a gain error of -0.49 %. The top plates sat 1.5 mV apart 2 ns before phi1e fell, although both switches were closed onto the same vcm. At phi1 rise each bottom plate steps from the residue to its tap, which kicks the top plate by up to 140 mV, and at ss_cold the NMOS at 0.9 V carries body effect and the PMOS its high threshold, so the switch pair was about 80 kOhm and the top plate settled with a time constant of 5.6 ns. About 1 mV was left when phi1e fell, and it differed between tap 1 and tap 31.

With both devices widened to 2 um the settling was fast, but the tt offset grew to -2.9 mV. A run at the trip point showed the top plates equal until phi1e fell and then 1.2 mV apart once phi1 had fallen. The wide PMOS at vcm turns off near the top of the phi1eb edge, late against the NMOS, and it was still conducting when the tap switches opened, so the tap switches' charge (NMOS-dominated at tap 1, PMOS-dominated at tap 31) reached the top plates. Shrinking only the PMOS to 0.42 um brought the error to 0.01 mV, and removing it gave the same result at ss_cold.

The top switch is now a 2 um LVT NMOS alone. Its charge is common mode, about 20 mV on each top plate at tt, and the ladder note explains why a dummy was later added for it. The nominal comparator bench gives 0.6 mV offset and 0.13 % gain error at ss_cold.

Runs: `signoff sim signoff/joivane.toml comparator --corner ss_cold --samples 0` and `--corner tt --samples 0` after each change, and copies of those runs with the top plates, bottom plates and preamplifier outputs written out (build/dev/p2 to p4, w1 and var_*).
