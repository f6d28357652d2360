# Joivane

Joivane is a 7-bit, 15.625 MS/s two-stage pipelined ADC on SKY130 for an in-probe 3-D ultrasound receiver. One instance digitizes each micro-beamformer output where the probe used to drive an analog time-multiplexed cable, whose incomplete settling leaked each sample into the next. A 2.5-bit first stage with a gain-of-4 MDAC passes its residue to a 5-bit flash, and the MDAC resets its amplifier every sample, which bounds the memory from one sample to the next inside the converter.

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

- Bottom-plate sampling through bootstrapped switches, 200 fF per side
- Flip-around MDAC on a folded-cascode OTA with switched-capacitor CMFB, output reset in every track phase
- One double-tail dynamic comparator cell in both flashes, thresholds from one res_high_po ladder
- Each flash comparator behind its own input stage: 40 fF sampling capacitors that take the taps in track and the residue in amplify, and a static resistor-loaded preamplifier, so the residue sees a load that does not step when the latches fire
- Redundancy correction (code = 16 N1 + N2) in synthesisable SystemVerilog
- Untrimmed and uncalibrated

## Results

Every figure below comes from one whole `bash .ci/run` on a clean clone of this tree (commit 81de767, with an empty HOME, ending SIGNOFF OPEN for joivane and SIGNOFF PASS for mdac_core), which runs `signoff run signoff/mdac_core.toml` and `signoff run signoff/joivane.toml` at tt, ss_hot, ss_cold and ff_cold in ngspice 45. The MDAC core (mdac_array and ota with the wires that join them) is its capacitance-only extraction from the drawn layout in every bench that holds stage1: memory, settling, loop, startup, timing, ladder_taps, edge and conversion. The other blocks are their schematics (xschem netlists of the leaf cells, hand-written SPICE above them, estimated wire loads). The column View says which. The model rows are the exception, as the paragraph below the table says. Rows not met are listed in `signoff/pending`.

| Figure | Limit | View | tt | ss_hot | ss_cold | ff_cold | Met |
|---|---|---|---|---|---|---|---|
| Inter-sample memory, mid-scale residue shift (mV) | 4 max | extracted core | 0.0132 | 0.0805 | 0.911 | 0.0049 | yes |
| Residue error 28 ns into amplify, flash-loaded (mV) | 8 max | extracted core | 2.85 | 6.03 | 4.76 | 2.77 | yes |
| Differential-loop phase margin (deg) | 60 min | extracted core | 84.67 | 83.84 | 82.16 | 85.21 | yes |
| Common-mode-loop phase margin (deg) | 45 min | extracted core | 92.11 | 93.37 | 94.44 | 92.06 | yes |
| Differential phase margin of the core alone, flash input load as 0.45 pF (deg) | 60 min | extracted core | 83.45 | 81.35 | 78.83 | 84.36 | yes |
| Start-up after a 1 us supply ramp (cycles) | 16 max | extracted core | 0 | 0 | 0 | 0 | yes |
| Flash comparator offset sigma at the residue, 30 samples (mV) | 8 max | schematic | 4.34 | | | | yes |
| SNDR, 64-sample conversion, 2.686 MHz, -1 dBFS (dB) | 40 min at tt, 38 min | extracted core | 42.98 | 42.94 | 42.94 | 42.94 | yes |
| Total power from every supply, reference and bias pin (mW) | 4 max at tt | extracted core | 1.71 | | | | yes |
| Held inputs at the centres of codes 0 to 7 and 120 to 127 read wrongly | 0 max | extracted core | 0 | 0 | 0 | 0 | yes |
| Residue error with 20 ns setup and 3 ns hold (mV) | 8 max | extracted core | 2.2 | 3.37 | 9.56 | 2.41 | no |
| Stage-1 decisions past the 3 ns hold | 0 max | extracted core | 0 | 0 | 0 | 0 | yes |
| Ladder taps against their DC values just before phi1e falls (mV) | 0.5 max | extracted core | 0.865 | 3.16 | 3.05 | 0.833 | no |
| Flash load on each residue line in amplify (fF) | 620 max | schematic | 580.6 | 605.5 | 593.6 | 556.7 | yes |
| Comparator decision time for 1 mV, slower of flash slice and stage-1 wiring (ns) | 1 max | schematic | 0.742 | 1.21 | 1.12 | 0.565 | no |
| Largest voltage across two terminals of a bootstrap device (V) | 1.98 max | schematic | 1.8293 | 1.8077 | 1.8315 | 1.9886 | no |
| Model SNDR reached by 90 % of 200 draws, 4096 samples at 2.4986 MHz, -1 dBFS (dB) | 40 min, 42 stretch | model | 41.12 | 41.18 | 41.33 | 41.11 | yes, stretch no |
| Model draws with no missing code, of 200 (%) | 90 min, stretch | model | 100 | 100 | 100 | 100 | yes |
| Model SNDR against transistor SNDR on the same 64-sample stimulus (dB) | 2 max at tt | model, extracted core | 0.34 | | | | yes |
| Logic bench, reset test, flow | | | not built yet | | | | |

The model rows come from `signoff sim signoff/joivane.toml model --corner C` at each corner and the agreement from `signoff sim signoff/joivane.toml conversion --corner tt`, each run once on commit 5bb642b, not from the CI run above. The model bench at tt gave the same figures again on commit 7efff98. The model bench holds the drawn core wherever it simulates stage1. The median and worst of the 200 draws are 41.53 and 40.80 dB at tt, 41.59 and 40.87 at ss_hot, 41.72 and 41.04 at ss_cold, and 41.51 and 40.83 at ff_cold. In the same conversion run the transistors gave 42.98 dB and the model 42.64 dB, with 1.711 mW in all.

The conversion runs on the RTL of the correction logic through d_cosim, and its power includes the logic on kit cells (0.023 mW at tt). The on-chip Vref during the conversion is 499.5 to 499.6 mV at every corner, and the input noise drawn for it is 0.24 to 0.27 mV rms. The comparator row measures one flash input stage with its comparator on taps 1 and 31, referred to the residue. The memory at ss_cold (0.91 mV) read 0.018 mV on the schematic core in an earlier `signoff sim` run, and its path in the layout is not found yet. The input-timing row misses at ss_cold on the drawn core, while the schematic met it with 1.55 mV (`doc/notes/input-setup-time.md`).

Block figures of the same run, each at every corner: the OTA has 65.7 to 70.1 dB of open-loop gain and 289 to 355 MHz of unity-gain bandwidth into 0.55 pF, the bootstrapped switch 68.6 to 132 ohm, the clock generator gaps of at least 0.61 ns, a phi2 of at least 31.8 ns and a flash window of at least 1.52 ns, and the DAC decode no error. The flash load on each residue line changes by 0.012 fF or less when the latches fire.

Transistor noise is not simulated in transient. The conversion bench adds a seeded draw of input noise sized from a .noise run of the OTA and from the kT/C of the sampling capacitors, and it says so. The spectrum of the tt conversion of the same run is in `doc/spectrum_tt.png`, plotted by `python3 -m joivane.plot spectrum` from its codes.

The first cut missed its SNDR (26.5 dB at tt) and read 14 of the 16 edge codes wrongly, because its flash comparators hung on the residue lines and their gate charge stepped as they fired (`doc/notes/comparator-kick-cancellers.md`). Each flash comparator now sits behind its own input stage (`doc/notes/flash-input-stage.md`), and the comparator has no kick cancellers.

## Error-and-noise model

The model (`joivane/model.py`) converts held inputs with the equations of the design, in numpy, for many mismatch draws at once:

- Stage 1 compares the input with (j - 2.5) Vref / 4 for j = 0 to 5, each threshold moved by its comparator's systematic offset and a drawn random one, and the DAC units follow the decode table.
- The MDAC holds the sampled charge, so the settled residue is (r_in Vin - r_dac Vref sum d_k + offset) / (1 + 1 / (A0 beta)). r_in and r_dac are the capacitor ratios of the drawn core (4 and 1 by design), and every unit carries its drawn error.
- The residue slews while its step exceeds slew x tau and then settles with tau, until the flash decides t_amplify after phi2 rises.
- The flash compares it with flash_gain (i - 16) Vref / 16 + flash_offset for i = 1 to 31, each slice with a drawn offset, and the code is 16 N1 + N2.
- The sampled kT/C and the OTA's noise in amplify are drawn at the input for every sample, and each flash slice's noise at the residue.

The model bench (`python3 -m joivane.model_bench`, `joivane/blocks.py`) runs each block once at its corner, one ngspice process per block, fits the parameters, and converts a 4096-sample tone at bin 655 and a slow ramp of 64 samples per code for 200 draws with a fixed seed. Noise is an estimate from .noise and kT/C, and the bench says so. The conversion bench runs the same block decks at tt without mismatch and converts its own 64 held values, their noise draw included, with no noise of its own. Parameters at tt, from the model run of the results table:

| Parameter | Source run | Value at tt |
|---|---|---|
| vref | MDAC run (whole analog core, 3 periods), on-chip vrefp - vrefn | 499.6 mV |
| a0 | OTA open loop into 0.55 pF, .ac | 2688 (68.6 dB) |
| beta, r_in, r_dac, offset | MDAC run, fit of the residue against the summing node from 4 ns after phi2 rises | 0.153, 3.987, 0.996, 0.62 mV |
| tau | MDAC run, decay of the slope of the largest residue | 4.64 ns |
| slew | MDAC run, largest change of the residue over 1 ns | 89.6 V/us |
| t_amplify | MDAC run, phi2 rise to cmp2 rise | 29.95 ns |
| cap_sigma | 64 units of 4.85 um, mismatch on, .ac | 0.10 % |
| stage1_offsets, stage1_sigma | 12 stage-1 comparators, two per threshold, six on each ladder, trip points searched | +36.6, +13.5, +14.6, -4.4, -9.2, -29.8 mV; 9.4 mV |
| flash_gain, flash_offset, flash_sigma | 8 flash slices in pairs on taps 1 and 31, trip points searched | 1.0028, -1.16 mV, 4.9 mV |
| input_noise | kT/C of the 4 units per side, OTA input density of 11.6 nV/rtHz from .noise over 1 / (4 tau) | 0.25 mV rms |
| flash_noise | one flash slice in amplify, preamplifier .noise and top-plate kT/C | 1.00 mV rms at the residue |
| stage1_noise | not simulated, taken as flash_noise | 1.00 mV rms |

The stage-1 comparators in this bench trip up to 37 mV inside the outer thresholds, which the 62.5 mV redundancy covers. The bench holds neither the flash inputs on the taps nor the sampling capacitors on the input, so we take the figure as pessimistic (`doc/notes/model-bench.md`). `doc/model_dnl_inl.png` shows the model's DNL and INL at tt with the random terms at zero (0.16 and 0.22 LSB, no missing code), drawn by `make plots` from the last model run. The planted fault feedback_unit_size (feedback units drawn at 4.35 um in the schematic and the layout script) took the model figure to 29.64, 30.36, 29.84 and 29.55 dB at tt, ss_hot, ss_cold and ff_cold in a patched copy of this tree.

The model bench took 2.1 to 2.7 (two runs), 3.4, 3.1 and 4.0 CPU-minutes at tt, ss_hot, ss_cold and ff_cold under `/usr/bin/time` on a loaded machine, and CI runs it twice at every corner, once more under its fault. The agreement adds about 1.5 CPU-minutes of block runs to the conversion at tt.

## Layout

The MDAC core (mdac_array and ota in one cell, mdac_core) is drawn by `layout/mdac_core.tcl` in Magic, and `make layout` writes build/layout/mdac_core.gds. The eight 50 fF units and the two CMFB units sit in a common-centroid array ringed by 18 dummies (unit map in `doc/notes/mdac-core-unit-map.md`), the OTA input pair is common-centroid, and the cascodes are matched. The cell has separate OTA-output pins (otap, otan) and array-output pins (outp, outn), so the loop probes sit between them, and stage1 joins them. A plot is in `doc/mdac_core_layout.png` (`make plots`).

In the same CI run, `signoff run signoff/mdac_core.toml` found no DRC error in KLayout's deck or Magic's rules, matched 174 devices and 36 ports against spice/mdac_core.spice, and extracted 1959 fF of wiring on a cell of 34254 um2. Its planted layout fault (a missing via2 on a capacitor pin) was caught by LVS. The extraction puts about 56 fF on each summing node and 43 fF on each OTA output, so the loop crosses over at about 40 MHz at tt against 60 MHz on the schematic, and the residue error at tt is about 3 mV against 0.7 mV on the schematic (`doc/notes/mdac-core-drc-and-loop-wiring.md`, from `signoff sim` runs of each view).

## Interface

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | held differential input, 1 Vpp differential full scale around vcm |
| vrefp, vrefn, vcm | in | references, 1.15 V, 0.65 V and 0.9 V, each decoupled on chip by 10.8 pF |
| ibias | in | 10 uA bias current into an NMOS diode |
| clk | in | 15.625 MHz clock, high is track, the sample is taken at the falling edge |
| rst_n | in | asynchronous reset of the correction logic, active low |
| code[6:0] | out | output code, updated at the falling edge of clk |
| vdda, vssa | supply | analog supply, 1.62 to 1.98 V |
| vddd, vssd | supply | logic supply |

The input must be held from 20 ns before the falling edge of clk (setup) until 3 ns after it (hold). The top plates open at the falling edge, and the stage-1 comparators read the input pins until they have decided, which the hold time covers at every corner. The code of a sample appears at the next falling edge of clk, one period after the sample is taken. The converter's full scale is the on-chip Vref (vrefp - vrefn at the pins), so the drop of the ladder current across the reference source resistance shows as a gain error of the whole converter and not as distortion.

## Building and checking

The project needs the sign-off tool `signoff` (read `signoff help`), ngspice 45 with d_cosim and Icarus Verilog support, xschem, Icarus Verilog, Yosys with read_slang, and the SKY130 kit (sky130A) under `$PDK_ROOT`. Python 3 needs numpy, matplotlib and pytest, which `.ci/run` installs.

- `make` builds every netlist, the drawn MDAC core (`make layout`, in Magic) and the logic, converts a 32-sample tone at the typical corner (bin 5, 2.441 MHz) and plots its spectrum to `build/spectrum_tt.png`, whatever its SNDR. It prints a line for every simulated clock period. It took 13.6 CPU-minutes on one core before the flash input stages were added, and it was not timed again since. The 64-sample record of the specification runs in CI only.
- `make test` runs CI (`.ci/run`), whose test command is `make check`: pytest on the measurement code and the model, `signoff run signoff/mdac_core.toml`, then `signoff run signoff/joivane.toml` whole, at tt, ss_hot, ss_cold and ff_cold.
- `make crossed` runs the block benches at three crossed corners outside CI (`doc/notes/crossed-corners.md`).
- `make trtol` repeats the trtol comparison of the conversion deck at tt (`doc/notes/cpu-time.md`).

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: bootstrap, mdac_array, ota, comparator, flash_input, dac_driver, ladder, clockgen |
| spice/ | stage1, flash and the top level joivane, with its analog core joivane_core, and the LVS netlist of mdac_core |
| layout/ | the Magic script of the MDAC core |
| rtl/ | joivane_logic.sv, the redundancy correction and alignment |
| benches/ | ngspice decks of the sign-off benches |
| joivane/ | Python measurements (SNDR, DNL, residue), the conversion bench, the error-and-noise model with its block runs and bench, the plots and the logic netlist writer |
| signoff/ | the sign-off configuration, the equal copy of the locked limits, and the pending list |
| sweeps/ | configurations of design runs outside CI: crossed corners, and the short tone and trtol comparison at tt |
| tests/ | pytest on the measurements, and the planted faults under tests/faults |
| doc/ | design review, failure notes and plots |
