# Stage-1 comparator offset

The comparator cell met the specification's offset row only as the flash uses it, behind a preamplifier that divides its offset. As stage 1 wires it, with the input pair on the held input and the reference pair on two ladder taps, it read about 10 mV sigma against 8 mV. Its input pairs are now 7.2/0.5 um, its split tails 1.5/0.5 um, and four kick dummies of 1.8/0.5 um on its inputs give back the channel charge that the larger input devices draw from the preamplifier outputs in the flash.

## Cause

The four input devices were 2.4/0.5 um, 1.2 um2 each, cut from 2.28 um2 for the device voltage rows (the note Comparator, fourth attempt: fn and fp without a capacitor). The two pairs add their mismatch, and the second stage's 2/0.15 um drivers add theirs behind a first stage of modest gain.

## Bench

`comparator_stage1` holds six comparators as stage 1 wires them, on the shipped ladder and clock generator, with the DAC driver on their outputs. It searches t0, t2 and t4 on inputs of their own, through 100 ohm per side, and judges the decision that follows a whole track phase. Each searched comparator shares its two taps with one of t5, t3 and t1, whose kick on those taps depends on how it decides, so these hold the input that a shared input would give them in stage 1. The offset is the trip point against the tap difference at the operating point, referred to the differential input, and offset_mv is t0's.

A first version searched all six at once. With larger input devices two comparators on the same two taps then lock together near their trip points, each one's kick moving the other's threshold, which the converter never does, because a shared input is far from one of the two thresholds. The model bench runs the same deck, once without mismatch for the systematic offsets (t5, t3 and t1 mirror t0, t2 and t4) and with seeds 1 to 8 for the sigma.

On the shipped cell the first version read 10.2, 10.1, 10.6 and 10.6 mV at tt, ss_hot, ss_cold and ff_cold (30 samples each, `signoff sim signoff/joivane.toml comparator_stage1 --corner tt,ss_hot,ss_cold,ff_cold`, 3801 s CPU on a shared machine), and the final version read 10.24 mV at tt (30 samples, a scratch worktree of commit f27ca91 with the final deck). The final version was not run on the shipped cell at the other three corners.

## Attempts

Each candidate ran in a scratch worktree with `signoff sim signoff/joivane.toml BENCH --corner ...`. Stage-1 sigma is t0's over 30 samples unless a count is given.

| Cell | Stage-1 sigma, t0 (mV) | Why it was not kept |
|---|---|---|
| 4.8/0.5 um inputs, 2.4/0.5 um dummies with source and drain on clk, flash input stage at a gain of 2.7 | 5.89, 6.22, 6.43, 5.55 at the four corners | 6.3 to 6.8 mV pooled over 108 to 144 draws of a scratch deck, little margin against a 30-sample estimate |
| 7.2/0.5 um inputs, 3.6/0.5 um dummies on clk, 1.5/0.5 um tails, flash input stage at a gain of 2 | 4.90, 5.70, 5.30, 4.82 | the dummies load cmp2 by about 1 pF over 31 flash comparators; the MDAC record's third cmp2 rise moved past the end of its run, and the model's flash deck read 13.5 mV flash sigma at ff_cold, several slices tripping at the same searched offset, which was not traced |
| 7.2/0.5 um inputs, 1.5/0.5 um tails, no dummies, flash input stage at a gain of 2 | 5.57 at tt, 5.31 at ff_cold | model 40.28 dB at tt and 39.81 dB at ff_cold; flash slice decision 0.892 ns at ss_cold |
| the same cell, flash input stage with a 2.5/0.5 um tail, 16 um and 2 x 30 um loads, about 11 uA a slice, gain 4.7 | 5.57, 5.64, 5.64, 5.31 | flash slice decision 1.06 ns at ss_hot, flash load 639 fF at ss_hot, preamplifier headroom -4.6 mV at ss_cold |
| 4.8/0.5 um inputs, 1.2/0.5 um tails, no dummies, shipped flash input stage | 7.15 at tt (12 samples) | flash slice decision 0.895 ns at ss_hot; with the second stage's drivers at 3/0.3 or 4/0.3 um as well, 1.01 and 1.11 ns |
| 7.2/0.5 um inputs, 1.5/0.5 um tails, 3.6/0.5 um dummies on clkd from a 2/1 um inverter of clkb, shipped flash input stage | 5.65, 5.71, 5.79, 5.34 | flash device peak 2.226 V at ff_cold; model 39.89 dB at ss_hot |
| kept: the same with 1.8/0.5 um dummies and a 0.42/0.42 um clkd inverter | 5.34, 5.76, 5.66, 5.30 (run CI-6132b0a) | |

What the runs showed:

- In the flash, the comparator's two pairs hang on the preamplifier outputs, whose loads are tens of kOhm. As the tails turn on, the input devices draw channel charge from their gates. With 4.8/0.5 um inputs and no dummies the outputs fell 0.26 V within 0.3 ns at ss_hot (0.21 V on the shipped cell), which lowered the latch's input common mode and made the flash slice the slower of the two uses. The stage-1 comparators, on low-impedance inputs, stayed within the decision time.
- Dummies of an input device's half or quarter, their channel formed while clkd is low, give that charge back as clkd rises. On clk itself they load the clock generator's cmp2; on clkd, from an inverter inside the cell, the clock lines carry only the inverter's gates.
- From a 2/1 um inverter the charge came back while fp, in a decision on a saturated preamplifier output, still floated at the supply, and the rise of pren pushed fp to 2.23 V at ff_cold through the input devices' gate-drain capacitance. A 2 um reset device (2.23 V), 1.2 um tails (2.24 V) and 2.4 um dummies (2.22 V) did not help. A slower inverter did: 0.84/0.42 um read 2.17 V and 0.42/0.42 um 2.15 V.
- While clkd is low the dummies add their gate capacitance to the preamplifier outputs, so these follow the residue later in amplify and the outer flash trip points move outward (the note Flash preamplifier lag behind the residue). With 3.6 um dummies the model's flash shifts reached 12 mV at the outer slices at ss_hot, and the model read 39.89 dB there with the 2/1 um inverter and 39.76 dB with the 0.42/0.42 um one; 2.4 um read 40.14 dB and 1.8 um 40.42 dB, both with the slow inverter. A preamplifier tail of 1.6 um with loads scaled to keep the gain read 40.22 dB with 3.6 um dummies, but its flash load reached 620.44 fF at ss_hot against 620.
- The flash device held row stays open as before (the note Flash latch reset lifts the preamplifier outputs): it reads 1.9809 to 1.9810 V at ff_cold on the kept cell, against 1.9807 V on the shipped one.

## Kept cell in CI

The clean-clone CI run of 6132b0a (`bash .ci/run`, empty HOME, 3882 s and 276 CPU-minutes on 8 cores) met every row that the shipped cell met, and both comparator offset rows: 6.62 mV in the flash at tt and 5.34, 5.76, 5.66 and 5.30 mV in stage 1 at tt, ss_hot, ss_cold and ff_cold. t2 and t4 read 4.27 to 5.98 mV over the same samples. The decision time is 0.782 ns at ss_cold (0.760 ns before), the flash load 612.8 fF at ss_hot, the preamplifier headroom at least 149 mV (66 mV before), and the flash device peak 2.144 V at ff_cold. The held row stays open at 1.9810 V, and the power at tt rose from 1.299 to 1.434 mW, of which 0.128 mW is the comparators' (run power-6132b0a).

What the kept cell costs:

- The model lost 0.33 to 0.54 dB at every corner (40.56, 40.42, 40.74 and 40.54 dB), because the preamplifier outputs lag the residue more.
- The transistor SNDR reads 42.57, 41.06, 42.13 and 41.25 dB, against 42.57, 42.57, 42.79 and 42.50 dB in run CI-0162beb. The codes differ by one from an ideal quantization of the same held values in 5, 10 and 13 of 64 samples at tt, ss_hot and ff_cold, and the mismatch-free model reads 1.20 and 1.40 dB above the transistors at ss_hot and ff_cold. Every conversion row is met (38 dB at every corner, 40 dB at tt). Gear runs of the same commit at ss_hot and ff_cold (a clone with METHOD = "gear" in joivane/conversion.py) read 41.67 and 42.52 dB, so at ff_cold the loss is the trapezoidal rule of the CI decks, which reads one code off more often on this cell; at ss_hot 0.9 dB remains against the gear run of commit 0162beb (42.61 dB), which was not traced.
- In the whole converter at ff_cold, fn and fp of the stage-1 comparators pass the 2.18 V device voltage rule at each rise of cmp1, up to 2.1987 V (run stress-f6996bd, the note Device voltages of the whole converter). No bench of this work scanned the comparator's device voltages as stage 1 wires it.
