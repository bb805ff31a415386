Design notes
============

Each failure met while the macro was designed is kept here with its cause and its fix. The
runs named are ``signoff sim`` runs of the schematic unless a note says otherwise.

Sense amplifier and output latch
--------------------------------

False pass-gate offset
   The first offset bench started from a DC operating point with both latch nodes near VDD,
   where the NMOS equalizer is off. The nodes kept 130 mV between them and the bench showed a
   pass-gate offset of -5.5 mV that the circuit does not have. The bench now starts from a
   previous decision (OUT low, OUTB high) and equalizes for 1 ns before the read.

Offset in the wrong units
   The split was first applied as a difference of bitline restore levels, which the read
   amplifies by about 1.5 before the latch is powered. The offset was therefore understated.
   The bench now reads the bitline split at PWR at the flip point.

Slow output latch at ss_cold
   With 0.2 um stacks the output latch left Q short of 90% of its swing 2.8 ns after OLE at
   ss_cold. The stacks are 0.3 um and the keeper PMOS is 0.3 um long, so it gives way sooner.

Common mode after a long stop at ss_cold
   With the latch nodes discharged and only 0.14 ns between the start of the sample and the
   release of the precharge, the sampled common mode reached 89.5% of VDD at ss_cold, below
   the 90% row. The precharge needs about 0.17 ns to lift the nodes through the pass gates.
   The phase generator leaves 0.22 ns at tt and 0.37 ns at ss_cold, and the stop bench now
   uses the 0.22 ns gap, which gives 94.5% at ss_cold.

Timing chain
------------

Merged net names
   ngspice folds the case of net names, so a delayed PWR named ``PWR_D`` merged with a stack
   node named ``pwr_d`` and OLE oscillated. Every internal net of the phase generator now has
   a distinct name.

Slow first cut of the phase generator
   The first sizing gave 80 to 200 ps a stage and 1.6 ns from the clock edge to WLE at tt.
   The line drivers were enlarged, WLE was split into a request gate and a NAND3, and the
   write delay before the word line now comes from the gate depth alone (0.43 ns from WRI to
   the word line at tt, against 0.13 ns for the bitline to fall to half).

Word line open for half a nanosecond
   In the first core run the delay line started when the RWL detector tripped, so the
   window held the detector, the tap, the sample-done latch and the whole decoder fall path
   (0.27 ns from WLE to the word line at tt). The word line stayed open about 0.5 ns, the
   bitline split reached 1.07 V at PWR and the columns drew 747 fJ a read, most of it to
   restore one bitline from near ground. The delay line now starts from WLE on reads, so the
   decoder delay appears on both edges and cancels, and the tap pulls WLE down directly. The
   split at PWR fell to 0.23 V at tt with trim code 00.

Slow start of the sample
   The sample was set through an inverted copy of EQ and an NMOS stack, which took 400 ps
   from EQ to SMP_N. The sample stage now senses the EQ line with a PMOS stack, two stages
   in all.

Missed replica pulse
   With a short word-line pulse, a latch that records that RWL rose (SEEN) missed it when it
   was set from the detector output or through a three-device stack against a minimum
   keeper, and the read hung with PWR and OLE low. RWL now drives the device next to the
   output and the keeper is 1 um long. Note that code 00 leaves the word line at 80 to 88%
   of VDD at its peak, so the margin of this latch is small.

Sample end lost behind DONE
   With DONE in the set stack of SEEN, a fast replica could fall just as DONE rose, so
   SMP_N never rose again. RWL is latched during SENSE and DONE acts only in the release
   stack.

Operating point of the core benches at ss_cold
   The kickback bench was still in gmin stepping after 22 minutes at ss_cold. The macro
   benches now skip the operating point. They first ramped the supplies from zero, and with a
   1 ns ramp the energy bench stopped at 1.3 ns with 'timestep too small' in a bench buffer.
   How they start now is in the power-up note below.

Operating point at ss_cold
   The operating point of the phase benches failed with 'timestep too small' in a bench
   buffer at ss_cold. The benches now ramp the supplies from zero in 1 ns and skip the
   operating point, which also shows that every phase comes up idle at power-up.

Controller
----------

Kit cell models in Icarus
   Icarus rejects the timing checks of the kit's standard-cell Verilog. The build strips the
   specify blocks and the delayed nets that they drive before the controller is compiled for
   the pattern bench.

Bridge delays in d_cosim
   The XSPICE bridges default to a 1 ns delay, which moved every controller output by a
   nanosecond. The bridges of the pattern bench set 1 ps and 50 ps edges.

Macro benches
-------------

Every transient ran twice
   In batch mode ngspice runs the deck's ``.tran`` line after the control block, and a
   ``run`` inside the control block repeated it. Each macro bench took twice its time and the
   second pass broke the measures. The control blocks now only set the thread count.

First write lost after reset
   The first access bench wrote at the second edge after RST_N rose, and that write never
   happened. The reset-release flag passes two flip-flops and the clock gate samples it
   while the clock is low, so the first access can start on the third edge after RST_N rises.
   The benches now leave two quiet cycles after reset, and a test of the bench generator
   checks it. The README states the same rule.

Power-up stalls in the kit cells
   With the supplies ramped from zero and no operating point, single runs stopped with
   'timestep too small' on a net between a kit cell and its load: the clock net, a bench
   buffer or a core address input. The failing runs moved from corner to corner with every
   change of the start (the first clock edge from 2 ns to 5 ns, a 1 Tohm shunt from each node
   to ground, steady supplies for the bench drivers and then the controller). With every
   supply steady from the start and the operating point skipped, the first 8 ns of every
   macro bench at every corner that signoff runs (23 runs) passed. The benches now start that
   way, and the shunts (``rshunt=1e12``) stay. They draw a few picoamperes from each node held
   at VDD, about 2.7 nA in all on the standby figure at tt.

Inputs moved back in time
   In the read_current and standby benches every write was lost. Each input changed a
   quarter of its own cycle ahead of the edge, so the first 100 ns cycle moved the inputs
   25 ns back, before the last change of the 10 ns cycle in front of it, and the PWL sources
   ran backwards. Inputs now change a quarter of the previous cycle ahead of the edge, and a
   test checks that every source of every generated deck moves forward in time.

Kickback window
   The kickback first ran from PWR rising to OLE rising, 0.19 ns at tt, which can end before
   the latch has finished, and then took the larger of two instants, OLE rising and the latch
   nodes 90% of the supply apart. An excursion between or after them went unmeasured. The
   figure is now the peak change of the bitline differential from PWR rising until the
   column's latch nodes are 98% of VDD apart, or until the precharge returns or PWR falls if
   either comes first. A first version of the window ran on to the precharge, about 3.7 ns
   after the latch had settled at ff_hot, and read 15.11 mV there. The last 1.9 mV of it was
   bitline drift of about 0.6 mV/ns from the leakage of the unselected cells, the same in
   columns that read 1 and 0, which the latch does not cause. That longer window is still
   printed as kick_to_precharge_mv.

Measures at a measured time
   ngspice refused ``find ... at=t_pwr`` with a time taken by an earlier measure, and refused
   the two-node form ``v(a,b)`` on nets inside the core. The kickback bench now repeats the
   event in each ``find ... when`` and writes the difference with ``par()``.

Read energy
-----------

Read current over its row
   The first cut drew 11.19 uA in the read_current bench at tt, against 10 uA, mostly
   because the word line stayed open 0.5 ns (see the timing chain above). With the delay line
   started by WLE it draws 10.69 uA, and the energy bench gives 1277 fJ a read: 513 fJ in the
   columns, 608 fJ in the timing chain with its lines, 109 fJ in the rows and 47 fJ in the
   core input buffers. A third trial halved the pass gates to 0.5 um, which the sampling from
   VDD allows. It gave 1228 fJ a read, an offset sigma of 9.4 mV over 40 samples at tt and a
   long-stop common mode of 93.2% at ss_cold, but it was not taken into this change because
   the pattern bench had been run at every corner on the 1.0 um gates. The row stays open
   until the phase logic and the line drivers are trimmed.

Long access device alone
   A longer access device barely lowers the cell current, because the short device runs in
   velocity saturation: 0.2 um wide and 0.32 um long it reads 50.5 uA at tt against 64.7 uA
   at 0.13 um (DC runs of the cell). At the minimum width and 0.5 um long it reads 32 uA,
   but with the 0.13 um pull-ups the write margin at sf_cold fell to 8.9 mV over 40 samples
   (write_margin bench). The pull-ups are now 0.3 um long and the access devices 0.15 um by
   0.65 um, which read 26.6 uA at tt and 19.5 uA at fs_hot. The write margin is 210 mV at
   sf_cold and the read SNM 232 mV at fs_hot, each the worst of 40 samples.

Replica word line at a quarter of a row
   The replica path is a dummy row gate on the four high predecode lines, driving a quarter
   of a row's access gates and wire. A first cut took a NAND of the four HIGH_N lines in
   place of the predecode inverter, with every device a quarter of the row's. Its four
   parallel drains and its stack loaded the small REPLICA_HIGH node, RWL peaked at 0.49 V
   at tt and the read hung with SEEN low. Skewed sizes let RWL through at tt but closed it
   230 ps after the word line, and a wider stack left REPLICA_HIGH at 0.73 V at ss_cold,
   where the read hung again. The replica is now a NOR of the four HIGH lines, as deep as a
   row gate. At ss_cold RWL peaks at 1.08 V and falls 36 ps after the word line (detector
   bench), and at ff_hot 3 ps after it.

Narrow sample set stack
   A trial with the sample set stack at 1.2 um in place of 2 um and the equalize driver at
   0.6 um saved 13 fJ a read at tt, but PWR came 160 ps later at ss_cold (detector bench),
   and read_access at ss_cold and 105 C rose to 4.66 ns. Both were returned to their sizes.

Kickback at a smaller split
   With the split at the held code near 117 mV the kickback at tt is 15.3 mV and at fs_hot
   16.6 mV, against 11.2 mV at tt with the 255 mV split. The latch stays longer near its
   common mode before it splits, so more of the swing of both latch nodes reaches the
   bitlines through the pass gates. The kickback row (at most 15 mV) then fails, and the
   trim rule asks for a split of 116.3 mV at tt. With a window 7 ps shorter than the present
   one the split was 130.6 mV at tt with a kickback of 15.1 mV (trim bench), and 118.5 mV at
   ff_hot with a kickback of 21.7 mV (kickback bench). With the present window the held code
   splits the latch by 145.4 mV at tt, with a kickback of 15.3 mV (trim bench).

Cases shown by simulation
-------------------------

Word line reopened by a late WLEN
   The reopen bench lets SENSE fall 0.3 ns before WLEN at the end of a read. With the
   sample-done latch cleared by SENSE alone (a temporary edit, not kept), the word line rose
   again to 1231 mV at tt before the precharge was back on. With the latch cleared only when
   SENSE, WLEN and the delayed WLEN are all low, the word line stays at 15 mV at tt and 34 mV at
   ss_cold.

Latch nodes discharged by a long stop
   The stop bench starts a read with both latch nodes at 0 V. With the pass gates opened only
   after the precharge was off (a temporary edit, not kept), the sampled common mode was 85.6%
   of VDD at tt and the latch split 34 mV for a 40 mV bitline split. With the pass gates
   opened while the precharge is still on, the common mode is 97.7% at tt and the split is
   the same as from mid-supply or larger.

Sample-done clear stack with SENSE on every gate
   A trial planted fault put SENSE on all three gates of the sample-done clear stack, so that
   the latch clears while WLEN is still high. The reopen bench at tt still printed a word-line
   peak of 26 mV. The word-line enable also waits for the delayed WLEN and for the precharge
   to be off, and one of those terms holds the word line down in the present phase generator;
   which one was not traced. The 1231 mV reopening above was measured on an earlier phase
   generator. The trial was dropped as a planted fault, since no row could
   see it, and a bitcell pull-down drawn at the access width stands in its place.

Slice output read while it was still moving
   The slice bench first read Q 0.9 ns after OLE rose. At ss, 1.08 V and 105 C (a crossing,
   extracted slice) Q took 767 ps from OLE to half supply and was read at 0.43 V on its way
   down, which the half-supply threshold still counted as a 0. The bench now reads Q 0.4 ns
   after OLE falls, from the value that the output latch holds, and prints 2 mV there.

Column slice layout
-------------------

Bare diffusion between gates of two widths
   A trial with 0.5 um data transistors beside 0.3 um enable transistors in one device strip
   broke Act.c and Gat.d where the diffusion stepped down between the gates. The script now
   draws that diffusion as tall as the wider gate, keeps the step 0.07 um from the narrower
   gate, and makes the shared diffusion 0.30 um long so that the wider gate keeps its 0.23 um
   extension. Trials with pass gates of 0.5 um, tails of 0.2 and 0.4 um, keepers of 0.3 um and
   data of 0.5 um beside enables of 0.3 or 0.5 um all passed DRC and LVS.

OLE between the data tracks
   Moving the OLE track between the two data tracks, at 0.40 um pitch, put the corners of its
   poly contact pads 0.156 um apart, under the 0.18 um of Gat.b. The OLE poly contacts were
   moved 0.1 um outward.

OUT and OUTB loaded alike in total but not in kind
   After the tail pull-up was added, OUT and OUTB had equal total wiring but coupled unequally
   to the tail (0.115 fF apart), the head drain and OLE. Equal metal-2 lengths for OUT and
   OUTB, OLE between the data tracks and a mirror stub on the head-drain jog bring the totals
   to 3.947 and 3.958 fF and the tail difference to 0.024 fF (extracted slice). A difference of
   0.056 fF to the head drain remains, because one cross-coupling track lies nearer the pair and
   the other nearer the pull-ups. The sa_offset row runs on the schematic cell, so this bias is
   not simulated.

A false comment in the planted layout fault
   The first header of the track-pitch fault called 0.40 um the Metal1 pitch, which is 0.42 um
   in the kit. The header now says what the slip does: the two tracks sit 0.40 um apart by
   metal-1 line and space alone, and the 0.30 um poly contact pads under them come 0.10 um
   apart, against the 0.18 um of Gat.b.

Bitlines of a wider bitcell
   The longer access devices and pull-ups widen the bitcell from 2.80 um to 4.18 um. The
   sense amplifier's pull-up strip, whose end contacts land on the bitlines, then no longer
   reached them: KLayout found ten rules broken in the periphery and LVS shorted Q to VSS.
   The array's bitlines and supplies now jog onto the periphery's own pitch in a 1 um band
   under the array, supplies first, so that each bitline keeps clear of its neighbour.

Closing the corners
-------------------

Runt word line
   With the first decoder the rising path was slower than the falling path, so each WLE
   pulse lost about 65 ps in the decoder. The word line peaked at 85% of VDD at tt and 72% at
   fs_hot, where the slow PMOS made it worse, and the fs_hot split was 57 mV. The decoder and
   the WLE driver were widened and balanced until the word line reached VDD at every corner.

Narrow pulses swallowed by the decoder
   The decoder passes no WLE pulse shorter than about 110 ps at tt and 140 ps at fs_hot (a
   103 ps pulse gave a word line of 0.02 V at tt, a 136 ps pulse 0.76 V at fs_hot). This sets
   the shortest full-height window. Two fixed load units in the delay line put code 01 above
   it at every corner. Code 00 at fs_hot still splits only 14 mV, reads 8 bits wrong and holds
   the sample until the falling clock edge, so the trim cannot shorten the window from the
   held code at that corner.

Split above the plan
   With the present cell current, a full-height window of about 130 ps splits the latch by
   247 mV at tt, against the plan's 100 mV, and the code steps are 40 to 75 mV apart. A split
   near 100 mV needs a cell read current about half the present one (a weaker access device),
   which would also lower the read current of the macro. The access device is now 0.65 um
   long (see the long access device under read energy).

Offset bench memory quantized
   With 11 bisection trials over 2 fF either way, the shift between the two previous
   decisions came in steps of 0.107 mV, and one seed read -0.47 mV. The bisection now runs 14
   trials and then 10 more around the first answer, about 0.03 mV apart.

q_hold stalled at ss_cold
   The q_hold bench stopped with "timestep too small" at 3.56 ns in the bench buffer of AQ0,
   with a 0.1 ns maximum step. It runs with a 0.05 ns step, and a 1 ps print step gives the
   same figure.

q_hold read a drawn column as zero
   The bench first measured its reference split on drawn column 2, whose inner nets do not keep
   their schematic names, and the measure read 0 without an error. The split is now measured on
   column 0 alone, which the bench builds from the schematic with its imbalance.

Offset bench equalized for 1 ns only
   At the crossings the offset bench failed at ss_cold and at ss with bcs passives: after a
   previous 1 the flip point moved more than the second search's range of about 5 mV. The
   bench held EQ for 1 ns, after which the 0.2 um equalizer had left 67 mV between the latch
   nodes at ss_cold, 1.08 V and -40 C (5 uV at tt). The pass gates then drew unequal charge
   from the bitlines and the sampled split was 23 mV with no input. In the macro EQ is held
   for the low half of the clock, about 5 ns at a 10 ns cycle, so the bench now holds it
   4 ns. With 4 ns the equalizer leaves 0.4 mV at ss_cold, the bench finds no offset there on
   nominal devices and a shift of 1.78 mV between the two previous decisions. The tail hold is
   slow at ss_cold as well: the tail is at 0.68 V when the precharge lets go and at 1.10 V at
   the end of the sample, and the drift it puts on the bitlines is 1.05 mV.

Memory of the last decision at ss, 1.08 V and 105 C
   With EQ held as in the macro, the offset bench still failed at ss, 1.08 V and 105 C (a
   crossing): the equalizer left nothing between the latch nodes, but the flip point after a
   previous 1 lay more than 0.1 fF of coupling (about 4.6 mV) from the flip point after a
   previous 0. The second search now spans 0.3 fF either side of the first answer. It measures a
   shift of 5.28 mV there, against 1.3 mV at tt, so a single read at that crossing carries a
   bias of about 2.6 mV from the previous decision. The latch resolves in 741 ps there.

Held window swallowed at fs_hot
   With the fixed load taken out of the delay line and the 3.6 um WLE driver, the held code
   split the latch by 84 mV at tt but only 24 mV at fs_hot, because WLE peaked at 88% of VDD
   and the decoder passed only part of the narrower pulse. A 5 um driver still left WLE at
   89 to 92% of VDD at tt, ff_hot and fs_hot. The series PMOS of the WLE driver are now
   6.5 um and the WLE gates of the high predecode 0.8 and 1.3 um, so WLE reaches VDD within
   the window, and the split at the held code rose to 171 mV at tt and 146 mV at fs_hot. The
   window was then shortened by a trim stage of 0.8 um and a WLE pull-down of 1.7 um. Load
   units scaled to 0.76 um left the smallest step between taps at 6.7 ps at ff_hot (taps
   bench), so the units are 1.14 um wide and their switches 0.9 and 1.8 um, which gives
   10.7 ps. With a 1.92 um pull-down code 01 split 114 mV at tt, but code
   00 then left RWL under the trip point of the seen latch, the read hung and the trim
   search had no figure for that code. A trial that widened the PMOS of the delay-line start to
   2 um, so that the delay line started ahead of WLE, left the latch split near zero and
   read 8 bits wrong at tt, and was dropped.

Model
-----

Wiring counted twice in the block runs
   The first block runs loaded the schematic sense amplifier, whose devices carry the kit's
   allowance for wiring in their overlap capacitance (pre_layout=1), with the extracted wire
   capacitors as well. At sf_cold the block resolved a 20 mV split in 651 ps with the loads
   lumped to ground and 677 ps with each capacitor between its own nets, against 567 ps for
   the extracted column. The block runs now take the drawn diffusions and pre_layout=0 from the
   matching extracted devices and keep every extracted capacitor between the nets that it
   joins, which gave 597 ps.

Balance point moved by the last decision
   At ss_cold the split at the end of the sample was -6.3 mV with no input, because the
   equalizer leaves part of the previous decision, and a fit run aimed at 5 mV came out at
   0.002 mV. The model bench now measures the split with no input first and places every fit
   and sensitivity run relative to that balance point.

Word line of the slice still open at the sample end
   The slice runs first drove the weak word line from a kit buffer on the low supply, which
   was too slow to close it before the sample ended. At tt the bitlines split by 20 mV but the
   latch nodes held 11.5 mV, and the model read 5.9% fast. At ss_cold a 70 ps pulse never rose.
   The word line now comes from an inverter on the low supply driven by a full-swing input, so
   it opens before the precharge lets go and closes before the sample ends, as in the macro.
   The error at tt fell to 1.2%.

A balanced fit point never resolved
   Under the planted pair-length fault at ss_cold a sensitivity run held at the balance point
   did not resolve within the run, and its failed timing measure voided the whole deck. Only
   the fit runs are timed now.

ngspice details met in the model bench
   ``.noise`` needs an AC value on its input source. A vector made with ``let`` during a run
   is lost at ``destroy all`` unless it was first declared in the constant plot. A batch deck
   with no analysis reports that no simulation ran, so the noise deck carries a ``.op``.

Controller flow
---------------

Derate in two commands
   ``set_timing_derate -early 0.95 -late 1.05`` stopped the flow with STA-0110, because
   OpenSTA takes one of the two in each command. The constraints give two commands.

Data late against the write enable at the slow corner
   The first routed controller delivered DQ 0.357 ns after WREN at the slow corner, against a
   budget of 335 ps taken from the core at ff_hot. A fast corner's budget had been applied to
   the slow controller, and the flow's output buffers added their own delay. The outputs now
   have no buffers of their own (BUFFER_PORTS_ARGS = -inputs), and each timing corner takes
   the matched delay of its own process and supply.

The fastest ff is the cold one
   The core's matched delay at ff is shortest at -40 C (292 ps), not at ff_hot (335 ps), so
   the phases bench is run at both temperature ends for the budget.

Flow metrics report skipped
   CS gates the clock ahead of the reference pins of AQ and DQ, and the flow's own
   ``report_checks -from`` is known to hang on such a design, so the flow runs with
   SKIP_REPORT_METRICS = 1. A run without it was not tried.

Controller reset with the clock stopped
   AQ and DQ clear only on a rising edge, so with RST_N low and the clock stopped low from
   power-up they stay unknown (60 bits over the three samples of the reset test). A clear
   through a latch open while CLK is low made every output known, but the core closes a write's
   word line only after WLEN falls. A reset during a write to word 6 then cleared the address at
   the falling edge and moved the still open row through word 4 to word 0, and the pattern
   bench at tt read 14 bits wrong. The clear was returned to the rising edge, the controller
   bench now checks that AQ and DQ move only on a rising edge, and logic_reset stays unmet.

Reset racing a write edge
   AQ and DQ cleared at a rising edge whenever RST_N was low there, while the clock gates see
   the reset only through the flag's clear, an AND gate and the gate latch's setup. In a
   transistor run of the synthesized controller at ss_cold, RST_N falling 0.25 to 0.45 ns
   before a write edge fired WLEN and WREN on address 0 with data 0. The address and data now
   clear only when the flag is low and was low at the edge before. The run also showed WREN
   firing without WLEN for RST_N 0.6 ns before the edge, because the write request is one AND
   deeper than the access request. The address is right in that case, and it was left alone.
