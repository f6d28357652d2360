# One Icarus model per ngspice process

The first interleaved top placed two joivane instances, each with its own d_cosim model of the correction logic, as the single converter does. A deck of two d_cosim instances of one small Icarus model (a flip-flop compiled by iverilog) showed what ngspice 45 does with that: it printed "This VVP simulation has already run and can not be reused" for the second instance and then stopped with a segmentation fault. Icarus runs as a library inside ngspice (ivlng), and that library holds one simulation per process.

joivane2x therefore holds the two analog cores (joivane_core) and one d_cosim model of `rtl/joivane2x_digital.sv`, in which both instances' joivane_logic and the interleaving logic run together. The correction logic is the same RTL as in the single converter, and each instance's logic still takes its own clock, reset and bits.
