# Ladder taps not back at their DC values before phi1e falls

The flash input stage samples every tap on its capacitors until phi1e falls, so each tap must be back within 0.5 mV of its DC value by then. The tap recovery deck (benches/ladder_taps.sp: the whole analog core, a mid-scale start and then full-scale samples of alternating sign, judged in the fifth to eighth periods) misses this at the corners run so far:

| Corner | Worst error | Tap | Run |
|---|---|---|---|
| tt | 1.08 mV | 6 | `signoff sim signoff/joivane.toml ladder_taps --corner tt,ss_hot,ss_cold,ff_cold -j 1` (stopped after two corners) |
| ss_hot | 3.27 mV | 4 | same run |
| ss_cold | 3.03 mV | 3 | `signoff sim signoff/joivane.toml ladder_taps --corner ss_cold,ff_cold -j 2` |
| ff_cold | 0.98 mV | 26 | same run |

## What we found and changed

The first version of the deck measured 2.48 mV at tt. A run with nine taps written out showed two kicks of the same sign on every tap, which excite the slowest mode of the ladder (about 12 ns with 53 fF of decoupling and 80 fF of sampling capacitance on each tap in track):

- The stage-1 comparators reset at CLK rise, at the start of track, and their input devices gave their channel charge back to taps 6 to 26. Taps 16 and 24 rose by 40 mV within 1 ns and were still 2 mV high 31 ns later.
- The flash top-plate switches inject about 20 mV of common mode onto the top plates when phi1e falls. At the next phi1 rise the top plates return to vcm while the bottom plates sit on the taps, so every tap gives up the same charge again.

cmp1 now also falls two gates after phi2 rises, so the stage-1 comparators reset about 3 ns into amplify while their SR latches hold the bits, and the ladder has most of a period to recover from that kick. The clock deck prints the cmp1 width (1.8 ns at ff_cold, 3.7 ns at ss_hot), and a row holds it at 1 ns or more. Each top switch got an NMOS dummy on phi1eb. With the input held at +FS after the fourth period, the dummy width was swept at ss_hot: 0.75 um left 1.06 mV, 1 um 0.6 mV, 1.25 um 0.40 mV and 1.5 um 0.97 mV. The dummies are 1.2 um. Removing the 53 fF tap decoupling instead brought the same early deck to 0.40 mV at tt, and it was not kept.

## What is left

With the input alternating in every period, the flash's own kick at phi1 rise dominates. A waveform run at tt shows the fixed pattern Cs (1 - a) (vcm - tap) on both capacitors of each tap (+30 mV at tap 4, -38 mV at tap 26) and a common-mode step of about -20 mV on every tap when phi1e falls, because phi1eb leads phi1e and the dummies do not cancel the switch charge at the edge itself. The ladder brings the taps back to within 0.2 to 0.6 mV in the roughly 29 ns of track that remain, and the worst periods reach 1.08 mV at tt and 3.0 to 3.3 mV at the slow corners, where the res_high_po is slower. The next steps are a lower-impedance ladder within the plan's 23 kOhm lower bound, smaller tap decoupling now that the stage-1 reset has moved, or a precharge of the bottom plates to vcm before they meet the taps. The deck was also not run with the dummies removed.

Note that a common error on tap i and tap 32 - i cancels in every flash and stage-1 threshold, and the tt conversion reads all 16 edge codes correctly. The row still judges each tap on its own.

Runs: `signoff sim signoff/joivane.toml ladder_taps --corner tt` and `--corner tt,ss_hot`, and copies of those runs with taps written out (build/dev/taps, taps2, taps3, taps6, and tv_A to tv_D at ss_hot, 560 ns).
