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

Every figure below is from the schematic (xschem netlists of the leaf cells, hand-written SPICE above them, estimated wire loads), simulated in ngspice 45. The table predates the drawn MDAC core, so none of its figures is from an extracted layout (see Layout below), and the Python model is not built yet. Rows not met are listed in `signoff/pending`.

All figures come from one whole `bash .ci/run` (which runs `signoff run signoff/joivane.toml`) on a clean clone of this tree, at the corners named.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Met |
|---|---|---|---|---|---|---|
| Inter-sample memory, mid-scale residue shift (mV) | 4 max | 0.0093 | 0.0404 | 0.0039 | 0.0065 | yes |
| Residue error 28 ns into amplify, flash-loaded (mV) | 8 max | 0.73 | 1.33 | 0.90 | 0.58 | yes |
| On-chip Vref during settling (mV) | | 499.6 | 499.7 | 499.7 | 499.5 | |
| Differential-loop phase margin (deg) | 60 min | 86.6 | 87.1 | 87.1 | 86.7 | yes |
| Common-mode-loop phase margin (deg) | 45 min | 89.2 | 89.3 | 89.5 | 89.2 | yes |
| Start-up after a 1 us supply ramp (cycles) | 16 max | 0 | 0 | 0 | 0 | yes |
| Comparator offset sigma, 30 samples (mV) | 8 max | 8.30 | | | | no |
| SNDR, 64-sample conversion, 2.686 MHz, -1 dBFS (dB) | 40 min at tt, 38 min | 26.46 | 28.58 | 32.42 | 26.50 | no |
| Total power from every supply, reference and bias pin (mW) | 4 max at tt | 0.932 | 0.819 | 0.768 | 1.080 | yes |
| of which the correction logic on kit cells (mW) | | 0.024 | 0.020 | 0.019 | 0.031 | |
| Held inputs at the centres of codes 0 to 7 and 120 to 127 read wrongly | 0 max | 14 | 14 | 14 | 14 | no |
| Residue error with 20 ns setup and 3 ns hold (mV) | 8 max | 0.40 | 0.59 | 1.55 | 0.29 | yes |
| Stage-1 decisions past the 3 ns hold | 0 max | 0 | 0 | 0 | 0 | yes |
| Input noise added to the transistor run, from .noise (mV rms) | | 0.25 | 0.27 | 0.24 | 0.24 | |
| Model SNDR, model agreement, logic bench, reset test, flow | | not built yet | | | | |

The edge-code row now has its own bench (edge), which converts the 16 held centres after two mid-scale periods. Its first run, `signoff sim signoff/joivane.toml edge --corner tt` on the schematic, read the same 14 wrong codes at tt as the whole run above, in which the centres still followed the tone.

The start-up residue settles at -99.5 mV against an ideal -100 mV at every corner. An earlier whole `signoff run signoff/joivane.toml` of this tree with a 16 ns setup gave 0.41, 1.35, 7.14 and 0.29 mV for the input-timing row (schematic), which is why the setup time is 20 ns.

The first cut missed its SNDR because the flash comparators kicked the residue lines as they fired (see `doc/notes/comparator-kick-cancellers.md`). The flash now has its own input stages and the comparator no longer has kick cancellers. The rows that this touches were measured again bench by bench after the change, not in a whole run, and those figures are in `doc/notes/flash-input-stage.md`. Transistor noise is not simulated in transient; the conversion bench adds a seeded draw of input noise sized from a .noise run of the OTA and from the kT/C of the sampling capacitors, and it says so. The spectrum of the tt conversion with the flash input stages (42.94 dB, from `signoff sim signoff/joivane.toml conversion --corner tt`) is in `doc/spectrum_tt.png`, plotted by `python3 -m joivane.plot spectrum` from its codes.

Block figures of the same run, each at every corner: the OTA has 65.7 to 70.1 dB of open-loop gain and 289 to 355 MHz of unity-gain bandwidth into 0.55 pF, the bootstrapped switch 68.6 to 132 ohm, the clock generator gaps of at least 0.56 ns and a phi2 of at least 31.8 ns, and the DAC decode no error. The comparator decides in 1.0015 ns at ss_cold for 1 mV (1 ns target), has 22.3 fF of input capacitance (20 fF target), and one bootstrap device sees 1.9886 V at ff_cold (1.98 V target).

## Layout

The MDAC core (mdac_array and ota in one cell, mdac_core) is drawn by `layout/mdac_core.tcl` in Magic, and `make layout` writes build/layout/mdac_core.gds. The unit map of the capacitor array is in `doc/notes/mdac-core-unit-map.md`, and a plot in `doc/mdac_core_layout.png` (`make plots`). signoff/joivane.toml simulates stage1 with the capacitance-only extraction of this cell, and signoff/mdac_core.toml signs the cell off alone: KLayout's deck and Magic's rules find no DRC error, and LVS matches 174 devices and 36 ports against spice/mdac_core.spice with both leaves.

| Figure, extracted core | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Core alone, differential phase margin, 0.45 pF flash input load per side (deg) | 60 min | 83.4 | 81.4 | 78.8 | 84.4 |
| Residue error 28 ns into amplify (mV) | 8 max | 2.89 | 3.37 | 3.22 | 3.40 |
| Inter-sample memory (mV) | 4 max | 0.0105 | 0.0827 | 0.905 | 0.0156 |
| Differential and common-mode loop phase margin, stage1 with flash (deg) | 60 and 45 min | 85.2 and 93.0 | 83.5 and 93.1 | 81.7 and 93.3 | 86.0 and 93.1 |
| Start-up after a 1 us supply ramp (cycles) | 16 max | 0 | | | |

The core figures are from `signoff run signoff/mdac_core.toml`, the others from `signoff sim signoff/joivane.toml BENCH --corner CORNER` on this layout, one bench and corner at a time; empty cells were not run. The memory at ss_cold is 0.018 mV on the schematic of the same tree, and its path in the layout is not found yet. The extraction adds 1.96 pF of wiring in all, about 56 fF on each summing node and 43 fF on each OTA output. The core's own loop crosses over at 40.7 MHz at tt against 60.0 MHz on the schematic, and the settling error at tt is 2.89 mV against 0.71 mV on the schematic of the same tree (`doc/notes/mdac-core-drc-and-loop-wiring.md`).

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

- `make` builds every netlist, the drawn MDAC core (`make layout`, in Magic) and the logic, converts a 32-sample tone at the typical corner (bin 5, 2.441 MHz) and plots its spectrum to `build/spectrum_tt.png`, whatever its SNDR. It prints a line for every simulated clock period and takes about a quarter of an hour on one core. The 64-sample record of the specification runs in CI only.
- `make test` runs CI (`.ci/run`), whose test command is `make check`: pytest on the measurement code, `signoff run signoff/mdac_core.toml`, then `signoff run signoff/joivane.toml` whole, at tt, ss_hot, ss_cold and ff_cold.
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
| joivane/ | Python measurements (SNDR, DNL, residue), the conversion bench and the logic netlist writer |
| signoff/ | the sign-off configuration, the equal copy of the locked limits, and the pending list |
| sweeps/ | configurations of design runs outside CI: crossed corners, and the short tone and trtol comparison at tt |
| tests/ | pytest on the measurements, and the planted faults under tests/faults |
| doc/ | design review, failure notes and plots |
