# Joivane datasheet

Joivane is a 7-bit, 15.625 MS/s two-stage pipelined ADC on SKY130 for an in-probe 3-D ultrasound receiver. One instance digitizes the held output of one micro-beamformer. A 2.5-bit first stage resolves the top bits with one bit of redundancy, and its gain-of-4 MDAC passes the residue to a 5-bit flash. The MDAC resets its amplifier in every track phase, which bounds the memory from one sample to the next inside the converter. Nothing is trimmed or calibrated, so every offset and gain figure below is untrimmed.

- 7 bits at 15.625 MS/s, 1 Vpp differential full scale, one period of latency
- Inter-sample memory 0.017 mV at tt and 0.029 mV at worst (limit 4 mV), on the extracted MDAC core
- Transistor SNDR 41.42 dB at tt and at least 38.98 dB at every corner, 64-sample conversion at 2.686 MHz and -1 dBFS (run CI-ee57672)
- 1.17 mW at tt from every supply, reference and bias pin, the correction logic included
- In the block decks at every corner (run CI-ee57672), every device within 2.18 V at any instant, and within 1.98 V held for 1 ns except a flash latch node 0.3 mV past the supply at ff_cold; the whole-converter scan at ff_cold (run on the circuits of b227b9b) finds sub-millivolt held excursions at nodes that a device holds at a rail
- Bootstrapped bottom-plate sampling, flip-around MDAC on a folded-cascode OTA with switched-capacitor CMFB, one double-tail comparator cell in both flashes, each flash comparator behind its own input stage
- Redundancy correction (code = 16 N1 + N2) in synthesisable SystemVerilog
- Interleaved mode: two instances at 31.25 MS/s on one input, 41.44 dB at tt on the stream (run CI-ee57672)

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

Clock figures: run CI-ee57672, schematic (clockgen deck). "Met" marks a row that passed at every corner of that run whose figure is not restated here.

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
| SNDR, 64-sample conversion, 2.686 MHz, -1 dBFS (dB) | 40 min at tt, 38 min | extracted core | 41.42 | 38.98 | 40.01 | 42.57 | yes |
| Total power from every supply, reference and bias pin (mW) | 4 max at tt, 1.2 max project target | extracted core | 1.173 | | | | yes |
| Held inputs at the centres of codes 0 to 7 and 120 to 127 read wrongly | 0 max | extracted core | 0 | 0 | 0 | 0 | yes |
| Inter-sample memory, mid-scale residue shift (mV) | 4 max | extracted core | 0.0173 | 0.0289 | 0.0263 | 0.0076 | yes |
| Residue error 28 ns into amplify, flash-loaded (mV) | 8 max | extracted core | 2.99 | 5.15 | 3.01 | 2.91 | yes |
| Differential-loop phase margin (deg) | 60 min | extracted core | 84.69 | 83.86 | 82.18 | 85.23 | yes |
| Common-mode-loop phase margin (deg) | 45 min | extracted core | 91.83 | 93.12 | 94.17 | 91.75 | yes |
| Differential phase margin of the core alone, flash input load as 0.45 pF (deg) | 60 min | extracted core | 83.48 | 81.39 | 78.87 | 84.39 | yes |
| Start-up after a 250 ns supply ramp (cycles) | 16 max | extracted core | 0 | 0 | 1 | 0 | yes |
| Residue error with 20 ns setup and 3 ns hold (mV) | 8 max | extracted core | 2.31 | 3.28 | 2.20 | 2.48 | yes |
| Stage-1 decisions past the 3 ns hold | 0 max | extracted core | 0 | 0 | 0 | 0 | yes |
| Ladder taps against their DC values just before phi1e falls, input stages without latches (mV) | 0.5 max | extracted core | 0.137 | 0.319 | 0.356 | 0.150 | yes |
| Flash comparator offset sigma at the residue, 30 samples (mV) | 8 max | schematic | 5.58 | | | | yes |
| Comparator decision time for 1 mV, slower of flash slice and stage-1 wiring (ns) | 0.85 max | schematic | 0.515 | 0.703 | 0.760 | 0.404 | yes |
| Flash load on each residue line in amplify (fF) | 620 max | schematic | 590.5 | 605.8 | 586.8 | 572.1 | yes |
| Largest voltage across two terminals of a bootstrap device (V) | 1.98 max | schematic | 1.773 | 1.794 | 1.807 | 1.9545 | yes |
| Preamplifier outputs below the supply through the flash latch reset (mV) | 0 min | schematic | 133.9 | 125.2 | 82.4 | 187.1 | yes |
| Largest voltage across two terminals of a flash slice device, at any instant (V) | 2.18 max | schematic | 1.966 | 1.781 | 1.770 | 2.141 | yes |
| The same, held for 1 ns (V) | 1.98 max | schematic | 1.800 | 1.664 | 1.668 | 1.9803 | no |
| Clock generator devices, at any instant and held for 1 ns (V) | 2.18 max, 1.98 max | schematic | 1.905, 1.800 | 1.706, 1.622 | 1.714, 1.622 | 2.104, 1.980 | yes |
| DAC driver devices, at any instant and held for 1 ns (V) | 2.18 max, 1.98 max | schematic | 1.981, 1.800 | 1.701, 1.620 | 1.730, 1.620 | 2.143, 1.980 | yes |
| On-chip Vref during the conversion (mV) | | extracted core | 498.2 to 498.6 at every corner | | | | |
| Input noise drawn for the conversion (mV rms) | | estimate | 0.24 to 0.27 over the corners | | | | |

Figures: run CI-ee57672, except the differential phase margin of the core alone, which is that of run CI-e4345a1 on the same circuits. The conversion there integrates with the trapezoidal rule, which reads 0.26 and 0.24 dB less than gear at ss_hot and ss_cold (README, Results). "Extracted core" means that the MDAC core (mdac_array and ota with the wires that join them) is its capacitance-only extraction from the drawn layout, and every other block is its schematic with estimated wire loads. An empty cell is a corner at which the row is not specified. The offset row runs at tt only. The total power is specified at tt only, and the conversion bench of this revision simulates the logic power there alone, so its other corners stay empty. The comparator offset row measures one flash input stage with its comparator on taps 1 and 31, referred to the residue. The memory, settling, start-up and setup rows come from decks that load the MDAC with each flash slice's input stage and 8 fF for its latch's inputs, without the latch. With the whole flash (run CI-bd8fb13, the circuit before the device voltage work) they read memory 0.0140, 0.0147, 0.0162 and 0.0047 mV, settling 2.79, 6.04, 3.52 and 2.86 mV, the setup residue 2.11, 3.32, 2.24 and 2.48 mV, and start-up 0 cycles, at tt, ss_hot, ss_cold and ff_cold.

| Block figure | Limit | Range over the four corners | View |
|---|---|---|---|
| OTA open-loop DC gain (dB) | 60 min | 65.7 to 70.1 | schematic |
| OTA unity-gain bandwidth into 0.55 pF (MHz) | 200 min | 289 to 355 | schematic |
| Bootstrapped switch on-resistance, vin 0.65 to 1.15 V (ohm) | 150 max | 68.6 to 134.8 | schematic |
| DAC decode conditions in error | 0 max | 0 | schematic |
| Change of the flash load when the latches fire (fF) | 20 max | 1.47 to 2.08 | schematic |

Block figures: run CI-ee57672.

## Power by block

| Block | Pins | Power at tt (mW) |
|---|---|---|
| Flash input stages (31 preamplifiers, their switches and output clamps) | vdda, vcm | 0.214 |
| MDAC core (OTA, array switches and CMFB) | vdda, vrefp, vrefn, vcm | 0.526 |
| Flash comparators (31) | vdda | 0.133 |
| Clock generator | vdda | 0.138 |
| Stage-1 comparators (6) | vdda | 0.033 |
| Bootstrapped switches (2) | vdda | 0.044 |
| DAC driver | vdda | 0.014 |
| Ladder | vrefp, vrefn | 0.040 |
| Bias current into the OTA's diode | ibias | 0.008 |
| Analog core, sum of the pins | | 1.149 |

Block figures: run power-e4345a1 (`make block_power`, 485 s of CPU), extracted core. The lines not restated (MDAC core 0.526, clock generator 0.138, bootstraps 0.044, DAC driver 0.014, ibias 0.008 mW) read the same as in run power-b227b9b to the third decimal. It runs the analog core alone for 2 settling periods and 16 periods of a -1 dBFS tone at bin 3 of 16, with a 0 V source in series with every supply and reference pin of every block, and averages over the 16 periods. The sources sit in copies of the SPICE levels that the run writes into its own folder, so the product netlists stay as they are. Nothing was left unassigned. The run took 499 s on one thread, from the first to the last file of its folder.

The device voltage work added 0.28 mW at tt against run power-125804e (1.688 mW). The flash input stages gained 0.17 mW. The run does not split it further, but their output clamps are always on, so a preamplifier that a full-scale residue saturates carries its load current through the clamp in amplify, and each slice's clamp bias draws 1 uA. The comparators gained 0.06 mW with 10 fF and a wider reset device on each first-stage node, the clock generator 0.03 mW with its delay stages on MOS capacitors, and the bootstraps 0.02 mW with the bleed of their inner rail.

The Walden figure, P / (2^ENOB fs), is 780 fJ per conversion step at tt: 1.173 mW at 15.625 MS/s with the 41.42 dB of the 64-sample conversion, an ENOB of 6.59 bits (run CI-ee57672). With the 42.98 dB of run CI-b227b9b the same power would give 651 fJ.

The correction logic draws 0.023 mW at tt on its Yosys netlist of sky130_fd_sc_hd cells, replaying 16 periods of the bits of the tt conversion (run CI-b227b9b). The same conversion gives 1.994 mW in all, that is 1.971 mW for the analog pins, against 1.970 mW in the block run.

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

## Model figures

The Python error-and-noise model (`joivane/model.py`) takes its parameters from the same corner's block runs: OTA gain, the closed-loop time constant and slew rate and the capacitor ratios from a 3-period run of the analog core, capacitor mismatch from 64 units, the flash trip points and their spread from 32 flash slices in four runs with seeds 1 to 4, the stage-1 offsets from 12 comparators, and noise from `.noise`. It converts 4096 samples at bin 655 (2.4986 MHz, -1 dBFS) for 200 mismatch draws, and a slow ramp for the same draws.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Model SNDR reached by 90 % of 200 draws (dB) | 40 min, 42 stretch | 41.57 | 41.69 | 41.76 | 41.52 |
| Median and worst draw (dB) | | 41.91, 41.17 | 41.97, 41.38 | 42.05, 41.49 | 41.88, 41.04 |
| Draws with no missing code, of 200 (%) | 90 min, stretch | 100 | 100 | 100 | 100 |
| Model SNDR against transistor SNDR on the same 64-sample stimulus (dB) | 2 max | 1.20 | | | |

Figures: run CI-e4345a1, model (the agreement also from the transistors with the extracted core). The 42 dB stretch goal is missed by 0.24 to 0.48 dB at every corner. The quarter-current preamplifier's higher gain took the flash sigma at the residue at tt from 6.35 mV (run CI-b227b9b) to 4.05 mV. The model now reads 1.20 dB above the transistors at tt, whose loss is not traced (doc/notes/conversion-sndr-lower-power.md). The model's noise is an estimate from `.noise` and kT/C, and the stage-1 comparators are given the flash slice's noise, which is not simulated for them.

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
| SNDR of 64 codes of the stream, 32 from each instance, 2.44 MHz, -1 dBFS (dB) | 40 min at tt | 41.44 | | | |
| Spur at fs/2, at fs/2 - fin, in the same record (dBc) | | -65.3, -46.3 | | | |
| Power of the analog pins of both instances and clkdiv (mW) | | 2.31 | | | |
| B's mid-scale residue after A's +FS against after A's -FS (mV) | 4 max | 0.0016 | 0.0049 | 0.0031 | 0.0038 |
| B's stage-1 decisions that differ from the ideal one, 20 mV either side of each threshold | 0 max | 0 | | | |

Figures: run CI-ee57672, schematic except the extracted MDAC core, with the clock divider on transistors and the logic as RTL through d_cosim. The input steps 3 ns after each clk2 rise, so each instance's hold includes clkdiv's delay. In a record of 64 codes each spur bin also holds its share of the quantization error and of the codes that differ by one from an ideal converter, so the two spurs do not isolate a difference between the instances, which the model's spur rows judge over 200 pairs. The power figure holds no logic.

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
| Model spur at fs/2, under which 90 % of 200 pairs stay (dBFS, tt) | -55 max | -60.88 |
| Model spur at fs/2 - fin, under which 90 % of 200 pairs stay (dBFS, tt) | -55 max | -63.82 |

Figures: run CI-ee57672 (run sim-logic2x gave the same), RTL (stream and reset), the routed block (flow) and the model at tt. Both spurs lie outside the probe's 1.4 to 3.8 MHz band, but the SNDR of the stream counts them. The model holds no timing skew between the instances.

## Layout

![MDAC core layout](mdac_core_layout.png)

The MDAC core (mdac_array and ota in one cell, mdac_core) is drawn by `layout/mdac_core.tcl` in Magic. The eight 50 fF units and the two CMFB units sit in a common-centroid array ringed by 18 dummies, the OTA input pair is common-centroid, and the cascodes are matched. In run CI-b227b9b the cell had no DRC error in KLayout's deck or Magic's rules, matched 174 devices and 36 ports in LVS, and extracted 1964 fF of wiring on 34254 um2. The plot is made by `make plots` from the GDS that `make layout` writes. The other blocks are not drawn yet.

## Not met in this revision

| Row | Limit | Figure at the worst corner | Corner | View |
|---|---|---|---|---|
| Flash slice device voltage held for 1 ns | 1.98 V max | 1.9803 V | ff_cold | schematic |

Figures: run CI-ee57672, as in run CI-e4345a1. The held figure misses after five recorded attempts (doc/notes/flash-latch-reset.md): a latch node a fraction of a millivolt past the 1.98 V supply of ff_cold for about a nanosecond. The ladder tap recovery and the decision time are met since the four-strip ladder and the comparator without fn/fp capacitors. The spectrum plot and the correction logic's power in the power table are those of run CI-b227b9b. With the four-strip ladder the ladder draws 77.5 uA at tt, which is a gain error of 0.31 % from the 10 ohm sources (0.27 to 0.37 % over the corners, doc/notes/ladder-tap-recovery.md).

The model's SNDR misses its 42 dB stretch goal at every corner (41.52 dB at ff_cold in run CI-ee57672), which gates nothing. Not built in this revision: the four blocks whose locked rows judge them drawn alone. The whole CI run took 365 CPU-minutes with the interleaved mode (run CI-ee57672, on 8 cores, with two single-corner design runs beside it for part of the hour), against the 240 that a 2-core machine can give in CI's two hours.

## Runs

| Run | What was run | Commit | Corners |
|---|---|---|---|
| CI-ee57672 | the whole `bash .ci/run` on a clean clone with an empty HOME, ngspice 45, which runs `signoff run signoff/mdac_core.toml` and `signoff run signoff/joivane.toml` | ee57672 | tt, ss_hot, ss_cold, ff_cold |
| CI-e4345a1 | the whole `bash .ci/run` on a clean clone with an empty HOME, ngspice 45, which runs `signoff run signoff/mdac_core.toml` and `signoff run signoff/joivane.toml` | e4345a1 | tt, ss_hot, ss_cold, ff_cold |
| CI-b227b9b | the whole `bash .ci/run` on a clean clone with an empty HOME, ngspice 45, which runs `signoff run signoff/mdac_core.toml` and `signoff run signoff/joivane.toml` | b227b9b | tt, ss_hot, ss_cold, ff_cold |
| CI-3a6be1d | the whole `bash .ci/run` on a clean clone with an empty HOME, ngspice 45, which runs `signoff run signoff/mdac_core.toml` and `signoff run signoff/joivane.toml` | 3a6be1d | tt, ss_hot, ss_cold, ff_cold |
| CI-bd8fb13 | the same, with the whole flash in the memory, settling, start-up and setup decks | bd8fb13 | tt, ss_hot, ss_cold, ff_cold |
| transfer-125804e | `make residue_transfer`, that is `signoff sim sweeps/typical.toml residue_transfer --corner tt` | 125804e | tt |
| power-e4345a1 | `make block_power`, that is `signoff sim sweeps/typical.toml block_power --corner tt` | e4345a1 | tt |
| power-b227b9b | `make block_power`, that is `signoff sim sweeps/typical.toml block_power --corner tt` | b227b9b | tt |
| power-125804e | `make block_power`, that is `signoff sim sweeps/typical.toml block_power --corner tt` | 125804e | tt |
| sim-logic2x | `signoff sim signoff/joivane.toml BENCH --corner tt` for the logic2x, reset2x, flow2x and model benches, on the interleaving logic's branch | this tree | tt |

The transfer and power runs simulate the circuit of commit 125804e, before the MDAC top-plate switches were widened (commit 08350a4). Every other circuit file is the same in both commits.
