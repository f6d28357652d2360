# Ladder taps not back at their DC values before phi1e falls

The flash input stage samples every tap on its capacitors until phi1e falls, so each tap must be back within 0.5 mV of its DC value by then. The tap recovery deck (benches/ladder_taps.sp, the whole analog core, full-scale samples of alternating sign) first measured 2.48 mV at tt, worst at tap 2, and 2.87 mV once dummies sat on the top plates.

A run with nine taps written out showed two kicks of the same sign on every tap, which excite the slowest mode of the ladder (about 12 ns with 53 fF of decoupling and 80 fF of sampling capacitors on each tap):

- The stage-1 comparators reset at CLK rise, at the start of track, and the input devices give their channel charge back to taps 6 to 26. Taps 16 and 24 rose by 40 mV within 1 ns and were still 2 mV high 31 ns later.
- The top-plate switches of the flash inject about 20 mV of common mode onto the top plates when phi1e falls. At the next phi1 rise the top plates return to vcm while the bottom plates sit on the taps, so every tap gives up the same charge again.

Removing the tap decoupling speeds the slow mode and brought the tt figure to 0.40 mV, but left no margin for the high-resistance corners. We kept the decoupling and moved the stage-1 reset instead. cmp1 now also falls two gates after phi2 rises, so the stage-1 comparators reset about 3 ns into amplify, their SR latches hold the bits for the DAC and the logic, and the ladder has most of a period to recover before the taps are sampled again. The clock deck prints the cmp1 width, 1.8 ns at ff_cold and 3.7 ns at ss_hot, which a row holds at 1 ns or more. This brought tt to 0.84 mV and ss_hot to about 0.6 mV in the later periods.

The rest was the top-plate charge. A 1 um NMOS dummy on phi1eb beside each 2 um top switch left 0.6 mV at ss_hot (tap 16), 0.75 um left 1.06 mV, 1.25 um left 0.40 mV and 1.5 um left 0.97 mV, all in the sixth to eighth periods. The dummies are 1.2 um.

The first two periods after the operating point carry a start-up error of up to 210 mV at tap 16, because the top plates float at about 0.81 V at time zero. The deck therefore judges the fifth to eighth periods.

Runs: `signoff sim signoff/joivane.toml ladder_taps --corner tt` and `--corner tt,ss_hot`, and copies of those runs extended to 560 ns with every tap written out (build/dev/taps, taps2, taps3 and tv_A to tv_D, ss_hot).
