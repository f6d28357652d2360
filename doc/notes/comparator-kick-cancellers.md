# Flash kickback on the residue

With the comparator of the second attempt, a 9-period conversion at tt still read the centres of codes 0 and 127 as 9 and 118. A run of the settling deck that saved the residue, the taps and the flash outputs every 0.1 ns showed why. When cmp2 rises, the 31 input devices on each residue line turn on together, and their gate capacitance steps from about 4.5 fF to 18 fF each. Against the 0.55 pF on each OTA output this divides the residue, which fell from 0.489 V to 0.30 V within 0.4 ns, before the comparators had decided. The OTA can't restore it within the decision time.

Each comparator input now has a kick canceller, a device as large as the input device with its drain and source on clk. While clk is low its channel is formed, and as clk rises it releases its channel charge while the input device forms its own, so the gate charge drawn at the edge nearly cancels. The input capacitance no longer changes with the clock state.

We tried the canceller at half and at full size in the flash kick deck (31 comparators on the ladder, residue through 2 kOhm and 0.55 pF per side, tt), at the decision of comparator 1 with the residue at -0.467 V:

| Canceller | residue diff | residue CM | tap31 - tap1 | net error seen by comparator 1 |
|---|---|---|---|---|
| none | +110 mV | -107 mV | not measured | about 110 mV |
| 1.2 / 0.95 um | +63.6 mV | -27.2 mV | -23.3 mV | 87 mV |
| 2.4 / 0.95 um | -12.2 mV | +75.6 mV | -10.5 mV | 1.7 mV |

The full-size canceller was kept. It costs input capacitance and a little speed:

| Figure | Second attempt | With cancellers | Run |
|---|---|---|---|
| offset sigma, 30 samples | 8.17 mV | 8.30 mV | `signoff sim signoff/joivane.toml comparator --corner tt` |
| t_decide, 1 mV | 1.007 ns | 1.0015 ns | `signoff sim signoff/joivane.toml comparator_speed --corner ss_cold` |
| cin reset / eval | 4.47 / 18.1 fF | 22.2 / 22.1 fF | `signoff sim signoff/joivane.toml comparator_cap --corner tt` |

The 20 fF input capacitance and the 8 mV offset limit are both missed, and they pull against each other, because a larger input device lowers the offset but adds capacitance twice over. The flash kick runs are in build/dev/lead/kick (kick_flash.sp with the comparator netlist changed by hand).

## Overcompensation in the converter

The whole `signoff run` with the full-size cancellers gave 26.5 dB SNDR at tt, and 14 of the 16 edge-code centres still converted wrongly at every corner. A copy of the settling deck with the residue, its common mode and the flash outputs saved every 0.1 ns (build/dev/lead/flash, tt) showed the residue settled within 1 mV of its ideal value 2 ns before CLK rise, and then, within 1.2 ns of cmp2 rising, a common-mode step of +0.29 V and a differential residue 1.5 to 1.6 times its settled value (0.485 V became 0.739 V, -0.210 V became -0.339 V). So with the residue driven by the OTA in closed loop, the cancellers now return more charge than the input devices take, where the flash deck with a 2 kOhm source had shown a near balance. The input devices end the edge in saturation with their tails near 0.3 V, and hold less channel charge than the cancellers, whose drain and source sit at 0 V in reset.

The canceller size must be set in the converter itself, with the OTA driving the residue, which is the next step. The same run showed a stage-1 comparator deciding wrongly 10 mV below its threshold, which redundancy covers as long as the flash reads the residue correctly.

The same waveform run with the cancellers at 1.6 / 0.95 um (netlist changed by hand in build/dev/lead/flash16, tt) gave a residue 1.16 times its settled value at the decision (0.485 V became 0.562 V) and a common-mode step of +0.17 V, and the flash read the residues of -0.290 V and -0.210 V as 6 and 9 ones, their ideal counts. Between 1.2 um (compression in the 2 kOhm deck) and 1.6 um the null lies near 1.4 um. The cell keeps 2.4 um until a whole conversion has been run with the smaller size, since the offset, speed and input-capacitance rows move with it.

## Removed

The cancellers were taken out of the comparator when each flash comparator got its own input stage (see the flash input stage note). The flash latches now see preamplifier outputs, and the stage-1 comparators decide after phi1e falls, when their kick on the held input no longer matters.
