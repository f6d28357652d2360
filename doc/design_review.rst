Design review
=============

The plan was reviewed before any circuit was drawn, by readers who worked concrete cases through the
requirements and the plan and had no part in either. A second reading of the plan raised three more cases
(11 to 13), and a reading of the change of the back-end flash raised four (14 to 17). Cases 18 to 21 cover the
correction logic and were worked through when its benches were written. Case 22 came from reading the waveforms
of the first drawn converter at ff_cold and ss_cold, cases 23 and 24 from a reading of the plan for the
lower-power converter, and cases 25 to 27 from the same reading of the interleaved mode and the CPU budget. Each case below held for
the plan. We keep it here with its fix and with the test or run that covers it
now. "Pending" names a part that is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The ladder current flows through the reference source resistance, so the on-chip Vref sits below
       0.5 V. Judged against the nominal 0.5 V, a full-scale residue (D = 3) is off by 9 to 43 mV before any
       OTA error.
     - high
     - The ideal residue is 4 Vin - D Vref with Vref measured at the array's reference pins and D read from
       the stage-1 latches. References are fed through 10 ohm. The gain error is stated in the datasheet.
     - ``settling`` deck prints ``vref_mv`` beside ``error_mv``; ``tests/test_measure.py`` builds a residue on
       Vref = 0.4875 V and reads 0 mV with the on-chip Vref and 37.5 mV with the nominal one. The ``model``
       bench takes Vref from its own MDAC run at the array's reference pins.
   * - 2
     - A ladder of 32 segments of at least 2 squares can't reach 4 to 16 kOhm in res_high_po.
     - medium
     - The ladder is 23 to 50 kOhm, with tap decoupling for kickback recovery.
     - ``xschem/ladder.sch``; ``settling`` and ``memory`` decks.
   * - 3
     - The first DAC rule, read zero-based, gives D = -3, -3, -2, both, +2, +3, +3 for N1 = 0 to 6, so mid-scale
       closes both reference switches of one unit and reads 48 for 64. It is not exclusive on a bubble.
     - high
     - Zero-based table: up = t[3+k], down = not t[2-k] and not t[3+k], otherwise mid.
     - ``dac_driver`` deck over the seven thermometer codes, a bubble and mid-rail inputs (row
       ``dac_driver_errors``).
   * - 4
     - One bottom-plate input per side would short the DAC and feedback units in amplify.
     - high
     - The array has eight bottom-plate ports, one per unit, wired to the four outputs of each bootstrap.
     - ``settling`` deck on both sides of every stage-1 threshold (D from -3 to +3).
   * - 5
     - In amplify the summing nodes and the CMFB node see only capacitors and off switches, so the loop
       analysis would run on an undefined operating point.
     - high
     - The ``loop`` deck sets DC only, through 10 GOhm paths across each Cf and from cmfb to its refresh level,
       and fails unless the output common mode is within 10 mV of vcm and the differential output within 1 mV
       of zero. The plan's 1 TOhm let the junction leakage of the off switches move these nodes by 0.4 V at
       ss_hot, so 10 GOhm is used, with its corners below 1 kHz.
     - ``loop`` deck operating-point print; the planted fault ``flip_around_top_plate`` (flip-around switches
       on the summing nodes, in the schematic and the drawn core alike), which row ``phase_margin_dm`` catches.
   * - 6
     - A fixed delay that gives the stage-1 comparators a lead scales about 2.5 times from ff to ss, so at
       ss phi2 would end before the residue is judged.
     - high
     - The stage-1 comparators fire when phi1e falls, phi1 falls one gate later and phi2 rises after the
       decision. phi2 lasts at least 28.5 ns at ss. The residue decks fail if phi2 has fallen when they
       judge.
     - ``clockgen`` deck at all four corners (rows ``clockgen_*``); ``settling`` and ``memory`` judging check.
   * - 7
     - The comparator offset was counted for one input pair, and at the flash edge taps the pairs sit near
       weak inversion, so 1.5 um2 devices miss the 8 mV sigma limit in 12 to 21 % of seeds.
     - high
     - The row's bench sits on taps 1 and 31, and the OTA drives 0.55 pF. In the first cut the comparator
       hung on the residue directly and read 8.30 mV. Each flash comparator now sits behind its own input
       stage, and the row measures one flash_input with its comparator, referred to the residue.
     - ``comparator`` row (30 samples, 4.34 mV at tt in the clean-clone CI run recorded in
       ``doc/notes/cpu-time.md``, schematic); ``flash_load`` rows on the load of the flash on each residue
       line in both clock states. The ``model`` bench draws every flash slice's offset from the sigma of its
       own 8-slice mismatch run and carries it into ``sndr_db`` and ``no_missing_code_pct``.
   * - 8
     - The SNDR budget left out the flash threshold error, and a 2.5 MHz tone at 15.625 MS/s visits only 25
       phases.
     - high
     - A budget line for the flash threshold error, and the model tone at bin 655 of 4096.
     - ``tests/test_measure.py`` (ideal quantizer at two phases, 42.65 +/- 0.05 dB); ``tests/test_model.py``
       (the ideal model reaches the same figure); ``model`` bench, row ``sndr_model`` (4096 samples at bin
       655, 200 draws with the flash threshold error of its own mismatch run, at every corner).
   * - 9
     - Transistor-level correction logic would more than double the device count of the longest run.
     - high
     - The logic runs as RTL through d_cosim in the conversion run. Its power comes from its Yosys netlist on
       kit cells, replaying the bits of that run.
     - ``conversion`` bench; its timing over 8 periods is in ``doc/notes/cpu-time.md``.
   * - 10
     - The start-up bench held no ladder and started from zero charge only.
     - medium
     - The start-up deck holds the whole converter and starts the CMFB node at the upper rail.
     - ``startup`` row at every corner.
   * - 11
     - Codes from the outer twelve flash comparators are never read at the transistor level, so a wrong tap
       or a stuck comparator there would pass every row.
     - high
     - A short bench of its own holds inputs at the centres of codes 0 to 7 and 120 to 127 at every
       corner, outside the SNDR record.
     - ``edge`` bench, row ``edge_codes``: 0 of 16 centres wrong at every corner in the same clean-clone CI run (extracted core). The first
       cut read 14 of 16 centres wrongly at every corner, from the flash kick on the residue.
   * - 12
     - The wiring between the OTA and the capacitor array belongs to neither extracted netlist, so its
       coupling to Cf would escape the settling row.
     - high
     - The core is drawn and extracted as one cell, mdac_core, with the joining wires and separate pins for
       the loop probes (``layout/mdac_core.tcl``).
     - ``signoff/mdac_core.toml`` (DRC, LVS, row ``core_phase_margin_dm``); memory, settling, loop and the
       conversion run on its extraction in ``signoff/joivane.toml``.
   * - 13
     - The input must stay held after CLK falls until the stage-1 comparators decide, and no hold time was
       given to the user.
     - high
     - The input must be held from 20 ns before CLK fall (setup) to 3 ns after it (hold), as the port table
       states. The setup time covers the recovery of the summing nodes after a full-scale input step.
       On the drawn core that recovery needed top-plate switches of 2/0.15 and 4/0.35 um, twice the
       first width.
     - ``timing`` deck at every corner, rows ``input_hold_decisions`` and ``input_setup_residue``.
   * - 14
     - With both sampling plates floating while the flash fires, each top plate keeps only about 4 fF of its
       own and the latch's gate charge still steps by 4.5 to 18 fF per device. At ss_cold the top plate
       falls from 0.90 V to 0.66 V and the latch slows from 0.24 ns to 4.0 ns.
     - high
     - A static preamplifier sits between the sampling capacitors and the latch (cell ``flash_input``), so
       no gate charge steps on a floating node.
     - ``comparator`` row on one ``flash_input`` with its latch at taps 1 and 31; ``comparator_speed`` deck.
   * - 15
     - A residue switch that opens onto a floating top plate before the decision adds a charge that
       depends on the residue, so the flash reads the residue 6.4 to 7.3 % large, which alone takes the
       long-record SNDR to 38.3 to 38.8 dB. A sigma-only row would not show it.
     - high
     - No switch opens between the residue and the latch before the decision. The flash fires while its
       capacitors still track the residue behind the preamplifiers.
     - ``comparator`` bench prints the mean trip points at taps 1 and 31; ``edge`` bench, row ``edge_codes``;
       the ``model`` bench fits the flash gain and offset to the mean trip points of its slices at taps 1
       and 31 (parameters ``flash_gain`` and ``flash_offset``), so row ``sndr_model`` carries them.
   * - 16
     - A flash clock and an early amplify end taken two nanoseconds before CLK rise need a 30 ns delay from
       CLK fall, which scales by 1.48 at ss_hot and 0.71 at ff_cold.
     - medium
     - No such phase. cmp2 rises with CLK and phi2 falls at least 1 ns later.
     - ``clockgen`` deck, row ``clock_flash_window`` at every corner.
   * - 17
     - A latch reset just before phi1e falls returns several fC to each top plate, and the open top switch
       leaves most of it there, so any difference between the sides becomes threshold error.
     - medium
     - The latches sit behind the preamplifiers, and cmp2 falls before phi1e.
     - ``comparator`` row, whose bench runs the clock generator, so the reset lands where it does in the
       converter; ``clockgen`` deck, row ``clock_cmp2_lead`` (cmp2 falls at least 3 ns before phi1e) at every
       corner.
   * - 18
     - The stage-1 latches change their bits 0.3 ns after CLK falls, and the flash bits of the same sample
       arrive half a period later, when cmp2 rises with CLK. A code register that took the stage-1 bits on
       CLK fall would add the stage-1 count of one sample to the flash count of the next.
     - high
     - The stage-1 bits are registered on CLK rise and the code on CLK fall, so both counts of a sample
       meet in one code, one period after the sample.
     - ``logic`` bench in Verilator (row ``logic_failures``), which drives the stage-1 bits 0.5 ns after
       CLK fall and the flash bits 1 ns after CLK rise, with N1 and N2 both stepping at every sample. A
       scratch copy with the stage-1 register on CLK fall failed 223 of the 224 pairs.
   * - 19
     - A ones count whose loop stops one bit short reads wrong only when the top comparator of its flash
       trips (N2 = 31 or N1 = 6), which a tone below full scale never reaches.
     - medium
     - The bench compares every one of the 7 x 32 code pairs with the model's correction.
     - ``logic`` bench, row ``logic_pairs`` (224); the planted fault ``flash_count_off_by_one``, which row
       ``logic_failures`` catches with 7 failed pairs.
   * - 20
     - rst_n is low from power-up and is released while CLK runs. A register without reset leaves unknown
       bits on code until a clock edge has passed through both registers.
     - medium
     - Both registers have an asynchronous active-low reset. rst_n must be released while CLK is high,
       1 to 24 ns after it rises, and the flow times that window.
     - ``reset`` test in Icarus (rows ``reset_unknown_bits`` and ``reset_checked_bits``), which reads the 7
       code bits twice a period in reset, at the release and after every CLK edge of 8 periods; ``flow``
       bench, which times the release of rst_n 1 to 24 ns after CLK rise (recovery and removal).
   * - 21
     - The conversion bench takes the logic power from the project's Yosys netlist on kit cells (112 cells),
       while the routed block holds 147 logic cells with its port and clock buffers, and its wiring.
     - low
     - None. The logic takes 0.023 mW of the 1.71 mW at tt, against a 4 mW limit, so even twice the logic
       power would move the total by less than 0.03 mW. The datasheet (Correction logic, Logic power) gives the reason in full.
     - ``flow`` bench, which prints the cell counts of the routed block; ``conversion`` bench at tt.
   * - 22
     - When cmp2 falls, the flash latches reset: fn and fp rise to the supply and the input devices' channels
       lift their gates, which are the preamplifier outputs behind about 70 kOhm. They reached 2.85 V at
       ff_cold, and cmp2 fell only 56 ps before phi1e at ss_cold. A scan of every device found more nodes past
       the rule of 2.18 V at any instant and 1.98 V held for 1 ns: delay chains and floating PMOS stack nodes
       of the clock generator and the DAC driver, the MDAC's select inverters, the comparator's output latch,
       and the bootstrap at 1.9886 V against its own 1.98 V.
     - high
     - cmp2 is a pulse that ends with the flash hold chain, 28 to 30 ns before phi1e. Every PMOS stack node of
       the clock generator and the DAC driver is driven, and the delay stages are minimum-length inverters
       loaded by MOS capacitors. The select inverters are 2/4 um. The bootstrap runs from an inner rail below
       vdd with clipped clocks. The flash preamplifier outputs have PMOS clamps whose onset tracks the supply,
       and the comparator's output latch has no stacked devices. A flash latch node stays 0.7 mV past the
       1.98 V supply for about 1 ns at ff_cold, pending.
     - ``clockgen`` deck (rows ``clock_cmp2_lead``, ``clock_cmp2_width``, ``clock_device_peak``,
       ``clock_device_held``), ``dac_driver`` deck (``dac_device_peak``, ``dac_device_held``), ``bootstrap`` deck
       (``bootstrap_device_stress`` over every device pair), ``flash_stress`` deck (``flash_reset_headroom``,
       ``flash_device_peak``, ``flash_device_held``), all at every corner; ``make stress`` scans every device of
       the converter at ff_cold and ss_cold.
   * - 23
     - A tail switch on phi2 would halve the flash preamplifier power only to about 0.36 mW, so the power
       table would come to 1.29 mW against the 1.2 mW target, and 31 switched tails would move the shared
       ibias line by about 45 mV at each edge, with the OTA's mirrors 64 to 73 % high at the start of amplify.
       A 4 kOhm ladder would draw 0.0625 mW against its 0.05 mW line.
     - medium
     - The preamplifiers run at a quarter of the current (tail 0.75/0.5 um) into four times the load
       (260 kOhm), with no switched tail, and their clamp bias falls with them (0.42/6 um sink). The
       comparator lost the capacitors on fn and fp. The ladder is 6.4 kOhm at tt (5.5 kOhm and 45 uW at
       ff_cold).
     - ``power_target`` row on ``conversion.power_mw`` at tt (1.2 mW max, 1.171 mW in run CI-e4345a1);
       ``make block_power`` (run power-e4345a1); ``ladder_taps`` deck, row ``ladder_tap_recovery``, at every
       corner.
   * - 24
     - The comparator decided 1 mV in 0.936 to 0.993 ns at ss, 1.62 V and 0 C on the schematic (1.006 ns in
       the stage-1 wiring), so the drawn cell's locked 1 ns row would fail once extraction adds capacitance
       to fn, fp and the latch nodes.
     - high
     - The 10 fF capacitors on fn and fp are gone and the four input devices are 2.4/0.5 um, whose smaller
       channel keeps fn and fp within 2.18 V at the clock edge without them. The schematic row is 0.85 ns.
     - ``comparator_speed`` deck at every corner, row ``comparator_decision_time`` (0.85 ns max,
       0.760 ns worst in run CI-e4345a1); ``comparator_drawn_decision_time`` on the drawn cell, pending.
   * - 25
     - Two instances on one ibias pin put two OTA diodes in parallel, so each instance gets about 5 uA. The OTA
       tail falls from 160 to 80 uA, the settling error at a 0.5 V residue grows to 8 to 25 mV at tt, and a
       shared line would carry one instance's tail switching into the other's mirrors.
     - high
     - joivane2x gives each instance its own pin, ibiasa and ibiasb, each fed 10 uA by the benches.
     - ``interleaved`` bench at tt (row ``interleaved_sndr``, 41.44 dB in run CI-ee57672); ``crosstalk`` deck at every
       corner (row ``interleaved_crosstalk``, 0.0049 mV at worst in run CI-ee57672).
   * - 26
     - With clka low in reset, B tracks and the first toggle is B's sampling edge, so the stream starts with B.
       An asynchronous release at a clk2 edge can toggle at that edge or 32 ns later, send a runt pulse to both
       clock generators, or release an instance's logic outside its 1 to 24 ns window. A stream ordered by a
       count from reset with A first then reads 5.4 dB instead of 42.9 dB on 64 ideal codes.
     - high
     - clkdiv takes rst_n through two flip-flops on clk2 fall and holds clka high in reset, so A samples first,
       and releases rsta_n and rstb_n 16 ns after each instance's own clock rises. joivane2x_logic orders the
       stream by clka taken at clk2 fall.
     - ``clkdiv`` deck at every corner (first edge, duty, skew, pulses and reset windows over eight releases
       across the clk2 period); ``reset2x`` test (order and latency of the first valid codes, unknown bits,
       48 releases); ``logic2x`` bench and its planted fault ``instances_swapped``.
   * - 27
     - The CPU budget named no means beyond the latch-free residue decks, which the run already held, and left
       nothing for the interleaved bench and a crosstalk deck of two trains at four corners.
     - medium
     - The crosstalk deck runs one train. The long decks were cut as the plan's CPU table names, each kept
       only after a side-by-side comparison with its figures unchanged.
     - clean-clone run CI-ee57672, 365 CPU-minutes with the interleaved mode; ``doc/notes/cpu-time.md`` (the comparisons behind each saving).

   * - 28
     - Flash preamplifiers of 6 to 10 ns lag the settling residue at cmp2 rise, moving outer trip points outward.
     - high
     - 1.25 um tail, split res_high_po load, 1.5 to 2.1 ns.
     - ``model`` bench's moving-residue flash deck; ``conversion`` at every corner.

   * - 29
     - Stage-1 comparators, 2.4/0.5 um inputs on the held input and two taps, read 10.2 mV offset sigma against 8 mV.
     - high
     - 7.2/0.5 um inputs, 1.5 um tails, 1.8 um kick dummies on a slow clock inside the cell.
     - ``comparator_stage1`` bench at every corner.

   * - 30
     - Stage-1 comparators' fn and fp reach 2.1987 V at ff_cold as cmp1 rises, past the 2.18 V device rule; no CI deck scans them.
     - high
     - None yet; pending.
     - ``make stress`` at ff_cold, run stress-f6996bd.
