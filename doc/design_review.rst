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
     - offset bench (sa_offset); the model comparison is covered later
   * - R3
     - Clock gates fed from registered CS and WE pulse one cycle late, so every access lands
       on the next address.
     - high
     - Each clock gate takes the unregistered request and its own latch registers it.
     - pattern bench; the controller bench is covered later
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
     - pattern bench (reset during a write); the reset test of the controller bench is
       covered later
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
       WREN at both timing corners.
     - not built yet, listed as pending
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
