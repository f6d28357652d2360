# A supply port lost in a subcircuit with many ports

## What failed

To give the residue decks a flash without latches, the flash was first split into a subcircuit of its 31 input stages, `flash_front`, with 105 ports (the residue lines, 31 taps, the clocks, vcm and ibias, 62 preamplifier outputs, vdd and vss), and the latches above it. The flash_load bench at tt on that split read 129.6 fF in track, 606.9 fF in amplify and a step of 4.709 fF when cmp2 rises, against 100.8, 580.6 and 0.008 fF on the flash before the split. Its settling deck read 257.7 mV and its timing deck 4 wrong stage-1 decisions.

## Cause

ngspice's expanded netlist (`listing e`) showed the body of every PMOS and the body of every high-poly resistor in the input stages on a node named `xflash.{vdd}`, which nothing drives, in place of the supply. The bench header defines a parameter `vdd`, and ngspice 45 turned the supply port `vdd` of the 105-port subcircuit into the expression `{vdd}` when it expanded the instances inside it. A small deck with a resistor to `vdd` two levels down, under a `.param vdd`, gives the same floating node when the middle subcircuit has 100 or 120 ports and the right current with 90 or fewer. The subcircuits of this tree before the change had at most 75 ports (flash), and their expanded netlists held no such node.

## Fix

The flash is now 31 instances of `flash_slice` (spice/flash_slice.spice: one input stage and its latch, 16 ports), so no subcircuit has more than 75 ports. The flash_load bench on it read 100.77, 580.63 and 0.008 fF at tt, the same as before the split, and the loop, ladder_taps and edge decks printed the figures of the CI run of bd8fb13 at tt (`signoff sim signoff/joivane.toml BENCH --corner tt`). A new subcircuit with more than about 90 ports should be checked with `listing e` for nodes in braces before it is used.
