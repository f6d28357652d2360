# Joivane datasheet

Joivane is a 7-bit, 15.625 MS/s two-stage pipelined ADC on SKY130 for an in-probe 3-D ultrasound receiver. One instance digitizes the held output of one micro-beamformer. A 2.5-bit first stage resolves the top bits with one bit of redundancy, and its gain-of-4 MDAC passes the residue to a 5-bit flash. The MDAC resets its amplifier in every track phase, which bounds the memory from one sample to the next inside the converter. Nothing is trimmed or calibrated, so every offset and gain figure below is untrimmed.

- 7 bits at 15.625 MS/s, 1 Vpp differential full scale, one period of latency
- Inter-sample memory 0.010 mV at tt and 0.019 mV at worst (limit 4 mV), on the extracted MDAC core
- Transistor SNDR 42.57 dB at tt and at least 41.06 dB at every corner, 64-sample conversion at 2.686 MHz and -1 dBFS (run CI-6132b0a)
- 1.30 mW at tt from every supply, reference and bias pin, the correction logic included
- In the block decks at every corner (run CI-6132b0a), every device within 2.18 V at any instant, and within 1.98 V held for 1 ns except a flash latch node 1.0 mV past the supply at ff_cold. The whole converter fails the 2.18 V rule at ff_cold: fn and fp of the stage-1 comparators reach 2.1987 V as cmp1 rises (run stress-f6996bd, Device voltages)
- Bootstrapped bottom-plate sampling, flip-around MDAC on a folded-cascode OTA with switched-capacitor CMFB, one double-tail comparator cell in both flashes, each flash comparator behind its own input stage
- Redundancy correction (code = 16 N1 + N2) in synthesisable SystemVerilog
- Interleaved mode: two instances at 31.25 MS/s on one input, 42.48 dB at tt on the stream (run CI-6132b0a)

Every figure names the run that made it, in a line under its table, with the runs listed under Runs at the end. The column or line View says whether a figure comes from the model, the schematic or the extracted layout.

## Block diagram

```
            vrefp vcm vrefn                          ibias
                 |                                     |
 vinp/vinn --+-- bootstrap x2 --(8 bottom plates)-- mdac_array <--> ota
             |                                       ^      |   (SC CMFB in mdac_array)
             +-- 6 x comparator --> dac_driver ------+      +-- residue --> 31 x (flash_input -> comparator)
                    ^  (taps)                                                 ^  (taps)
                    +---------------------------- ladder ---------------------+
 clk --> clockgen --> phases to every block
 stage-1 bits (6) + flash bits (31) --> joivane_logic (SystemVerilog) --> code[6:0]
```

The stage-1 comparators compare the held input with ladder taps at +/-62.5, +/-187.5 and +/-312.5 mV differential, and the MDAC forms the residue 4 Vin - D Vref with D = N1 - 3. Flash comparator i compares the residue with (i - 16) x 31.25 mV through its input stage. Both flashes take their thresholds from one res_high_po ladder of 32 segments between the on-chip vrefp and vrefn, and the DAC switches the same two nets, so the full scale of the converter is the on-chip Vref. Since 16 N1 + N2 spans 0 to 127 exactly, the correction needs no clipping, and an over-range input gives 0 or 127.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | in | held differential input, 1 Vpp differential full scale around vcm, driven through 100 ohm per side with 1 ns edges in every bench |
| vrefp, vrefn | in | references, 1.15 V and 0.65 V, each fed through 10 ohm and decoupled on chip by 10.8 pF of MIM |
| vcm | in | common-mode reference, 0.9 V, fed through 10 ohm and decoupled on chip by 10.8 pF |
| ibias | in | 10 uA bias current into the OTA's NMOS diode (the flash preamplifier tails mirror it) |
| clk | in | 15.625 MHz clock, high is track, the sample is taken at the falling edge |
| rst_n | in | asynchronous reset of the correction logic, active low, code 0 while asserted |
| code[6:0] | out | output code, updated at the falling edge of clk |
| vdda, vssa | supply | analog supply, 1.62 to 1.98 V, decoupled on chip by 11 MIM capacitors of 30 x 30 um |
| vddd, vssd | supply | correction logic supply, at the level of vdda in every bench |

The SPICE top level is the subcircuit joivane in `spice/joivane.spice`, with its analog core joivane_core.

## Timing

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Sample rate | | 15.625 | | MS/s |
| Clock period | | 64 | | ns |
| Clock high (track) | | 32 | | ns |
| Input setup before clk falls | 20 | | | ns |
| Input hold after clk falls | 3 | | | ns |
| Latency, sampling edge to the code's update | | 1 | | period |

The input must be held from 20 ns before the falling edge of clk until 3 ns after it. The top plates open at the falling edge, which freezes the sampled charge, and the stage-1 comparators then decide on the input pins, which the hold time covers at every corner. The setup time covers the recovery of the summing nodes after a full-scale input step. The code of a sample appears at the next falling edge of clk, one period after the sample is taken, and stays until the falling edge after that.

The clock generator makes every phase from clk. The phases follow each other in the order below in every period, and each rule is a row that the clockgen deck checks at every corner.

| Event | Rule | Worst figure over the four corners |
|---|---|---|
| clk rises, cmp2 rises and the flash latches fire on their preamplifier outputs | | |
| phi2 falls, amplify ends, and cmp2 falls with it, the flash latches resetting while their SR latches hold the bits | phi2 at least 1.0 ns after cmp2 rises, cmp2 high for at least 1.0 ns | 1.88 ns, 1.92 ns |
| phi1 rises, the OTA outputs reset and the flash bottom plates return to the taps | at least 0.3 ns after phi2 falls | 0.64 ns |
| clk falls, then phi1e falls and the MDAC and flash top plates open | cmp2 has fallen at least 3 ns before phi1e | 28.28 ns |
| cmp1 rises, the stage-1 comparators decide | at least 0.1 ns after phi1e falls | met |
| phi1 falls, the bottom plates open | at least 0.1 ns after phi1e falls | met |
| phi2 rises, the DAC switches connect | at least 0.3 ns after phi1 falls, and at least 1.5 ns after cmp1 rises at ss_hot and ss_cold | 1.68 ns, 3.20 ns |
| cmp1 falls two gates after phi2 rises, the stage-1 comparators reset while their SR latches hold the bits | cmp1 high for at least 1.0 ns | met |
| the settling and memory rows judge the residue 28 ns after phi2 rises | phi2 at least 28.5 ns wide | 31.78 ns |

Clock figures: run CI-6132b0a, schematic (clockgen deck). "Met" marks a row that passed at every corner of that run whose figure is not restated here.

## Operating conditions

| Corner | Process | vdda (V) | Temperature (C) | res and cap |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | nominal |
| ss_hot | ss | 1.62 | 85 | high |
| ss_cold | ss | 1.62 | 0 | high |
| ff_cold | ff | 1.98 | 0 | low |

The references are 1.15, 0.65 and 0.9 V at every corner, and the bench clock comes through 50 ohm with 0.5 ns edges.

## Electrical characteristics

| Figure | Limit | View | tt | ss_hot | ss_cold | ff_cold | Met |
|---|---|---|---|---|---|---|---|
| SNDR, 64-sample conversion, 2.686 MHz, -1 dBFS (dB) | 40 min at tt, 38 min | extracted core | 42.57 | 41.06 | 42.13 | 41.25 | yes |
| Total power from every supply, reference and bias pin (mW) | 4 max at tt, 1.2 max project target | extracted core | 1.434 | | | | yes, target no |
| Held inputs at the centres of codes 0 to 7 and 120 to 127 read wrongly | 0 max | extracted core | 0 | 0 | 0 | 0 | yes |
| Inter-sample memory, mid-scale residue shift (mV) | 4 max | extracted core | 0.0081 | 0.0055 | 0.0151 | 0.0040 | yes |
| Residue error 28 ns into amplify, flash-loaded (mV) | 8 max | extracted core | 2.48 | 3.97 | 2.44 | 2.51 | yes |
| Differential-loop phase margin (deg) | 60 min | extracted core | 84.68 | 83.85 | 82.17 | 85.22 | yes |
| Common-mode-loop phase margin (deg) | 45 min | extracted core | 92.00 | 93.27 | 94.33 | 91.94 | yes |
| Differential phase margin of the core alone, flash input load as 0.45 pF (deg) | 60 min | extracted core | 83.48 | 81.39 | 78.87 | 84.39 | yes |
| Start-up after a 250 ns supply ramp (cycles) | 16 max | extracted core | 0 | 0 | 1 | 0 | yes |
| Residue error with 20 ns setup and 3 ns hold (mV) | 8 max | extracted core | 1.98 | 2.65 | 1.86 | 2.21 | yes |
| Stage-1 decisions past the 3 ns hold | 0 max | extracted core | 0 | 0 | 0 | 0 | yes |
| Ladder taps against their DC values just before phi1e falls, input stages without latches (mV) | 0.5 max | extracted core | 0.140 | 0.309 | 0.355 | 0.157 | yes |
| Comparator offset sigma in the flash: one flash slice on taps 1 and 31, referred to the residue, 30 samples (mV) | 8 max | schematic | 6.62 | | | | yes |
| Comparator offset sigma in stage 1: input pair on the held input, reference pair on two ladder taps, referred to its input, 30 samples (mV) | 8 max | schematic | 5.34 | 5.76 | 5.66 | 5.30 | yes |
| Comparator decision time for 1 mV, slower of flash slice and stage-1 wiring (ns) | 0.85 max | schematic | 0.543 | 0.754 | 0.782 | 0.418 | yes |
| Flash load on each residue line in amplify (fF) | 620 max | schematic | 596.4 | 612.8 | 595.1 | 576.2 | yes |
| Largest voltage across two terminals of a bootstrap device (V) | 1.98 max | schematic | 1.773 | 1.794 | 1.807 | 1.9545 | yes |
| Preamplifier outputs below the supply through the flash latch reset (mV) | 0 min | schematic | 174.1 | 183.0 | 149.2 | 201.2 | yes |
| Largest voltage across two terminals of a flash slice device, at any instant (V) | 2.18 max | schematic | 1.959 | 1.772 | 1.758 | 2.144 | yes |
| The same, held for 1 ns (V) | 1.98 max | schematic | 1.801 | 1.646 | 1.644 | 1.9810 | no |
| Clock generator devices, at any instant and held for 1 ns (V) | 2.18 max, 1.98 max | schematic | 1.905, 1.800 | 1.706, 1.622 | 1.714, 1.622 | 2.104, 1.980 | yes |
| DAC driver devices, at any instant and held for 1 ns (V) | 2.18 max, 1.98 max | schematic | 1.981, 1.800 | 1.701, 1.620 | 1.730, 1.620 | 2.143, 1.980 | yes |
| On-chip Vref during the conversion (mV) | | extracted core | 498.2 to 498.6 at every corner | | | | |
| Input noise drawn for the conversion (mV rms) | | estimate | 0.24 to 0.27 over the corners | | | | |

Figures: run CI-6132b0a. The conversion there integrates with the trapezoidal rule (Notes on the results). "Extracted core" means that the MDAC core (mdac_array and ota with the wires that join them) is its capacitance-only extraction from the drawn layout, and every other block is its schematic with estimated wire loads. An empty cell is a corner at which the row is not specified. The flash offset row takes its 30 samples at tt, and the stage-1 offset row 30 at each corner. The total power is specified at tt only, and the conversion bench of this revision simulates the logic power there alone, so its other corners stay empty. The comparator offset row binds the one comparator cell in both of its uses. In the flash it is measured on one flash input stage with its comparator on taps 1 and 31, referred to the residue. In stage 1 the comparator_stage1 bench holds six comparators as stage 1 wires them, on the ladder and clock generator with the DAC driver on their outputs, and refers t0's trip point to its differential input against its two taps. The memory, settling, start-up and setup rows come from decks that load the MDAC with each flash slice's input stage and 8 fF for its latch's inputs, without the latch. With the whole flash (run CI-bd8fb13, the circuit before the device voltage work) they read memory 0.0140, 0.0147, 0.0162 and 0.0047 mV, settling 2.79, 6.04, 3.52 and 2.86 mV, the setup residue 2.11, 3.32, 2.24 and 2.48 mV, and start-up 0 cycles, at tt, ss_hot, ss_cold and ff_cold.

| Block figure | Limit | Range over the four corners | View |
|---|---|---|---|
| OTA open-loop DC gain (dB) | 60 min | 65.7 to 70.1 | schematic |
| OTA unity-gain bandwidth into 0.55 pF (MHz) | 200 min | 289 to 355 | schematic |
| Bootstrapped switch on-resistance, vin 0.65 to 1.15 V (ohm) | 150 max | 68.6 to 134.8 | schematic |
| DAC decode conditions in error | 0 max | 0 | schematic |
| Change of the flash load when the latches fire (fF) | 20 max | 0.91 to 1.07 | schematic |

Block figures: run CI-6132b0a.

## Device voltages

No device may see more than 2.18 V across two terminals at any instant, nor more than 1.98 V held for longer than 1 ns, and the bootstrap keeps 1.98 V at any instant. `joivane/stress.py` flattens a deck to the kit's devices and reads both figures for every pair of terminals of every device from the run's raw file. The bootstrap, clock generator, DAC driver and flash slice decks run it at every corner, and `make stress` runs it over the whole converter at ff_cold and ss_cold (`doc/notes/device-voltage-scan.md`). The fixes were:

- the flash input stage's outputs clamped by a PMOS whose onset tracks the supply, so the latch reset no longer lifts them from 1.55 V to 2.84 V at ff_cold as it did in the first scan (commit ae1ff0a), and the comparator's output latch rebuilt without stacked devices (`doc/notes/flash-latch-reset.md`)
- cmp2 a pulse that ends with the flash hold chain, 28 to 30 ns before phi1e, and the clock generator's and DAC driver's delay stages and PMOS stack nodes kept inside the rails (`doc/notes/clockgen-cmp2-pulse.md`, `doc/notes/dac-driver-stack-nodes.md`)
- the MDAC's select inverters at 2/4 um against their wiring coupling (`doc/notes/mdac-select-inverters.md`)
- the bootstrap on an inner rail below vdd with clipped clocks (`doc/notes/bootstrap-attempt-4.md`)

The whole converter fails the 2.18 V rule at ff_cold, at the stage-1 comparators. In `make stress` on commit f6996bd, whose circuits are those of 6132b0a (run stress-f6996bd: schematics, with the MDAC core extracted from its layout), fn and fp of the stage-1 comparators pass 2.18 V at every rise of cmp1 for up to 40 ps, and reach 2.1987 V from drain to bulk of an input device; the note Device voltages of the whole converter gives the timing. The same cell reads 2.144 V in the flash slice deck (run CI-6132b0a, schematic) and 2.125 V in the flash slices of the converter. Held for 1 ns, the converter reads 1.9816 V at ff_cold, at the stage-1 comparators, and nodes of the flash slices, the MDAC core, the DAC driver and the clock generator sit 0.2 to 1.1 mV past the 1.98 V supply. The bootstrap reads 1.9842 V in the converter against its own 1.98 V. At ss_cold every device is within the rule, with 1.8124 V at any instant and 1.6409 V held. These figures and the flash slice's held row (1.9810 V at ff_cold in run CI-6132b0a) stay in the pending list.

Transistor noise is not simulated in transient. The conversion bench adds a seeded draw of input noise sized from a .noise run of the OTA and from the kT/C of the sampling capacitors, and it says so. The spectrum of the tt conversion of the same run is in `doc/spectrum_tt.png`, plotted by `python3 -m joivane.plot spectrum` from its codes.

The first cut missed its SNDR (26.5 dB at tt) and read 14 of the 16 edge codes wrongly, because its flash comparators hung on the residue lines and their gate charge stepped as they fired (`doc/notes/comparator-kick-cancellers.md`). Each flash comparator now sits behind its own input stage (`doc/notes/flash-input-stage.md`), and the comparator has no kick cancellers.

## Power by block

| Block | Pins | Power at tt (mW) |
|---|---|---|
| MDAC core (OTA, array switches and CMFB) | vdda, vrefp, vrefn, vcm | 0.526 |
| Flash input stages (31 preamplifiers, their switches and output clamps) | vdda, vcm | 0.330 |
| Flash comparators (31) | vdda | 0.250 |
| Clock generator | vdda | 0.142 |
| Stage-1 comparators (6) | vdda | 0.051 |
| Bootstrapped switches (2) | vdda | 0.044 |
| DAC driver | vdda | 0.014 |
| Ladder | vrefp, vrefn | 0.040 |
| Bias current into the OTA's diode | ibias | 0.008 |
| Analog core, sum of the pins | | 1.403 |

Block figures: run power-6132b0a (`make block_power`, 268 s of wall time on one thread beside a CI run), extracted core. It runs the analog core alone for 2 settling periods and 16 periods of a -1 dBFS tone at bin 3 of 16, with a 0 V source in series with every supply and reference pin of every block, and averages over the 16 periods. The sources sit in copies of the SPICE levels that the run writes into its own folder, so the product netlists stay as they are. Nothing was left unassigned.

The comparators draw 0.128 mW more than in run power-0162beb (0.140 and 0.033 mW): each now has 7.2/0.5 um input pairs on 1.5 um tails, and a clkd inverter that switches its four kick dummies every period (the note Stage-1 comparator offset). The flash input stages' output clamps are always on, so a preamplifier that a full-scale residue saturates carries its load current through the clamp in amplify, and each slice's clamp bias draws about 0.6 uA. Every other block reads as in run power-0162beb to within 0.004 mW.

The Walden figure, P / (2^ENOB fs), is 835 fJ per conversion step at tt: 1.434 mW at 15.625 MS/s with the 42.57 dB of the 64-sample conversion, an ENOB of 6.78 bits (run CI-6132b0a).

The correction logic draws 0.022 mW at tt on its Yosys netlist of sky130_fd_sc_hd cells, replaying 16 periods of the bits of the tt conversion (run CI-6132b0a). The same conversion gives 1.434 mW in all, that is 1.412 mW for the analog pins, against 1.403 mW in the block run.

## Gain error from the reference

The full scale of the converter is the on-chip Vref, vrefp - vrefn at the pins, because the DAC and both flashes take it from the same nets. The ladder current (77.5 uA at tt, 66.6 to 91.2 uA over the corners, from its operating point in doc/notes/ladder-tap-recovery.md) drops across the 10 ohm source resistance of each reference, so the on-chip Vref sits below the 0.5 V set at the sources. During the conversion it read 498.2 to 498.6 mV at every corner (run CI-e4345a1), which is a gain error of +0.27 to +0.37 % of the whole converter, about 0.2 LSB at full scale. SNDR does not see it, and nothing trims it. A source with a different impedance moves it in proportion.

## Noise

ngspice simulates no device noise in transient, so the conversion bench adds an estimate to the held input. It draws one Gaussian value per sample from a fixed seed and adds it to the input, sized as follows:

- The sampled kT/C of both sides, 2 kT / 200 fF in differential voltage squared, at the corner's temperature (0.19 mV rms at 0 C to 0.22 mV rms at 85 C).
- The OTA in amplify, from a `.noise` run of the OTA in open loop with 0.55 pF per output. Its mean input-referred density from 1 to 100 MHz is integrated over the closed-loop noise bandwidth (pi/2) beta GBW, with beta = 0.2 and GBW from an `.ac` run of the same OTA. It reaches the residue with the noise gain 1/beta and is referred to the input through the stage gain of 4.

This gives 0.24 to 0.27 mV rms over the four corners (run CI-e4345a1), against 2.25 mV rms of quantization noise for 7 bits at this full scale. The comparator noise, the ladder and reference noise and the clock jitter are not in the estimate.

## Residue transfer

![Stage-1 residue transfer at tt](residue_transfer_tt.png)

Figures: run transfer-125804e, extracted core, tt.

The run holds the analog core with the whole flash, with the input through 100 ohm per side, the references through 10 ohm and the logic inputs as loads. It steps the held input over 64 levels from -492.2 to +492.2 mV in steps of 15.625 mV, one level a period after two settling periods at the first level, so every nominal stage-1 threshold lies 7.8 mV from the nearest levels. It reads the residue 28 ns after phi2 rises, Vin where phi1e falls and D from the stage-1 latches, and writes one row per level to transfer.csv in its run folder. `make residue_transfer` runs it and then draws the plot above with `python3 -m joivane.plot transfer`.

| Figure | Value |
|---|---|
| Worst error against 4 Vin - D Vref, with the on-chip Vref (mV) | 2.74, at Vin = -492.2 mV |
| Residue range (mV) | -467.2 to +467.8 |
| Least-squares gain | 3.9867 |
| Least-squares DAC step (mV) | 498.36 |
| Least-squares offset (mV) | 0.023 |
| Largest departure from the least-squares line (mV) | 1.11 |
| On-chip Vref (mV) | 499.61 |
| Levels whose D differs from the nominal thresholds | 2 of 64, at -320.3 and +320.3 mV |
| CPU, one thread (minutes) | 18.1 |

The gain falls 0.33 % short of 4 and the DAC step 0.25 % short of Vref, so the error shrinks within each segment as Vin rises and steps back up at each threshold. The worst error is well within the 8 mV settling limit and agrees with the settling row at tt (2.85 mV in the CI run of commit 81de767 on the same circuit, and 2.79 mV in run CI-bd8fb13 with the wider top-plate switches, both with the whole flash as in this run).

The two outer stage-1 thresholds sit between 320.3 and 335.9 mV in magnitude, 8 to 23 mV beyond their nominal 312.5 mV, and the inner four lie within 7.8 mV of theirs. The run has no mismatch, so this shift is systematic, and it is the same at both ends. The redundancy of the stage absorbs a threshold error of up to 62.5 mV, and the residue of the two levels concerned stays at -279.7 and +279.7 mV, well inside the flash range of +/-500 mV. The model's offset of the outer stage-1 comparators must include this shift.

## Spectrum

![Spectrum of the tt conversion](spectrum_tt.png)

The plot is the spectrum of the tt conversion of run CI-b227b9b (64 samples at bin 11, 2.686 MHz, -1 dBFS, on transistors with the extracted core and the RTL of the correction logic). `python3 -m joivane.plot spectrum` drew it from that run's codes, and its title gives the SNDR.

## Error-and-noise model

The model (`joivane/model.py`) converts held inputs with the equations of the design, in numpy, for many mismatch draws at once:

- Stage 1 compares the input with (j - 2.5) Vref / 4 for j = 0 to 5, each threshold moved by its comparator's systematic offset and a drawn random one, and the DAC units follow the decode table.
- The MDAC holds the sampled charge, so the settled residue is (r_in Vin - r_dac Vref sum d_k + offset) / (1 + 1 / (A0 beta)). r_in and r_dac are the capacitor ratios of the drawn core (4 and 1 by design), and every unit carries its drawn error.
- The residue slews while its step exceeds slew x tau and then settles with tau, until the flash decides t_amplify after phi2 rises.
- The flash compares it with (i - 16) Vref / 16 for i = 1 to 31, each threshold moved by its slice's systematic shift and a drawn random offset, and the code is 16 N1 + N2.
- The sampled kT/C and the OTA's noise in amplify are drawn at the input for every sample, and each flash slice's noise at the residue.

The model bench (`python3 -m joivane.model_bench`, `joivane/blocks.py`) runs each block once at its corner, one ngspice process per block, fits the parameters, and converts a 4096-sample tone at bin 655 and a slow ramp of 64 samples per code for 200 draws with a fixed seed. Noise is an estimate from .noise and kT/C, and the bench says so. The conversion bench runs the same block decks at its corner without mismatch and converts its own 64 held values, their noise draw included, with no noise of its own.

The flash deck drives each of slices 1, 5, 9, 13, 19, 23, 27 and 31 with a residue that sits at vcm in track and rises from zero at the deck's own phi2 rise, by the slew rate and time constant of the corner's MDAC run, so a preamplifier that lags the residue shows in its trip point. The judged decision is the second of the run, after a whole track phase, and each trip point is the residue at the slice's own cmp2 rise. Parameters at tt, from the model run of the results table:

| Parameter | Source run | Value at tt, run CI-6132b0a |
|---|---|---|
| vref | MDAC run (whole analog core, 3 periods), on-chip vrefp - vrefn | 498.4 mV |
| a0 | OTA open loop into 0.55 pF, .ac | 2688 (68.6 dB) |
| beta, r_in, r_dac, offset | MDAC run, fit of the residue against the summing node from 4 ns after phi2 rises | 0.153, 3.986, 0.996, 0.51 mV |
| tau | MDAC run, decay of the slope of the largest residue | 4.48 ns |
| slew | MDAC run, largest change of the residue over 1 ns | 80.5 V/us |
| t_amplify | MDAC run, phi2 rise to cmp2 rise | 29.63 ns |
| cap_sigma | 64 units of 4.85 um, mismatch on, .ac | 0.10 % |
| stage1_offsets, stage1_sigma | the comparator_stage1 bench's deck, t0, t2 and t4 searched and t5, t3 and t1 taken as their mirror images: the offsets from a run without mismatch, and the sigma from eight runs with seeds 1 to 8 (24 comparators) about each comparator's own mean | +7.8, +5.2, +1.9, -1.9, -5.2, -7.8 mV; 5.14 mV |
| flash_shifts, flash_sigma | the 8 slices of the flash deck, trip points searched: the shifts from a run without mismatch, interpolated by threshold for the other 23 slices, and the sigma from eight runs with seeds 1 to 8 (64 slices) about each slice's own mean | -4.21 to +4.71 mV, 5.61 mV |
| input_noise | kT/C of the 4 units per side, OTA input density of 11.6 nV/rtHz from .noise over 1 / (4 tau) | 0.25 mV rms |
| flash_noise | one flash slice in amplify, preamplifier .noise and top-plate kT/C | 0.75 mV rms at the residue |
| stage1_noise | not simulated, taken as flash_noise | 0.75 mV rms |

The outer stage-1 comparators trip 7.8 mV inside their thresholds at tt without mismatch, which the 62.5 mV redundancy covers. The deck holds neither the flash inputs on the taps nor the sampling capacitors on the input. `doc/model_dnl_inl.png` shows the model's DNL and INL at tt with the random terms at zero (0.094 and 0.123 LSB in the CI run of b227b9b, no missing code), drawn by `python3 -m joivane.plot dnl_inl` from that run's model folder (`make plots` draws it from the last model run). The planted fault feedback_unit_size (feedback units drawn at 4.35 um in the schematic and the layout script) took the model figure at tt to 31.02 dB in run CI-6132b0a.

The model bench took 724, 682, 705 and 838 s at tt, ss_hot, ss_cold and ff_cold in run CI-6132b0a (first to last file of each run, one thread each, beside the rest of the run), most of it in the nine flash runs and the nine runs of the comparator_stage1 deck. CI runs it at every corner and once more at tt under its planted fault, whose row (sndr_model_typical) holds the specification's 40 dB at tt alone. The agreement adds about 2 CPU-minutes of block runs to the conversion at each corner.

## Model figures

The Python error-and-noise model (`joivane/model.py`) takes its parameters from the same corner's block runs: OTA gain, the closed-loop time constant and slew rate and the capacitor ratios from a 3-period run of the analog core, capacitor mismatch from 64 units, the flash trip shifts from 8 slices on a residue that settles as the MDAC's does and their spread from 64 drawn slices, the stage-1 offsets from nine runs of the comparator_stage1 deck, and noise from `.noise`. It converts 4096 samples at bin 655 (2.4986 MHz, -1 dBFS) for 200 mismatch draws, and a slow ramp for the same draws.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Model SNDR reached by 90 % of 200 draws (dB) | 40 min, 42 stretch | 40.56 | 40.42 | 40.74 | 40.54 |
| Median and worst draw (dB) | | 41.13, 39.98 | 40.96, 39.92 | 41.27, 40.18 | 41.13, 39.91 |
| Draws with no missing code, of 200 (%) | 90 min, stretch | 100 | 100 | 100 | 99.5 |
| Flash sigma at the residue, 64 slices (mV) | | 5.61 | 5.34 | 5.49 | 6.14 |
| Model SNDR against transistor SNDR on the same 64-sample stimulus (dB) | 2 max at tt | 0.00 | 1.20 | 0.54 | 1.40 |

Figures: run CI-6132b0a, model (the agreement also from the transistors with the extracted core). The 42 dB stretch goal is missed by 1.26 to 1.58 dB at every corner. Against run CI-0162beb the model lost 0.33 to 0.54 dB at every corner: the comparator's larger input pairs and kick dummies load the flash preamplifier outputs, which follow the residue later in amplify, and the outer flash trip shifts at tt grew from 2.4 to 4.7 mV (the note Stage-1 comparator offset). Without mismatch the model reads 42.27 to 42.67 dB on the conversion's held values, and the transistors 41.06 to 42.57 dB (Notes on the results). The model's noise is an estimate from `.noise` and kT/C, and the stage-1 comparators are given the flash slice's noise, which is not simulated for them.

![Model DNL and INL at tt](model_dnl_inl.png)

The plot is the model's slow ramp at tt with the parameters of the same run and no mismatch, drawn by `python3 -m joivane.plot dnl_inl` from that run's model folder. `make doc/model_dnl_inl.png` draws it from a `signoff sim` run of the model bench.

## Correction logic

The correction logic (`rtl/joivane_logic.sv`) registers the stage-1 bits at the rise of clk, counts the ones of both flashes and puts 16 N1 + N2 on code[6:0] at the fall of clk. In the conversion runs it runs as RTL through d_cosim (Icarus), and its power is measured on its Yosys netlist of kit cells. rst_n must be released while clk is high, 1 to 24 ns after it rises.

| Figure | Limit | Value |
|---|---|---|
| Code pairs whose output differs from the model, Verilator bench | 0 max | 0 |
| Stage-1 and flash code pairs checked (7 x 32) | 224 min | 224 |
| Output bits unknown in and after reset, Icarus | 0 max | 0 |
| Output bits checked in and after reset | 7 min | 7 |
| Worst setup slack, routed on sky130_fd_sc_hd, slow and fast corners, 5 % derate (ns) | 0 min | 7.760 |
| Worst hold slack, same (ns) | 0 min | 0.206 |
| Routing and antenna violations | 0 max | 0 |
| Clock period timed by the flow (ns) | 64 max | 64 |

Figures: run CI-b227b9b, RTL (logic and reset) and the routed block (flow). The routed block holds 147 cells, against the 112 of the Yosys netlist from which the conversion takes the logic power.

### Design

The correction logic (`rtl/joivane_logic.sv`) counts the ones of the stage-1 and flash thermometers and registers 16 N1 + N2. Both registers reset asynchronously while rst_n is low.

| Register | Bits | Clock | Holds |
|---|---|---|---|
| stage1_held | 6 | CLK rise | the stage-1 bits, which the latches set 0.3 ns after CLK falls |
| code | 7 | CLK fall | 16 N1 + N2 from stage1_held and the flash bits, which the flash sets after CLK rises |

rst_n must be released while CLK is high, 1 to 24 ns after it rises, which is the window that the flow times.

### Verification

- The logic bench (`python3 -m joivane.logic_bench logic`) builds `benches/logic_tb.sv` with the RTL in Verilator, where any lint warning stops the build, and drives the 224 pairs of stage-1 and flash thermometer codes. Sample i carries N1 = i mod 7 and N2 = i mod 32, so both counts step at every sample. The stage-1 bits change 0.5 ns after CLK falls and the flash bits 1 ns after CLK rises, as the latches do, and each code is read one period after its CLK fall. The command compares every code with `correct` from `joivane/model.py` and prints the failures and the pairs checked.
- The reset test (`python3 -m joivane.logic_bench reset`) runs `benches/reset_tb.sv` with the RTL in Icarus. rst_n is low from time zero for three periods while CLK runs and the inputs step, and it is released 16 ns after a CLK rise. The 7 code bits are read twice a period in reset, just after the release and after every CLK edge of the next 8 periods (21 reads), and an X or Z at any read counts its bit as unknown.
- The planted fault `flash_count_off_by_one` (`tests/faults/`) ends the flash ones count at bit 29. With it applied to a clean clone of commit a4a58c8, the logic bench failed 7 pairs (N2 = 31 at every N1). A scratch copy with the stage-1 register on CLK fall failed 223 of the 224 pairs, and it is not kept as a fault.

In the runs of the results table the logic bench took 19 s of CPU (mostly the C++ build of Verilator's model), the reset test 2 s and the logic bench under the fault 16 s.

### Flow

`flow/run.sh` (`make flow`) takes the RTL through the stock OpenROAD flow scripts on sky130hd, up to the routed block with its fill cells (`make route` of the flow), in build/flow or in the bench's run folder. Yosys reads the SystemVerilog with its built-in read_slang (SYNTH_HDL_FRONTEND = slang). The flow repairs timing at CORNERS = slow fast, with the ss_100C_1v60 and ff_n40C_1v95 Liberty files of sky130_fd_sc_hd and a hold margin of 0.1 ns. The slow file lies beyond the converter's 1.62 V and 85 C. The kit has no fast file above 1.95 V, 30 mV below the top of the supply range. `flow/constraint.sdc` sets the converter's 64 ns clock, a derate of 0.95 early and 1.05 late, and input delays after the CLK edge that sets each input.

`flow/report.tcl` then reads the routed block with both Liberty files, checks it with the detailed router's DRC check and the antenna check, extracts its wiring with OpenRCX and reports the worst slack at each corner. The DRC check runs before the extraction, because the checker reads false shorts after it (`doc/notes/flow-drc-check-after-extraction.md`). `joivane/flow_report.py` reads the result and prints the figures.

| Slack with the 5 % derate (ns) | slow | fast | Worst path |
|---|---|---|---|
| setup | 7.760 | 7.860 | recovery of code[2] from the release of rst_n |
| hold | 0.206 | 0.598 | removal of stage1_held[4] (slow), hold of the code[0] output (fast) |

The routed block holds 147 logic cells (the 98 cells of the flow's synthesis with its full and half adders, 45 port buffers and 4 clock buffers), 31 tap cells and 244 fill cells, and it has no routing, antenna, slew or capacitance violation. The flow bench took 262 s of CPU and 182 s of wall time with two OpenROAD threads in that run, on a machine shared with other runs, most of it in pin access and detailed routing. The same flow took 211 s of CPU and 143 s of wall time on commit 7abefbf, with the same figures.

### Logic power

The conversion bench takes the logic power from `build/rtl/joivane_logic_cells.spice`, which `joivane/logic_netlist.py` writes from the project's own Yosys mapping on the typical Liberty (112 cells), and not from the routed block. The flow runs as its own bench, signoff's benches share no results, and the conversion bench would otherwise have to run the whole flow at each corner. The routed block adds 45 port buffers and the clock tree and has a different adder mapping, and its wiring is not in the power deck. The logic takes 0.023 mW of the 1.71 mW at tt against the 4 mW limit, so even twice the logic power would move the total by less than 0.03 mW.

## Interleaved mode

Two instances, A and B, convert one held input at 31.25 MS/s in the SPICE top level joivane2x (`spice/joivane2x.spice`). clkdiv divides clk2 into the complementary clocks clka and clkb, A runs on clka and B on clkb, and the interleaving logic puts their codes into one stream. The instances share the input pins, the references, vcm and the supplies, and each has its own 10 uA bias pin.

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | in | held differential input, a new value every 32 ns, held from 20 ns before to 3 ns after each clk2 rise |
| vrefp, vrefn, vcm | in | as the single converter, decoupled on chip by 21.6 pF each |
| ibiasa, ibiasb | in | 10 uA each, into the OTA diode of instance A and of instance B |
| clk2 | in | 31.25 MHz through 50 ohm with 0.5 ns edges, every rise a sampling edge |
| rst_n | in | asynchronous reset, active low, with 0.5 ns edges |
| code[6:0] | out | the stream, one code every 32 ns |
| vdda, vssa, vddd, vssd | supply | as the single converter |

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| SNDR of 64 codes of the stream, 32 from each instance, 2.44 MHz, -1 dBFS (dB) | 40 min at tt | 42.48 | | | |
| Spur at fs/2, at fs/2 - fin, in the same record (dBc) | | -65.3, -48.8 | | | |
| Power of the analog pins of both instances and clkdiv (mW) | | 2.82 | | | |
| B's mid-scale residue after A's +FS against after A's -FS (mV) | 4 max | 0.0026 | 0.0098 | 0.0116 | 0.0030 |
| B's stage-1 decisions that differ from the ideal one, 20 mV either side of each threshold | 0 max | 0 | | | |

Figures: run CI-6132b0a, schematic except the extracted MDAC core, with the clock divider on transistors and the logic as RTL through d_cosim. The input steps 3 ns after each clk2 rise, so each instance's hold includes clkdiv's delay. In a record of 64 codes each spur bin also holds its share of the quantization error and of the codes that differ by one from an ideal converter, so the two spurs do not isolate a difference between the instances, which the model's spur rows judge over 200 pairs. The power figure holds no logic.

### Benches

The benches of the mode step the source 3 ns after each clk2 rise, through 100 ohm per side with 1 ns edges, so each instance's hold is judged against clk2 and includes clkdiv's delay of 0.29 to 0.56 ns. rst_n is released 1 ns into the run and A's first sampling edge is the third clk2 rise. The first code of each instance is lost to its logic's reset, and the first four samples are not judged. The residue decks hold the flash input stages without their latches.

| Bench | What it runs | Reads |
|---|---|---|
| interleaved | `python3 -m joivane.interleaved tone`, at tt: 4 settling samples and 64 codes of the stream, 32 from each instance, a tone at bin 5 of 64 (2.44 MHz) at -1 dBFS with the seeded input noise of the conversion bench | SNDR of the stream and of each instance alone, spurs at fs/2 and fs/2 - fin, power of the analog pins of the pair |
| crosstalk | `python3 -m joivane.interleaved crosstalk`, at every corner: one train in which A converts +FS and -FS in turn and B mid-scale after each, four pairs after four settling samples | largest difference between B's residues after A's +FS and after A's -FS |
| hold2x | `python3 -m joivane.interleaved hold`, at tt: A converting +FS and -FS in turn, B 20 mV either side of each of the six stage-1 thresholds | B's stage-1 decisions that differ from the ideal one while A's bottom plates return to the input |

In run CI-6132b0a the stream read 42.48 dB at tt, with A's 32 codes alone at 43.11 dB and B's at 44.26 dB, the spur at fs/2 at -65.3 dBc and the one at fs/2 - fin at -48.8 dBc. With 64 codes each spur bin also holds its share of the quantization error and of the codes that differ by one from an ideal converter, so these two figures do not isolate a difference between the instances, which the model's spur rows judge over 200 pairs. The analog pins of the pair and the clock divider drew 2.82 mW, without the logic. A's first sampling edge came 0.64 ns after the clk2 rise. B's residues moved by 0.0026 to 0.0116 mV between A's +FS and -FS over the four corners, and none of B's 12 stage-1 decisions near its thresholds differed from the ideal one. The interleaved bench took 1419 s of CPU in that run as it prints it, and the crosstalk and hold2x benches 150 to 184 s a corner and 333 s from first to last file of their folders.

### Interleaved stream

In the interleaved mode the interleaving logic (`rtl/joivane2x_logic.sv`) puts the codes of instances A and B on one code[6:0] at 31.25 MS/s, in sample order. A samples at the clk2 rises where clka falls and B at those where it rises. The stream is registered at the rise of clk2, and the instance is chosen by clka as registered at the fall of clk2, never by a count from reset.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Sample rate | | 31.25 | | MS/s |
| clk2 period | | 32 | | ns |
| Latency, sampling edge (clk2 rise) to the code on code[6:0] | | 3 | | clk2 periods |

The code of a sample appears on code[6:0] just after the third clk2 rise after the sample is taken, 96 ns later, and stays for one clk2 period. After reset the first valid code in the stream is A's. rst_n of the interleaving logic is clkdiv's rstb_n, and code[6:0] is 0 while it is low.

| Figure | Limit | Value |
|---|---|---|
| Stream codes that differ from the model's interleaving, Verilator bench | 0 max | 0 |
| Stream codes checked (128 from each instance) | 256 min | 256 |
| Stream bits unknown in and after reset, 48 releases, Icarus | 0 max | 0 |
| Stream bits checked in and after reset | 7 min | 7 |
| Releases after which the stream leaves A first, the latency or the model's order | 0 max | 0 |
| Worst setup slack, routed on sky130_fd_sc_hd, slow and fast corners, 5 % derate (ns) | 0 min | 11.844 |
| Worst hold slack, same (ns) | 0 min | 0.278 |
| Routing and antenna violations | 0 max | 0 |
| clk2 period timed by the flow (ns) | 32 max | 32 |
| Model spur at fs/2, under which 90 % of 200 pairs stay (dBFS, tt) | -55 max | -58.47 |
| Model spur at fs/2 - fin, under which 90 % of 200 pairs stay (dBFS, tt) | -55 max | -62.72 |

Figures: run CI-6132b0a (run sim-logic2x gave the same logic and flow figures), RTL (stream and reset), the routed block (flow) and the model at tt. Both spurs lie outside the probe's 1.4 to 3.8 MHz band, but the SNDR of the stream counts them. The model holds no timing skew between the instances.

#### Interleaving logic design

In the interleaved mode two whole instances, A on clka and B on clkb, convert one held input at 31.25 MS/s, and the interleaving logic (`rtl/joivane2x_logic.sv`) puts their codes into one stream on clk2. clkdiv toggles clka and clkb just after every clk2 rise, so each clk2 rise is a sampling edge, of A where clka falls and of B where it rises. Each instance's code changes a few nanoseconds after its own sampling edge. At every clk2 rise one of code_a and code_b is therefore changing while the other has been stable for a clk2 period, and the stream register takes the stable one.

| Register | Bits | Clock | Holds |
|---|---|---|---|
| clka_held | 1 | clk2 fall | clka, halfway between two of its toggles |
| code | 7 | clk2 rise | code_b while clka_held is high (A samples at this rise), code_a while it is low |

The order follows the registered clka and not a count from reset, so the stream starts with A whatever the number of clk2 periods between the releases of the instances and of the logic. rst_n is clkdiv's rstb_n, released on a clk2 fall, and code resets asynchronously while it is low. clka_held has no reset, because it only follows clka, which clkdiv holds high in reset.

The code of a sample reaches code[6:0] at the third clk2 rise after its sampling edge, 96 ns later, plus the clock-to-output delay of the stream register. Two clk2 periods of this latency are the instance's own period, after which its code is on code_a or code_b, and the third is the wait for the clk2 rise at which that code is stable.

| Sample taken at clk2 rise | Instance | On code_a or code_b from | On code[6:0] from |
|---|---|---|---|
| n (clka falls) | A | rise n + 2 | rise n + 3 |
| n + 1 (clka rises) | B | rise n + 3 | rise n + 4 |

#### Verification

- The stream bench (`python3 -m joivane.logic_bench logic2x`) builds `benches/logic2x_tb.sv` with the RTL in Verilator, where any lint warning stops the build. clka toggles 0.5 ns after each clk2 rise, and each instance's code changes 3 ns after its sampling edge. A code that is about to change reads as its complement from 2 ns before that clk2 rise, so a register that takes a code at the edge where it changes reads a wrong one. A and B each give all 128 codes, in steps of 5 and 69, so no two neighbours in the stream are equal. Each of the 256 stream codes is read 3 clk2 periods after its sampling edge and compared with `interleave` from `joivane/model.py`, and the command prints the failures and the codes checked.
- The reset test (`python3 -m joivane.logic_bench reset2x`) runs `benches/reset2x_tb.sv` with the RTL in Icarus. A behavioural divider takes rst_n through two flip-flops on clk2 fall and then toggles clka at every clk2 rise, with clka high in reset. The behavioural instances hold 0 in reset and 85 for a sample whose stage-1 bits their logic missed, and their codes are X from 2 ns before their sampling edge until they change. rst_n is released at 8 points 4 ns apart in the clk2 period, two of them on the edges. A's logic is released either 16 ns before its first sample or 16 ns after clka first rises, rstb_n one clk2 fall later, and the interleaving logic 0, 1 or 2 clk2 periods after rstb_n, which gives 48 releases in one run. An X or Z on code at any of 2400 reads (twice a clk2 period in reset, at each release and after every clk2 edge) counts its bit as unknown. After each release the first valid sample must be A's, its code must reach the stream at exactly the third clk2 rise after its sampling edge, and the next 15 rises at least must follow the model's order. Before that the stream may hold only 0 or 85.
- The planted fault `instances_swapped` (`tests/faults/`) swaps the two inputs of the stream register's select, so each code is taken at the edge where it changes. With it applied by hand (patch -p1) to a copy of this tree, the stream bench failed 254 of its 256 codes and the reset test all 48 releases, with 7 unknown bits. Two scratch copies are not kept as faults: the stream register on clk2 fall failed all 256 codes and all 48 releases, and a phase toggled from the release of rst_n in place of clka_held failed the 32 releases at an even number of clk2 periods after rstb_n (Verilator's lint stopped the stream bench, because clka was then unused).

#### Flow

`bash flow/run.sh joivane2x_logic` (`make flow2x`, the flow2x bench) runs the same flow on the interleaving logic with `flow/joivane2x/config.mk` and `flow/joivane2x/constraint.sdc`, into build/flow2x or the bench's run folder. It keeps the corners, the derate, the clock uncertainty and the hold margin of the single logic's flow and times a 32 ns clk2. clka arrives 0.3 to 3 ns and the codes 0.5 to 8 ns after a clk2 rise, rst_n 0.3 to 4 ns after a clk2 fall, and the stream is taken at the next clk2 rise. The core is placed at 10 % utilisation, because at 40 % it is narrower than the power grid's met4 straps and pdngen stops (PDN-0185). The flow times code_a and code_b into the stream register at every clk2 rise, also at the rises where the select takes the other code, which makes its hold slack pessimistic.

| Slack with the 5 % derate (ns) | slow | fast | Worst path |
|---|---|---|---|
| setup | 11.939 | 11.844 | recovery of code[3] from the release of rst_n |
| hold | 0.354 | 0.278 | code_a[6] into code[6] at the same clk2 rise |

The routed block holds 58 logic cells and 329 tap and fill cells, and it has no routing, antenna, slew or capacitance violation. These figures come from `signoff sim signoff/joivane.toml flow2x --corner tt` on this tree, which took 128 s of CPU and 113 s of wall time. The single logic's flow bench, run the same way after flow/run.sh took the design as an argument, gave its slack as before (7.760 and 0.206 ns at slow, 7.860 and 0.598 ns at fast) and 147 logic cells, in 234 s of CPU.

#### Model spurs

The model bench pairs each of its 200 draws with a second instance of its own mismatch draw from the same parameters (seed 2). The stream's tone is 8192 samples at bin 655 (2.4986 MHz at 31.25 MS/s), whose even samples are the record that A converts alone, and B converts the odd ones. The bench prints the levels at fs/2 (bin 4096, from the instances' offsets) and at fs/2 - fin (bin 3441, from their gains) that 90 % of the pairs stay under, the pair SNDR that 90 % reach, and the SNDR that 90 % of the pairs lose against A alone. Both rows have a bar of -55 dBFS. One instance at 41.6 dB and -1 dBFS has its noise and distortion at -42.6 dBFS, and two spurs at -55 dBFS add 0.47 dB to them, so the pair's SNDR stays within 0.5 dB of one instance's. The model holds no timing skew between the instances, which would add to the spur at fs/2 - fin, and the interleaved bench on transistors is the run that sees it.

| Figure at tt | Bar | Value |
|---|---|---|
| Spur at fs/2, under which 90 % of the pairs stay (dBFS) | -55 max | -58.47 |
| Spur at fs/2 - fin, under which 90 % of the pairs stay (dBFS) | -55 max | -62.72 |
| Pair SNDR reached by 90 % of the pairs (dB) | | 40.64 |
| SNDR that 90 % of the pairs lose at most against A alone (dB) | | 0.50 |

The figures come from the model bench at tt in run CI-6132b0a (40.56 dB for one instance). The pairs add about 2 s of CPU. At the other corners the spurs read -59.45 and -64.26 dBFS at ss_hot, -58.69 and -62.54 at ss_cold, and -57.70 and -61.64 at ff_cold.

### Clock divider

clkdiv (`xschem/clkdiv.sch`) clocks the two instances of the interleaved mode from clk2. rst_n clears two flip-flops on clk2 fall, and their output en enables a divide-by-two on clk2 rise, so a release of rst_n reaches the divider half a clk2 period before the edge that uses it. While en is low the divider's next state is high, so clka is high in reset (A tracks, B amplifies), and the first toggle after the release is clka falling at a clk2 rise, A's sampling edge. The divider has one master latch and two slave latches, one on each polarity of the master, so the nodes behind clka and clkb switch at the same instant and pass through equal drivers. Three more flip-flops on clk2 fall release rsta_n two periods and rstb_n three periods after en rises, each 16 ns after its own clock rises and 16 ns from any clk2 rise. Every flip-flop is a static transmission-gate pair of latches, and every node between series devices has a clear device, so no node floats.

| Port | Direction | Description |
|---|---|---|
| clk2 | in | 31.25 MHz clock, the load of one clock generator input |
| rst_n | in | asynchronous reset, active low, with edges of 0.5 ns like clk2 |
| clka, clkb | out | complementary 15.625 MHz clocks of instances A and B, clka high in reset |
| rsta_n | out | reset of A's correction logic |
| rstb_n | out | reset of B's correction logic and of the interleaving logic, never released before rsta_n |
| vdd, vss | supply | 1.62 to 1.98 V |

An asserted rst_n clears the flip-flops at once and sets clka high at the next clk2 rise. The deck (`benches/clkdiv.sp`) releases rst_n eight times, 4 ns later against clk2 each time, so that one release falls on each clk2 edge, and asserts it again 38.25 ns before each release. It checks for runt pulses only after releases, and its assertions fall 2 to 30 ns after a clk2 rise, so an assertion within a few tens of picoseconds of a clk2 rise, where en falls while the divider samples it, was not simulated. It loads each clock with 4 fF for a clock generator's input inverter and 50 fF of wiring, and each reset with 3.6 fF per reset pin of the logic it clears (13 for rsta_n, 26 for rstb_n) and 50 fF of wiring. `signoff sim signoff/joivane.toml clkdiv --corner CORNER` on commit 1312f00 (schematic) gave the figures below, and runs CI-ee57672, CI-0162beb and CI-6132b0a gave the same rows to the digits shown:

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Releases after which the deck misses an edge that it measures | 0 max | 0 | 0 | 0 | 0 |
| Releases whose first edge is not clka falling at a clk2 rise | 0 max | 0 | 0 | 0 | 0 |
| clk2 rise to clka fall (ns) | 1 max | 0.403 | 0.556 | 0.564 | 0.285 |
| Duty of clka, of clkb (%) | 49.5 to 50.5 | 49.95, 49.96 | 49.93, 49.93 | 49.90, 49.91 | 49.97, 49.98 |
| Skew of clkb rise to clka fall, of clkb fall to clka rise (ns) | 0.1 max | 0.027, 0.031 | 0.045, 0.048 | 0.059, 0.062 | 0.020, 0.023 |
| Shortest high or low pulse of clka or clkb after a release (ns) | 31.5 min | 31.97 | 31.95 | 31.94 | 31.98 |
| Release of rsta_n, of rstb_n after its own clock rises (ns) | 1 to 24 | 16.08, 16.10 | 16.11, 16.13 | 16.14, 16.17 | 16.08, 16.09 |
| Release of rstb_n after rsta_n (ns) | 0 min | 32.02 | 32.02 | 32.02 | 32.01 |
| Release of rstb_n to the nearest clk2 rise (ns) | 3 min | 15.47 | 15.27 | 15.21 | 15.61 |
| Largest voltage across two terminals of a device, at any instant and held for 1 ns (V) | 2.18 max, 1.98 max | 1.898, 1.800 | 1.720, 1.620 | 1.759, 1.620 | 2.072, 1.980 |
| Supply current (uA) | | 7.1 | 6.3 | 6.1 | 8.2 |

The first cut kept the reset on the stack devices next to the rails, and an assertion kicked the held latch nodes to 2.17 V at ff_cold (`doc/notes/clkdiv-reset-clear-kick.md`). A reset source with 5 ns edges met every timing row but held the reset input inverter's output up to 1.4 mV above the supply for about 1.5 ns at ff_cold (held_v 1.9812 V), which no sizing removes (`doc/notes/clkdiv-slow-reset-input.md`), so rst_n needs edges like those of clk2. The deck runs with gear and a 0.1 ns maximum step, because larger steps read excursions past the rails that the circuit does not have (`doc/notes/clkdiv-deck-time-step.md`). It takes 45 to 47 CPU-seconds a corner (`doc/notes/cpu-time.md`). Its figures at the crossed corners are in `doc/notes/crossed-corners.md`.

## Layout

![MDAC core layout](mdac_core_layout.png)

The MDAC core (mdac_array and ota in one cell, mdac_core) is drawn by `layout/mdac_core.tcl` in Magic. The eight 50 fF units and the two CMFB units sit in a common-centroid array ringed by 18 dummies, the OTA input pair is common-centroid, and the cascodes are matched. In run CI-b227b9b the cell had no DRC error in KLayout's deck or Magic's rules, matched 174 devices and 36 ports in LVS, and extracted 1964 fF of wiring on 34254 um2. The plot is made by `make plots` from the GDS that `make layout` writes. The other blocks are not drawn yet.

The MDAC core (mdac_array and ota in one cell, mdac_core) is drawn by `layout/mdac_core.tcl` in Magic, and `make layout` writes build/layout/mdac_core.gds. The eight 50 fF units and the two CMFB units sit in a common-centroid array ringed by 18 dummies (unit map in `doc/notes/mdac-core-unit-map.md`), the OTA input pair is common-centroid, and the cascodes are matched. The cell has separate OTA-output pins (otap, otan) and array-output pins (outp, outn), so the loop probes sit between them, and stage1 joins them. A plot is in `doc/mdac_core_layout.png` (`make plots`).

In the CI run of commit b227b9b, `signoff run signoff/mdac_core.toml` found no DRC error in KLayout's deck or Magic's rules, matched 174 devices and 36 ports against spice/mdac_core.spice, and extracted 1964 fF of wiring on a cell of 34254 um2, ending SIGNOFF PASS. The select inverters of the array are 2/4 um since that run's tree (1960 fF with the 0.5/1 um inverters in the CI run of bd8fb13). Its planted layout fault (a missing via2 on a capacitor pin) was caught by LVS. The extraction puts about 56 fF on each summing node and 43 fF on each OTA output, so the loop crosses over at about 40 MHz at tt against 60 MHz on the schematic, and the residue error at tt is about 3 mV against 0.7 mV on the schematic (`doc/notes/mdac-core-drc-and-loop-wiring.md`, from `signoff sim` runs of each view).

## Notes on the results

Figures: run CI-6132b0a unless a sentence names another.

The model's median and worst of its 200 draws are 41.13 and 39.98 dB at tt, 40.96 and 39.92 at ss_hot, 41.27 and 40.18 at ss_cold, and 41.13 and 39.91 at ff_cold. Its flash shifts and spread come from the flash deck of the model bench (Error-and-noise model). In the tt conversion the transistors gave 42.57 dB and the model, on the same 64 held values with mismatch-free parameters from its own block runs, 42.57 dB. The flow's slack is 7.760 and 0.206 ns (setup and hold) at its slow corner and 7.860 and 0.598 ns at its fast one, with extracted wiring, in a routed block of 147 logic cells.

The conversion runs on the RTL of the correction logic through d_cosim, and its total power at tt, 1.434 mW, includes the logic on kit cells (0.022 mW). `make block_power` on the same commit gives 1.403 mW for the analog pins (run power-6132b0a, Power by block), against 1.412 mW for the analog pins in the conversion.

The transistor SNDR reads 42.57, 41.06, 42.13 and 41.25 dB at tt, ss_hot, ss_cold and ff_cold, against 42.57, 42.57, 42.79 and 42.50 dB in run CI-0162beb, so the comparator of this revision costs up to 1.5 dB at ss_hot and ff_cold, and every conversion row is still met. Against an ideal 7-bit quantization of the same held values and on-chip Vref, the transistor codes differ by one in 5, 10 and 13 of the 64 samples at tt, ss_hot and ff_cold, and by no more than one anywhere. The model without mismatch reads 0.00, 1.20, 0.54 and 1.40 dB above the transistors; its agreement row is specified at tt alone. Gear runs of the same commit at ss_hot and ff_cold (`signoff sim signoff/joivane.toml conversion --corner ss_hot,ff_cold` on a clone with METHOD = "gear", run gear-6132b0a) read 41.67 and 42.52 dB, with the model 0.60 and 0.12 dB above them, so most of the loss at ff_cold and 0.6 dB of it at ss_hot is the trapezoidal rule, and the rest at ss_hot, 0.9 dB against the gear run of commit 0162beb (42.61 dB), was not traced. In this run the conversion and edge decks integrate with the trapezoidal rule and hold one settling period (doc/notes/cpu-time.md, Integration, deck lengths and the fault's corner), and a gear run of commit 0162beb at ss_hot read one of the 65 codes otherwise (sample 42, 95 against 96), so the decks must return to gear (signoff/pending, conversion_integration). The flash comparator row measures one flash input stage with its comparator on taps 1 and 31, referred to the residue, and its mismatch draws follow the device order of the deck.

Block figures of the same run, each at every corner: the OTA has 65.7 to 70.1 dB of open-loop gain and 289 to 355 MHz of unity-gain bandwidth into 0.55 pF, the bootstrapped switch 68.6 to 134.8 ohm, the clock generator gaps of at least 0.64 ns, a phi2 of at least 31.78 ns and a flash window of at least 1.88 ns, and the DAC decode no error. The flash load on each residue line changes by 0.91 to 1.07 fF when the latches fire, read on the top-plate bias sampled in track (doc/notes/flash-load-bias.md).

## Not met in this revision

| Row | Limit | Figure at the worst corner | Corner | View |
|---|---|---|---|---|
| Flash slice device voltage held for 1 ns | 1.98 V max | 1.9810 V | ff_cold | schematic |
| Total power, the project's own target | 1.2 mW max | 1.434 mW | tt | extracted core |

Figures: run CI-6132b0a. The held figure misses after five recorded attempts (doc/notes/flash-latch-reset.md): a latch node a fraction of a millivolt past the 1.98 V supply of ff_cold for about a nanosecond, which the faster flash preamplifier took from 1.9803 to 1.9807 V and the comparator of this revision to 1.9810 V. The flash input stages draw about 0.12 mW more at tt since the lag repair, and no variant within the project's 1.2 mW target kept the preamplifier outputs on the residue (doc/notes/flash-preamp-lag.md); the comparators draw 0.128 mW more since their input pairs grew for the stage-1 offset row (Power by block). The specification's 4 mW holds. The spectrum plot is that of run CI-b227b9b. With the four-strip ladder the ladder draws 77.5 uA at tt, which is a gain error of 0.31 % from the 10 ohm sources (0.27 to 0.37 % over the corners, doc/notes/ladder-tap-recovery.md).

The model's SNDR misses its 42 dB stretch goal at every corner (40.42 dB at ss_hot in run CI-6132b0a), which gates nothing. Not built in this revision: the four blocks whose locked rows judge them drawn alone. The whole CI run took 276 CPU-minutes and 3882 s with the interleaved mode (run CI-6132b0a, on 8 cores, with `make block_power` beside it for its first minutes), against the 240 that a 2-core machine can give in CI's two hours.

## Runs

| Run | What was run | Commit | Corners |
|---|---|---|---|
| CI-6132b0a | the whole `bash .ci/run` on a clean clone with an empty HOME, ngspice 45, which runs `signoff run signoff/mdac_core.toml` and `signoff run signoff/joivane.toml` | 6132b0a | tt, ss_hot, ss_cold, ff_cold |
| CI-0162beb | the whole `bash .ci/run` on a clean clone with an empty HOME, ngspice 45, which runs `signoff run signoff/mdac_core.toml` and `signoff run signoff/joivane.toml` | 0162beb | tt, ss_hot, ss_cold, ff_cold |
| CI-ee57672 | the whole `bash .ci/run` on a clean clone with an empty HOME, ngspice 45, which runs `signoff run signoff/mdac_core.toml` and `signoff run signoff/joivane.toml` | ee57672 | tt, ss_hot, ss_cold, ff_cold |
| CI-e4345a1 | the whole `bash .ci/run` on a clean clone with an empty HOME, ngspice 45, which runs `signoff run signoff/mdac_core.toml` and `signoff run signoff/joivane.toml` | e4345a1 | tt, ss_hot, ss_cold, ff_cold |
| CI-b227b9b | the whole `bash .ci/run` on a clean clone with an empty HOME, ngspice 45, which runs `signoff run signoff/mdac_core.toml` and `signoff run signoff/joivane.toml` | b227b9b | tt, ss_hot, ss_cold, ff_cold |
| CI-3a6be1d | the whole `bash .ci/run` on a clean clone with an empty HOME, ngspice 45, which runs `signoff run signoff/mdac_core.toml` and `signoff run signoff/joivane.toml` | 3a6be1d | tt, ss_hot, ss_cold, ff_cold |
| CI-bd8fb13 | the same, with the whole flash in the memory, settling, start-up and setup decks | bd8fb13 | tt, ss_hot, ss_cold, ff_cold |
| transfer-125804e | `make residue_transfer`, that is `signoff sim sweeps/typical.toml residue_transfer --corner tt` | 125804e | tt |
| gear-6132b0a | `signoff sim signoff/joivane.toml conversion --corner ss_hot,ff_cold` on a clone whose joivane/conversion.py sets METHOD = "gear" | 6132b0a | ss_hot, ff_cold |
| stress-f6996bd | `signoff sim sweeps/stress.toml scan --corner ff_cold` and `--corner ss_cold` with `--out` into a folder of each, the runs of `make stress`; f6996bd changes only comments of the comparator schematic against 6132b0a | f6996bd | ff_cold, ss_cold |
| power-6132b0a | `make block_power`, that is `signoff sim sweeps/typical.toml block_power --corner tt` | 6132b0a | tt |
| power-0162beb | `make block_power`, that is `signoff sim sweeps/typical.toml block_power --corner tt` | 0162beb | tt |
| power-e4345a1 | `make block_power`, that is `signoff sim sweeps/typical.toml block_power --corner tt` | e4345a1 | tt |
| power-b227b9b | `make block_power`, that is `signoff sim sweeps/typical.toml block_power --corner tt` | b227b9b | tt |
| power-125804e | `make block_power`, that is `signoff sim sweeps/typical.toml block_power --corner tt` | 125804e | tt |
| sim-logic2x | `signoff sim signoff/joivane.toml BENCH --corner tt` for the logic2x, reset2x, flow2x and model benches, on the interleaving logic's branch | this tree | tt |

The transfer and power runs simulate the circuit of commit 125804e, before the MDAC top-plate switches were widened (commit 08350a4). Every other circuit file is the same in both commits.

## Other make targets

- `make flow` takes the correction logic through the OpenROAD flow into build/flow, as the flow bench does.
- `make flow2x` takes the interleaving logic through the same flow into build/flow2x, as the flow2x bench does.
- `make crossed` runs the block benches at three crossed corners outside CI (`doc/notes/crossed-corners.md`).
- `make trtol` repeats the trtol comparison of the conversion deck at tt (`doc/notes/cpu-time.md`).
- `make integration` converts the held values of the tone at tt with gear at reltol 1e-4, gear and the trapezoidal rule side by side, and compares their codes (`doc/notes/cpu-time.md`).
- `make stress` scans every device of the converter for the voltage rule at ff_cold and ss_cold outside CI, about 6 CPU-minutes a corner in run stress-f6996bd (`doc/notes/device-voltage-scan.md`).

## Source tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: bootstrap, mdac_array, ota, comparator, flash_input, dac_driver, ladder, clockgen, clkdiv |
| spice/ | stage1, the flash and its slice (an input stage and its latch), the top level joivane with its analog core joivane_core, the interleaved top level joivane2x with its two cores and clock divider (joivane2x_core), and the LVS netlist of mdac_core |
| layout/ | the Magic script of the MDAC core |
| rtl/ | joivane_logic.sv, the redundancy correction and alignment, joivane2x_logic.sv, the interleaving of two instances' codes, and joivane2x_digital.sv, both instances' logic and the stream in the one model that d_cosim runs |
| benches/ | ngspice decks of the sign-off benches, the flash slice without its latch that the residue decks load the MDAC with, and the SystemVerilog testbenches of the logic |
| joivane/ | Python measurements (SNDR, DNL, residue, device voltages), the conversion bench and the whole-converter voltage scan, the interleaved tone, crosstalk and hold benches, the error-and-noise model with its block runs and bench, the plots, the logic netlist writer, the logic benches and the reader of the flow's report |
| flow/ | the script, configuration, constraints and timing report of the OpenROAD flow of the correction logic, and in flow/joivane2x/ the configuration and constraints of the interleaving logic |
| signoff/ | the sign-off configurations, the equal copies of the locked limits (those of the comparator, flash input stage, bootstrap and ladder drawn alone are not used yet), and the pending list |
| sweeps/ | configurations of design runs outside CI: crossed corners, the device voltage scan, and the short tone and trtol comparison at tt |
| tests/ | pytest on the measurements, and the planted faults under tests/faults |
| doc/ | design review, failure notes and plots |
