Design review
=============

The plan was reviewed before any circuit existed, from the specification and the plan alone.
Each fault below was worked through a concrete case, and the plan was fixed before the first
bench. A second reading of the plan added the cases N1 to N4. No limit of the specification
was eased for any of them.

Faults of the first review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The latch is powered about 70 ps after the tap, while the far end of the word line is
       still high, so the cell keeps pulling a bitline during regeneration.
     - high
     - A replica word line with the load of a real row returns to the phase generator, and
       PWR, precharge and write release wait for it to fall.
     - kickback bench (kick_mv, far_wl_mv at PWR)
   * - R2
     - At ss and -40 C the sampled common mode sits near VDD, the latch PMOS start off and the
       NMOS pair alone sets the offset, so a small node fails the offset row.
     - high
     - The NMOS pair is sized for the offset from the kit's mismatch coefficients, C_L is
       carried into every budget, and OUT and OUTB carry equal loads.
     - offset bench (sa_offset); model bench (model_agreement, the offset sigma from the
       sensitivity of each matched pair)
   * - R3
     - Clock gates fed from registered CS and WE pulse one cycle late, so every access lands
       on the next address.
     - high
     - Each clock gate takes the unregistered request and its own latch registers it.
     - pattern bench; controller bench (logic_bench)
   * - R4
     - With no one-shot, word line and pass gates reopen every two tap delays through the
       high phase, and a powered latch writes its decision back into the cell.
     - high
     - A sample-done latch holds WLE low and SMP_N high for the rest of the read.
     - pattern bench, kickback bench
   * - R5
     - The energy budget left out the internal energy of drivers, buffers and latches, which
       puts a read at about 13 uA.
     - high
     - The budget counts internal energy and names its levers in order.
     - read_current bench
   * - R6
     - A 0.7 ns sample window gives a split of 0.4 to 0.6 V, which costs up to 280 fJ.
     - medium
     - The window is about 0.15 ns at the slowest corner and the split is computed on
       C_bl + C_L.
     - taps bench, kickback bench (latch_split_mv)
   * - R7
     - The pattern run and the whole CI run exceed their time limits.
     - high
     - The pattern bench runs the controller's register-transfer design through d_cosim and
       sets its own time limit.
     - CI log, times in the README
   * - R8
     - Window, pass-gate lag and read energy cannot all close when the window counts from
       RWL at VDD/2.
     - high
     - The sample ends when RWL falls back through the access threshold, and the pass gates
       are sized for a lag of a quarter of the window.
     - kickback bench (latch_split_mv), read_current bench
   * - R9
     - Taps one inverter apart alternate in polarity, so odd codes never open the word line.
     - high
     - Every tap keeps one polarity.
     - taps bench (taps_rising)
   * - R10
     - Write data follows a flip-flop while WRI follows a faster clock gate, so the driver
       first pulls the bitline of the old data.
     - medium
     - WRI waits for the matched address delay, and the word line for WRI plus one bitline
       fall.
     - pattern bench, every data bit flips between paired writes
   * - R11
     - RST_N never reaches the enables, so a reset during a write moves the open row.
     - medium
     - A reset-release flag holds every clock gate, and the address and data flip-flops
       reset synchronously.
     - pattern bench (reset during a write); controller bench (logic_bench, with resets
       during writes and reads, and address and data allowed to move only on a rising edge)
   * - R12
     - A static detector cannot trip at 10% of VDD.
     - low
     - An inverter of the access-device type trips near threshold and a matched delay covers
       the rest of the fall.
     - kickback bench (far_wl_mv at PWR)

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - A checkerboard of two values passes a decoder that ignores A1 to A3, two rows opening
       together, or two data bits swapped.
     - high
     - The pattern writes 16 distinct words whose 16 bit columns also differ, all before the
       first read.
     - pattern bench; a unit test of the word set
   * - N2
     - A routed clock tree that reaches the clock gates before the address flip-flops opens
       the previous row for most of the sample.
     - high
     - The flow script must hold AQ and DQ inside the core's matched delay after WLEN and
       WREN at both timing corners, less the core's own path from each pin to its use.
     - flow bench (flow_setup counts the slack of AQ against WLEN and DQ against WREN);
       phases bench (aq_budget_ps, dq_budget_ps)
   * - N3
     - After a long stop with the clock high, a late WLEN reopens the word line once SENSE
       has cleared the sample-done latch, onto a bitline that leakage pulled low.
     - high
     - The sample-done latch clears only when SENSE, WLEN and the delayed WLEN are all low.
     - reopen bench (no_reopen, word line at most 100 mV after the sample with WLEN falling
       0.3 ns after SENSE)
   * - N4
     - After a long stop the equalized latch nodes float to a level set by leakage, so the
       sampled common mode and the pass-gate drive fall.
     - medium
     - The pass gates open while the bitline precharge is still on, so the latch nodes start
       from the bitline level whatever leakage left them at.
     - stop bench (long_stop_common_mode, sampled common mode at least 90% of VDD from
       discharged latch nodes)

Changes after the review
------------------------

The first core run changed the plan in one place, and the change was worked through the
same kind of case before it was taken.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A read at tt with the delay line started by the RWL detector. The word line stays
       open for the detector, the tap, the sample-done latch and the decoder's fall, about
       0.5 ns, and the bitline split reaches 1.07 V. The columns draw 747 fJ a read and the
       read_current row fails.
     - high
     - The delay line starts from WLE on reads and the tap pulls WLE down directly, so the
       decoder delay appears on both edges of the word line. RWL still gates the end of the
       sample, PWR, the precharge and the write release, so R1 and R8 keep their fixes. A
       latch (SEEN) holds the end of the sample until RWL has been seen high, so a late
       replica cannot end the sample before the word line opened.
     - kickback bench (latch_split_mv, split at PWR), energy bench, read_current bench

Review of the first build
-------------------------

The first build, which read and wrote at five corners on the schematic, was reviewed before
the column slice was drawn. Each finding was shown by its shortest bench at the corner named
and fixed at the cause. No limit of the specification was eased for any of them. The runs
named below are ``signoff sim`` runs of single benches. Unless a run says otherwise, those of
V1, V2 and V6 used the schematic column with estimated wire loads (8 fF on each bitline,
0.5 fF on each latch node); those of V3 to V5 used the drawn slice.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The offset bench referred the offset to the split at PWR, which already held what
       the sense amplifier did to its own bitlines. Referred to a charge step onto one
       bitline of the column's own precharged and equalized pair, the first build gave
       11.45 mV sigma over 40 seeds at tt (worst -33.3 mV). The floating tail rose 110 to
       119 mV during the sample, and the drift the sense amplifier put on its bitlines had a
       correlation of -0.94 with the offset.
     - high
     - A minimum PMOS (0.15/0.13 um) holds the tail at VDD while SMP_N is low, so the pair
       draws no charge from the bitlines. The offset is 8.51 mV sigma over 40 seeds at tt
       (worst -24.5 mV), with the 0.5 um pass gates of V2. The tail hold costs about 35 fJ
       a read and 35 ps of resolution.
     - offset bench, sa_offset row (40 seeds, tt)
   * - V2
     - The pass-gate width was left at 1.0 um although 0.5 um saved energy in a trial.
     - medium
     - Settled at 0.5 um with V1's referral: 8.53 mV sigma against 8.81 mV at 1.0 um over the
       same 40 seeds (with the bench's first, 1 ns equalize), and 1262.5 against 1311.3 fJ a read (energy bench, tt). The pattern
       bench read back with 0 errors at all five corners on the 0.5 um gates, and the slice
       is drawn with them.
     - pattern bench (function rows, every corner), sa_offset row
   * - V3
     - Code 00 was both the chosen code and the shortest window, and the word line peaked
       at 80 to 88% of VDD, so the window was set by a runt pulse. The decoder's rising path
       was slower than its falling path, which shrank the pulse by about 65 ps; at fs_hot the
       word line reached 72% of VDD and the split 57 mV.
     - high
     - The decoder stages and the WLE driver were widened and balanced, so the word line
       reaches VDD at every corner; it opens 200 ps and closes 246 ps after WLE at tt
       (decoder bench). The delay line lost its fixed inverter chain and gained two fixed load
       units, so that code 01 and the longer codes clear the shortest pulse that the decoder passes (about 110 ps at tt and
       140 ps at fs_hot). The trim search chooses code 01, which has a neighbour on each
       side. The latch split at code 01 is 255 mV at tt, not the plan's 100 mV; getting
       there with a full-height window needs a cell read current about half the present
       one, and the bitcell was left as drawn.
     - trim bench (trim_code row, tt), detector bench (detector_margin row, every corner),
       kickback bench (kickback row, every corner)
   * - V4
     - OLE opens two gates after PWR, while OUT and OUTB are still near VDD, so both stacks
       of the output latch conduct against its keeper on a repeated read.
     - medium
     - No circuit change was needed. With the same value read twice and one column
       imbalanced by about 30 mV against its read, Q moved 0.24 mV at ss_cold and 0.37 mV at
       ff_hot on the schematic column, and 17.8 and 24.9 mV on the drawn slice. With OLE
       forced to open with PWR, the latch's inner node dipped 159 mV at ss_cold and Q moved
       1.6 mV.
     - q_hold bench, q_hold_glitch row (ss_cold and ff_hot)
   * - V5
     - On a write WRI and PCHI_N fell together, so the precharge fought the write driver.
     - low
     - The precharge turn-on stack waits for WRI to be low. The precharge comes on 637 to
       1638 ps after WRI falls over the five corners.
     - pattern bench, write_release row (every corner)
   * - V6
     - The output latch's previous decision moves the offset.
     - low
     - Each seed of the offset bench is measured after a previous 0 and after a previous 1,
       and the row takes their mean. The shift between the two is 1.34 mV on average (1.13
       to 1.72 mV over 40 seeds at tt), so a single read carries a bias of about 0.67 mV
       from the previous decision, and 2.6 mV at ss, 1.08 V and 105 C (a crossing). It fails
       no row.
     - offset bench (memory_mv printed with every seed)

Review of the changes
---------------------

The changes to the plan that the first build and the column slice brought (the cases C1, N4
and V1 to V6 above, the controller's reset as built, the timing rule between the controller
and the core, and the model's assumptions) were written up and reviewed from the
specification, the plan and that write-up alone, in the same way as the plan. The review ran
no simulation. Its figures are hand arithmetic on the numbers in those documents, and its
cell delays are estimates. Each finding was then worked through the bench named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The read energy no longer closes. A 255 mV latch split at code 01, latch nodes
       recharged from mid-supply to VDD on every read and the tail hold add about 190 fJ to
       the plan's 1194 fJ, and the smaller pass gates save at most 86 fJ. That is 10.5 to
       10.9 uA at 10 MHz before the wider decoder is counted.
     - high
     - None in this change. The measured figure, 13.73 uA at tt (1641 fJ a read in the
       energy bench), is worse than the estimate, and the row stays unmet with its attempts.
       The next lever is a cell read current about half the present one, so that the split
       comes down toward the 116 mV that the trim rule needs.
     - read_current row (unmet, listed as pending), energy bench
   * - W2
     - The controller's timing rule granted AQ and DQ the whole matched delay after WLEN or
       WREN, leaving out the core's input buffers, the predecoder and the write driver's input
       stage. A DQ bit 620 ps after WREN at ss would pass with 41 ps of slack and still reach
       the write driver after WRI. The rule also paired corners on the assumption of one
       supply, while VDDC is a pin of its own.
     - medium
     - The phases bench times every path from the core's pins through the core's buffers.
       AQ is held to WLEN to WLE less AQ to the row gates, and DQ to WREN to WRI less DQ to the
       write driver's data inverter, the shortest over both temperatures at each timing
       corner: AQ 973 ps and DQ 579 ps at the slow corner, AQ 372 ps and DQ 260 ps at the fast
       one. VDDC must be at the same voltage as VDD, as the datasheet states.
     - flow bench (flow_setup, DQ binds at both corners), phases bench (aq_budget_ps,
       dq_budget_ps)
   * - W3
     - RST_N falls about 0.3 ns before a rising edge that carries a write. The address and
       data flip-flops see RST_N low at the edge and clear, while the clock gates still hold
       the request, because the flag's clear, the AND and the gate latch's setup take longer.
       WLEN and WREN fire with AQ and DQ at zero, and word 0, never addressed, is written.
     - medium
     - The address and data clear at a rising edge only when the reset-release flag is low
       and was low at the edge before as well, from a plain flip-flop that samples the flag. At
       the racing edge that copy still reads 1, so AQ and DQ load the request, and the clear
       lands one or two edges later with the clock gates closed. A transistor run of the
       synthesized controller at ss_cold, not kept, showed word 0 written for RST_N falling
       0.25 to 0.45 ns before the edge on the former controller, and the requested word on the
       new one. The cost is one more edge of unknown address and data after power-up with the
       clock running, which raises the reset test's count from 60 to 140 bits.
     - controller bench (a directed case with the clock gates forced to their old request
       across the edge, and a check that AQ and DQ equal the request whenever WLEN or WREN
       rises); logic_reset row (unmet)
   * - W4
     - The kickback figure took the bitline differential at two instants, OLE rising and the
       latch 90% resolved, so the rest of the regeneration went unmeasured.
     - medium
     - The figure is now the peak change from PWR rising until the column's latch nodes are
       98% of VDD apart (or until the precharge returns or PWR falls, if either comes first).
       It rose from 11.49 to 12.52 mV at ff_hot. Run on to the precharge it reads 15.11 mV
       there, and the last 1.9 mV of that is drift from the leakage of the unselected cells,
       printed as kick_to_precharge_mv.
     - kickback bench (kickback row, every corner), a test of the window on a stand-in core

The same review worked through these cases without a fault: the access time at ss after the
changes, the model's deadline for a late latch, the offset sigma of the sensitivity runs
against the 40 samples, the trim rule's arithmetic, the lag of the 0.5 um pass gates at ss and
-40 C, kickback through the off pass gates, charge from the tail hold during the sample, a
reset asserted in the high phase of a write, the release of reset, a write followed by a read
at ss and -40 C with the slower precharge, deselected cycles with the clock stopped low, and
the equalizer at ss and -40 C behind the precharged start of the latch nodes.

Review of the read energy
-------------------------

A read at tt drew 1641 fJ on the extracted slice, against the plan's 1194 fJ. A copy of the
energy bench with a supply probe on every gate split that read by consumer, and the cases
below were found with it and with the benches named. Each was run on its shortest bench.
No limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D4
     - OLE opens the output latch a fixed delay after PWR. At ff_hot the losing node was
       below 0.3 V 84 ps after PWR and OLE reached 10% at 106 ps, so a column near balance
       has both stacks conducting while both latch nodes are still high.
     - high
     - None in this change. A trial drove each stack from a detector on the latch nodes,
       whose PMOS takes its gate from one node and its source from the other, and cut each
       keeper while its side was written. A first detector that switched at a fixed level
       opened both stacks near balance at ff_hot (Q moved by 1316 mV in the q_hold bench with
       the probe column 2.8 mV of latch split from its flip point), because the latch's
       metastable level lies below any such trip point. The differential detector held Q
       within 15.0 mV at ff_hot and 9.7 mV at ss_cold with the probe a few mV from its flip
       point, and a read came to 1556 fJ (13.05 uA in the read_current bench). It also raised
       the split left between OUT and OUTB when EQ falls to 242 mV at ss_cold and 182 mV at
       sf_cold, so the model bench's block runs at ss_cold and its slice search at sf_cold
       no longer erased the last decision and gave no figure. The trial was taken back,
       and the output latch waits for the equalizer of D10.
     - CI run of the trial (commit 9544109): q_hold, read_current and residue benches, model
       bench at ss_cold and sf_cold
   * - D5
     - The latch split at the held code is set by a 65 uA cell over the shortest pulse that
       the decoder passes, 255 mV at tt against the 116 mV that the trim rule needs.
     - high
     - None in this change. A trial with the access devices 0.15 by 0.65 um, the pull-ups
       0.3 um long, a full-height WLE and a quarter-row replica brought the split at code 01
       down to 145 mV at tt (trim bench), with read_snm, write_margin, taps_rising and
       detector_margin still met. The kickback then rose to 21.7 mV at ff_hot, because the
       latch stays longer near its common mode and the drawn coupling of each bitline to its
       latch node carries more of the swing. The cell also widened the slice from 2.80 to
       4.18 um. The trial was not taken. The split can come down only after the slice's
       bitline to latch-node coupling is removed.
     - latch_split (pending), kickback bench at ff_hot in the trial
   * - D7
     - The main job ran the access bench at both temperature ends, 7 min a run with the
       controller on transistors, and both runs passed their 10 min limit on a busy machine.
     - medium
     - ``make sim`` runs the main bench, which writes one word and reads it back at tt with
       the controller through d_cosim, in under two minutes of one core, and prints the word
       written, the word read back and the bits read wrong.
     - main bench (``make sim``)
   * - D8
     - Three benches timed out in a CI run on a busy machine, each with a cap of less than
       twice its lone run.
     - high
     - Every cap is at least twice a lone run at its slowest corner (access 20 min, read
       current 25 min, pattern 45 min). The pattern bench keeps ngspice's time-step
       tolerance at 7, which any XSPICE device had cut to 1, saves only the nodes it
       measures, and its controller moves 150 ps after the clock rather than the 1 ns
       default of d_cosim. A lone run takes 16.4 to 19.9 min a corner, against 27 to 32 min
       before, with no bit read wrong at any corner.
     - CI run time and bench times in the README
   * - D10
     - At ss_cold, 135 to 138 mV stood between OUT and OUTB when EQ fell between back-to-back
       reads, about one offset sigma on the bitlines once the precharge let go.
     - high
     - None in this change. The unpowered latch keeps its nodes apart through the header's
       and tail's floating nodes, while the NMOS equalizer, passing mid-supply, is nearly off,
       and a wider equalizer made it worse in hand runs of the trial of D4. A PMOS on each
       latch node, gated by a local inverse of EQ, left under 0.1 mV in a hand run at ss_cold,
       and the slice has no track for it yet. A residue bench, which reads the split between
       OUT and OUTB when EQ falls after a read of the opposite bit, was built with the trial of
       D4 and leaves with it. It gave 242 mV at ss_cold and 182 mV at sf_cold on the trial.
     - residue bench in the CI run of the trial (commit 9544109)
