# MDAC select inverters: complement lines kicked past the rails

## What was seen

The first device voltage scan of the whole converter at ff_cold (`make stress`, bench scan of sweeps/stress.toml, on commit ae1ff0a with the drawn core extracted) put two devices of the MDAC core over the rule:

| Device | Pair | Figure | Rule |
|---|---|---|---|
| PMOS of the up1 inverter | drain to source | 2.206 V peak | 2.18 V at any instant |
| NMOS of the mid1 inverter | drain to source | 1.995 V held for 1 ns | 1.98 V held |

Each DAC select (up, down, mid of units 0 to 2) is inverted inside mdac_array for the gates of its PMOS switches. The inverters were 0.5/1 um. Their outputs run side by side in the array's wiring channel, and the extraction couples each to its neighbours by 6 to 10 fF (mid1b to mid2b 10.4 fF, to mid0b 7.7 fF, to mid1 6.4 fF), against about 25 fF of node capacitance. When phi2 falls and the selects return low, up1b fell to -0.226 V before its inverter pulled it up, and when phi1 rose mid1b went to 2.047 V and took about 1 ns to return to the rail.

## Fix

The inverters are now 2/4 um, so each holds its line against the coupling. The switches and the wiring are unchanged. The select lines from the DAC driver carry about 10 fF more gate each.

In a scratch copy of the same scan deck with only these 18 devices widened in the extracted core (build/dev/inv), the worst device of the MDAC core read 2.069 V peak and 1.982 V held, which clears the peak rule. The held figure is now set by the DAC driver's own outputs (mid2 at 1.986 V for about 1 ns), which the DAC driver's design has to hold inside the rails.

`signoff run signoff/mdac_core.toml` on the redrawn core passed DRC, LVS, extraction and the core loop row (SIGNOFF PASS). The scan after the other blocks' fixes is in `doc/notes/device-voltage-scan.md`.
