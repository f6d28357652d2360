# Flash input stage

Each of the 31 flash comparators now sits behind its own flash_input cell. A 40 fF cap_mim_m3_1 per side takes tap i (p side) and tap 32 - i (n side) on its bottom plate in phi1 and the residue in phi2, and its top plate is held at vcm until phi1e falls. The top plates drive a static NMOS pair with res_high_po loads, which drives both input pairs of the double-tail comparator (inp and refn on the positive output, inn and refp on the negative one). The preamplifier tail mirrors the OTA's ibias diode. The residue switches stay closed until phi2 falls, after the flash has decided, so no switch charge that depends on the residue reaches a decision, and the latch kick reaches the residue only through the preamplifier's gate-drain capacitance.

| Port | Direction | Description |
|---|---|---|
| resp, resn | in | MDAC residue |
| tapa, tapb | in | tap i and tap 32 - i |
| outp, outn | out | preamplifier outputs, to the comparator |
| phi1, phi1b | in | tap switches |
| phi1e | in | top-plate switches |
| phi1eb | in | top-plate dummies |
| phi2, phi2b | in | residue switches |
| vcm, ibias | in | top-plate reset level, OTA bias diode gate line |
| vdd, vss | supply | |

The top switch is an NMOS alone (see the top-plate switch note), and phi1eb drives only the dummies that take its charge back.

## Results

All figures are from the schematic.

| Figure | Value | Run |
|---|---|---|
| offset at the residue, comparator 1 (taps 1 and 31), 30 samples | 4.15 mV sigma, mean -1.06 mV | `signoff sim signoff/joivane.toml comparator --corner tt --samples 30 -j 2` |
| offset at the residue, comparator 31, same samples | 4.64 mV sigma, mean +1.87 mV | same run |
| flash gain error from the two trip points, same samples | +0.31 % mean, 0.66 % sigma | same run |
| offset and gain error without mismatch, ss_cold | -0.62 mV, +0.13 % | `signoff sim signoff/joivane.toml comparator --corner ss_cold --samples 0` |
| preamplifier gain, output common mode | about 7, 1.29 V at tt and 1.07 V at ss_cold | copies of the nominal comparator runs with the nodes printed |
| load on each residue line in amplify | 630 fF (tt), 660 fF (ss_hot), 645 fF (ss_cold), 603 fF (ff_cold) | `signoff sim signoff/joivane.toml flash_load --corner tt,ss_hot,ss_cold,ff_cold` |
| change of that load when cmp2 rises | 0.02 fF or less | same run |
| load in track | 97 to 104 fF | same run |
| decision time for 1 mV, flash slice, ss_cold | 1.110 ns | `signoff sim signoff/joivane.toml comparator_speed --corner ss_cold` |
| SNDR, power, edge codes at tt | 42.94 dB, 1.709 mW, 0 | `signoff sim signoff/joivane.toml conversion --corner tt` |
| same, before the dummies and the early stage-1 reset | 42.94 dB, 1.695 mW, 0 | same command, earlier netlist |
| MDAC rows with the new flash load, tt and ss_cold | memory 0.002 and 0.016 mV, settling 1.61 and 1.57 mV, phase margins 86.6 and 89.9 deg (differential), 89.1 and 92.6 deg (common mode), start-up 0 cycles | `signoff sim signoff/joivane.toml settling memory startup loop --corner tt,ss_cold -j 1` |
| input setup and hold at tt | 1.03 mV, no late decision | `signoff sim signoff/joivane.toml timing --corner tt` |

The 31 preamplifiers draw about 12.5 uA each, about 0.7 mW at tt, and the total power at tt rose from 0.93 to 1.71 mW. The other corners of the conversion were not run.
