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

 interleaved mode (joivane2x), both instances on the same vinp/vinn, references and vcm:
 clk2, rst_n --> clkdiv --+-- clka, rsta_n --> Joivane A (ibiasa) --+
                          +-- clkb, rstb_n --> Joivane B (ibiasb) --+--> joivane2x_logic --> code[6:0], 31.25 MS/s
```

- Bottom-plate sampling through bootstrapped switches, 200 fF per side
- Flip-around MDAC on a folded-cascode OTA with switched-capacitor CMFB, output reset in every track phase
- One double-tail dynamic comparator cell in both flashes, thresholds from one res_high_po ladder
- Each flash comparator behind its own input stage: 40 fF sampling capacitors that take the taps in track and the residue in amplify, and a static resistor-loaded preamplifier, so the residue sees a load that does not step when the latches fire
- Redundancy correction (code = 16 N1 + N2) in synthesisable SystemVerilog
- Untrimmed and uncalibrated

The datasheet, with pins, timing, the characteristics at every corner and the power of each block, is `doc/datasheet.md`.

## Results

Every figure below comes from one whole `bash .ci/run` on a clean clone of this tree (commit 6132b0a, run CI-6132b0a, with an empty HOME, ending SIGNOFF OPEN for joivane on the two rows listed as not met, 84 of its 86 rows met, and SIGNOFF PASS for mdac_core, in 3882 s of wall time and 276 CPU-minutes on 8 cores, with `make block_power` sharing the machine for its first minutes), which runs `signoff run signoff/mdac_core.toml` and `signoff run signoff/joivane.toml` at tt, ss_hot, ss_cold and ff_cold in ngspice 45. The MDAC core (mdac_array and ota with the wires that join them) is its capacitance-only extraction from the drawn layout in every bench that holds stage1: memory, settling, loop, startup, timing, ladder_taps, edge, conversion and model. The other blocks are their schematics (xschem netlists of the leaf cells, hand-written SPICE above them, estimated wire loads). The column View says which. The memory, settling, start-up and setup decks read only the stage-1 residue, so they load the MDAC with each flash slice's input stage and 8 fF for its latch's inputs, without the latch, which takes about 40 % off their CPU (`doc/notes/cpu-time.md`). The ladder_taps deck loads the taps with the same input stages, which are all that the taps meet. The conversion, edge, loop and flash_load decks hold the whole flash. The logic, reset and flow rows have no corners and stand in the tt column. Rows not met are listed in `signoff/pending`.

| Figure | Limit | View | tt | ss_hot | ss_cold | ff_cold | Met |
|---|---|---|---|---|---|---|---|
| Inter-sample memory, mid-scale residue shift (mV) | 4 max | extracted core | 0.0081 | 0.0055 | 0.0151 | 0.0040 | yes |
| Residue error 28 ns into amplify, flash-loaded (mV) | 8 max | extracted core | 2.48 | 3.97 | 2.44 | 2.51 | yes |
| Differential-loop phase margin (deg) | 60 min | extracted core | 84.68 | 83.85 | 82.17 | 85.22 | yes |
| Common-mode-loop phase margin (deg) | 45 min | extracted core | 92.00 | 93.27 | 94.33 | 91.94 | yes |
| Differential phase margin of the core alone, flash input load as 0.45 pF (deg) | 60 min | extracted core | 83.48 | 81.39 | 78.87 | 84.39 | yes |
| Start-up after a 250 ns supply ramp (cycles) | 16 max | extracted core | 0 | 0 | 1 | 0 | yes |
| Comparator offset sigma in the flash: one flash slice on taps 1 and 31, referred to the residue, 30 samples (mV) | 8 max | schematic | 6.62 | | | | yes |
| Comparator offset sigma in stage 1: input pair on the held input, reference pair on two ladder taps, referred to its input, 30 samples (mV) | 8 max | schematic | 5.34 | 5.76 | 5.66 | 5.30 | yes |
| SNDR, 64-sample conversion, 2.686 MHz, -1 dBFS (dB) | 40 min at tt, 38 min | extracted core | 42.57 | 41.06 | 42.13 | 41.25 | yes |
| Total power from every supply, reference and bias pin (mW) | 4 max at tt, 1.2 max project target | extracted core | 1.434 | | | | yes, target no |
| Held inputs at the centres of codes 0 to 7 and 120 to 127 read wrongly | 0 max | extracted core | 0 | 0 | 0 | 0 | yes |
| Residue error with 20 ns setup and 3 ns hold (mV) | 8 max | extracted core | 1.98 | 2.65 | 1.86 | 2.21 | yes |
| Stage-1 decisions past the 3 ns hold | 0 max | extracted core | 0 | 0 | 0 | 0 | yes |
| Ladder taps against their DC values just before phi1e falls, flash input stages without latches (mV) | 0.5 max | extracted core | 0.140 | 0.309 | 0.355 | 0.157 | yes |
| Flash load on each residue line in amplify (fF) | 620 max | schematic | 596.4 | 612.8 | 595.1 | 576.2 | yes |
| Comparator decision time for 1 mV, slower of flash slice and stage-1 wiring (ns) | 0.85 max | schematic | 0.543 | 0.754 | 0.782 | 0.418 | yes |
| Preamplifier outputs below the supply through the flash latch reset (mV) | 0 min | schematic | 174.1 | 183.0 | 149.2 | 201.2 | yes |
| Largest voltage across two terminals of a flash slice device (V) | 2.18 max | schematic | 1.959 | 1.772 | 1.758 | 2.144 | yes |
| Largest voltage held for 1 ns across two terminals of a flash slice device (V) | 1.98 max | schematic | 1.801 | 1.646 | 1.644 | 1.9810 | no |
| Largest voltage across two terminals of a bootstrap device (V) | 1.98 max | schematic | 1.773 | 1.794 | 1.807 | 1.9545 | yes |
| Largest voltage across two terminals of a clock generator device, at any instant and held for 1 ns (V) | 2.18 max, 1.98 max | schematic | 1.905, 1.800 | 1.706, 1.622 | 1.714, 1.622 | 2.104, 1.980 | yes |
| Largest voltage across two terminals of a DAC driver device, at any instant and held for 1 ns (V) | 2.18 max, 1.98 max | schematic | 1.981, 1.800 | 1.701, 1.620 | 1.730, 1.620 | 2.143, 1.980 | yes |
| Flash latch clock fall before phi1e falls (ns) | 3 min | schematic | 29.48 | 28.30 | 28.28 | 30.13 | yes |
| Model SNDR reached by 90 % of 200 draws, 4096 samples at 2.4986 MHz, -1 dBFS (dB) | 40 min, 42 stretch | model | 40.56 | 40.42 | 40.74 | 40.54 | yes, stretch no |
| Model draws with no missing code, of 200 (%) | 90 min, stretch | model | 100 | 100 | 100 | 99.5 | yes |
| Model SNDR against transistor SNDR on the same 64-sample stimulus (dB) | 2 max at tt | model, extracted core | 0.00 | 1.20 | 0.54 | 1.40 | yes |
| Code pairs whose code differs from the model's correction (logic bench) | 0 max | RTL in Verilator | 0 | | | | yes |
| Code pairs checked, 7 x 32 (logic bench) | 224 min | RTL in Verilator | 224 | | | | yes |
| Unknown code bits in and after reset (reset test) | 0 max | RTL in Icarus | 0 | | | | yes |
| Code bits checked in and after reset (reset test) | 7 min | RTL in Icarus | 7 | | | | yes |
| Worst setup slack, slow and fast Liberty, 5 % derate (ns, flow) | 0 min | routed logic | 7.760 | | | | yes |
| Worst hold slack, slow and fast Liberty, 5 % derate (ns, flow) | 0 min | routed logic | 0.206 | | | | yes |
| Routing and antenna violations (flow) | 0 max | routed logic | 0 | | | | yes |
| Clock period that the flow times (ns, flow) | 64 max | routed logic | 64 | | | | yes |
| Interleaved stream SNDR, 64 codes, 32 from each instance, 2.44 MHz, -1 dBFS (dB) | 40 min at tt | extracted cores | 42.48 | | | | yes |
| B's mid-scale residue after A's +FS against after A's -FS (mV) | 4 max | extracted cores | 0.0026 | 0.0098 | 0.0116 | 0.0030 | yes |
| B's stage-1 decisions other than the ideal one, 20 mV either side of each threshold, A's bottom plates returning | 0 max | extracted cores | 0 | | | | yes |
| Model spur of the stream at fs/2, at fs/2 - fin, under which 90 % of 200 pairs stay (dBFS) | -55 max | model | -58.47, -62.72 | -59.45, -64.26 | -58.69, -62.54 | -57.70, -61.64 | yes |
| Clock divider rows (first edge, delay, duty, skew, pulses, reset windows, device voltages; datasheet, Clock divider) | | schematic | met | met | met | met | yes |
| Stream codes other than the model's interleaving, of 256 (stream bench) | 0 max | RTL in Verilator | 0 | | | | yes |
| Stream bits unknown, releases out of order or latency, of 48 releases (reset test) | 0 max | RTL in Icarus | 0, 0 | | | | yes |
| Worst setup and hold slack of the routed interleaving logic at a 32 ns clk2 (ns, flow2x) | 0 min | routed logic | 11.844, 0.278 | | | | yes |

The comparator cell meets the offset row in both of its uses in this run: 6.62 mV sigma in a flash slice at tt, and 5.30 to 5.76 mV as stage 1 wires it at every corner. Two rows fail: a flash slice device holds 1.9810 V for 1 ns at ff_cold against 1.98 V, and the converter draws 1.434 mW at tt against the project's own 1.2 mW target (the specification's 4 mW holds). Both stand in `signoff/pending`. Outside CI, `make stress` finds the whole converter past the 2.18 V device voltage rule at ff_cold, at the stage-1 comparators (run stress-f6996bd; datasheet, Device voltages), and that stands in `signoff/pending` too.

The datasheet (Notes on the results) carries the model's medians, the power by block and the block figures of the same run.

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

## Interleaved mode

Two whole instances, A and B, convert one held input at 31.25 MS/s in `spice/joivane2x.spice`. clkdiv divides clk2 into clka and clkb, A runs on clka and B on clkb, and both share the input pins, the references, vcm and the supplies. Each instance keeps its own bias pin (ibiasa, ibiasb, 10 uA each), because one pin shared by two OTA diodes would give each instance about half its current. ngspice's Icarus bridge hosts one simulation per process (a second d_cosim instance of the same model stops the run with "This VVP simulation has already run and can not be reused"), so both instances' correction logic and the interleaving logic run in one model, `rtl/joivane2x_digital.sv`, whose two joivane_logic instances are those of the single converter. The analog cores are joivane_core, the single converter without its logic.

The mode's pins, benches, clock divider and interleaving logic are in the datasheet (Interleaved mode).

## Building and checking

The project needs the sign-off tool `signoff` (read `signoff help`), ngspice 45 with d_cosim and Icarus Verilog support, xschem, Icarus Verilog, Verilator 5 with a C++ compiler, Yosys with read_slang, OpenROAD with its flow scripts under `$FLOW_HOME`, and the SKY130 kit (sky130A) under `$PDK_ROOT`. Python 3 needs numpy, matplotlib and pytest, which `.ci/run` installs.

- `make` builds every netlist, the drawn MDAC core (`make layout`, in Magic) and the logic, converts a 32-sample tone at the typical corner (bin 5, 2.441 MHz) and plots its spectrum to `build/spectrum_tt.png`, whatever its SNDR. It prints a line for every simulated clock period. On a clean clone of commit 2374b7e it took 16.1 CPU-minutes and 17.1 minutes of wall time, with the other cores busy, and gave 43.52 dB (model 43.34 dB). The 64-sample record of the specification runs in CI only.
- `make test` runs CI (`.ci/run`), whose test command is `make check`: pytest on the measurement code and the model, `signoff run signoff/mdac_core.toml`, then `signoff run signoff/joivane.toml` whole, at tt, ss_hot, ss_cold and ff_cold.

The other make targets (flow, flow2x, crossed, trtol, integration, stress, residue_transfer, block_power) are listed in the datasheet (Other make targets). The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

