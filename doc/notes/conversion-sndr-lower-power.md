# Transistor SNDR after the lower-power flash

The CI run of e4345a1, the first with the quarter-current flash preamplifier, the comparator without fn/fp capacitors and the four-strip ladder, meets both transistor SNDR rows, but with far less margin than before:

| Corner | CI of b227b9b (dB) | CI of e4345a1 (dB) | Row |
|---|---|---|---|
| tt | 42.98 | 41.42 | 40 min |
| ss_hot | 42.84 | 39.24 | 38 min |
| ss_cold | 42.94 | 40.25 | 38 min |
| ff_cold | 42.94 | 42.57 | 38 min |

The model, which takes its flash gain and offset from the comparator bench, now differs from the transistors by 1.20 dB at tt (0.22 dB before), within the 2 dB row. The conversion runs without mismatch, so the loss is a systematic error that the comparator bench does not see.

The cause has not been traced. The likeliest one is the preamplifier's output time constant, now 6 to 10 ns (flash preamplifier note). The comparator bench steps its residue through 1 ns at the start of amplify, while the converter's residue settles with the OTA's slewing and its 4 to 5 ns time constant. Behind a second pole of 10 ns at ss_hot, the preamplifier output at the decision can still lag the settled residue by a few percent of its step, which acts as a flash gain error that grows with the residue. The slow corners lose most, as this would predict. A conversion run with the preamplifier outputs and the residue saved at ss_hot is the next step.

That run was made later, and the preamplifier lag was the cause (flash-preamp-lag.md).
