# Flash preamplifier output common mode too high for the latch

The first flash_input had 0.69 x 60 um res_high_po loads (about 26 kOhm) on a 12.5 uA pair, so its outputs sat only 0.16 V below the supply, at 1.64 V at tt. The first samples of the 30-sample offset run at tt gave -17.6, 3.8 and 4.3 mV. In the worst sample the preamplifier output still stood at +37 mV when the latch tripped, and the preamplifier itself was balanced, so the latch offset was about 37 mV at its input. At 1.6 V of input common mode the latch pairs conduct hard, the first stage discharges fn and fp before it builds any gain, and the offset of the drivers and the latch PMOS refers to the input almost unchanged. The gain of 3.3 left about 10 mV of it at the residue.

We lengthened the loads to 0.35 x 75 um (about 65 kOhm). The outputs now sit near 1.3 V at tt and 1.07 V at ss_cold, where the latch pairs still decide quickly, and the gain rose to about 7 at both corners. Fifteen samples of the same run then gave 4.9 mV sigma with the other changes of the first day, against 8 mV.

Runs: `signoff sim signoff/joivane.toml comparator --corner tt --samples 30` (stopped after 3 samples), and a copy of sample 1 of that run with the preamplifier nodes printed at the trip point (build/dev/s1, tt).
