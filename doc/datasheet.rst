lyssram datasheet
=================

lyssram is a 16-word by 16-bit single-port SRAM hard macro for IHP SG13G2, built from sg13_lv
devices only. It is meant for an always-on register file and runs from 1.08 V to 1.32 V over
-40 C to 105 C. A read completes in under 5 ns from the rising clock edge at every corner.

Each of the 16 columns has its own sense amplifier, a sample-isolated regenerative latch.
The two latch nodes are equalized, PMOS pass gates sample the bitline split onto the latch's
own capacitance, and the latch is powered only after the pass gates have closed and the word
line is down. The bitlines never see the latch's rail-to-rail swing. The core sequences
itself through interlocks that wait for a replica word line, so no internal ordering rests on
a race between two synthesized paths.

The macro consists of a controller in the kit's standard cells (lyssram_ctrl, on its own
supply VDDC) and the core (lyssram_core, on VDD): the decoder with its replica word line, the
phase generator with the trimmed delay line, and 16 columns of 16 bitcells with precharge,
write driver, sense amplifier and output latch.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - Clock. An access starts on the rising edge, and the core returns to precharge on the
       falling edge.
   * - RST_N
     - in
     - Reset, active low. Holds every core enable off.
   * - CS
     - in
     - Chip select, sampled at the rising edge.
   * - WE
     - in
     - Write enable, sampled with CS.
   * - A[3:0]
     - in
     - Word address.
   * - D[15:0]
     - in
     - Write data.
   * - TRIM[1:0]
     - in
     - Static sense-timing trim. Tie to 01, the code chosen at typical and held at every
       corner.
   * - Q[15:0]
     - out
     - Read data, held until the next read.
   * - VDD
     - supply
     - Core supply, 1.08 V to 1.32 V.
   * - VDDC
     - supply
     - Controller supply, at the same voltage as VDD.
   * - VSS
     - supply
     - Ground.

Operation
---------

CS, WE, A and D are sampled at the rising edge of CLK. The controller registers the address
and the data, and its four latch-based clock gates issue the core enables PCH_N, WLEN, SENSE
and WREN for the high phase of the clock. A deselected cycle (CS low) leaves the core in
precharge and Q unchanged.

On a read, the word line opens once precharge is off and the registered address has passed
the core's matched delay. The delay line, set by TRIM, closes the word line after the chosen
window, the pass gates close when the replica word line falls, and the latch is then powered
and resolves. The output latch takes the result and drives Q, which holds through writes and
deselected cycles until the next read. On the falling edge the output latch closes, the sense
amplifier is unpowered and equalized, and the bitlines are precharged.

On a write, the write driver pulls BL or BLB low before the word line opens and keeps it low
until the replica word line confirms that the word line has closed after the falling edge.
Precharge turns on only after the write drivers are off.

::

   CLK     ___/~~~~~~~~~~~~~~~~\________________/~~~~~~~~~~~~~~~~\______
   CS,WE   ==X== read ==X=====================X== write =X===============
   A, D    ==X== addr ==X=====================X= addr,data X=============
   WLEN    ___/~~~~~~~~~~~~~~~~\________________/~~~~~~~~~~~~~~~~\______
   SENSE   ___/~~~~~~~~~~~~~~~~\_____________________________________
   WREN    _____________________________________/~~~~~~~~~~~~~~~~\______
   Q       ==== old ==========X===== new (held) ==========================
              |<-- t_access -->|

RST_N asserts the controller's reset-release flag at once and releases it through two
flip-flops, and the clock gates sample the flag while the clock is low. The first access after
reset may therefore start on the third rising edge after RST_N rises. A reset that falls
during an access lets that access finish on its own row. The address and data registers clear
at the second rising edge after the flag falls, when the clock gates have been closed for a
whole cycle, so a reset that falls just ahead of an edge cannot send that edge's access to
word 0.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - VDD, VDDC
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 105 C
   * - Clock period (as simulated)
     - 10 ns
     -
     -
   * - TRIM[1:0]
     -
     - 01
     -

The five sign-off corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V,
105 C), sf_cold (1.08 V, -40 C) and fs_hot (1.08 V, 105 C). The slow and fast corners also
take the kit's worst and best resistor, capacitor and bipolar models.

Results
-------

The figures come from the whole ``signoff run`` of CI on commit 6d1b92a, at the corner named,
which is the worst one for rows held at every corner. Extracted means the capacitance-only
extraction of the drawn column slice in every column, inside the schematic macro; the decoder,
the phase generator, the delay line and the controller are simulated from their schematics
and the kit's cell netlists. Model means the Python model, with its parameters from block runs
at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 20 18

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
   * - Bits read wrong after a write and read pattern (function)
     - 0
     - 0
     - every corner
     - extracted
   * - Read access, clock edge to Q (read_access)
     - at most 5 ns
     - 4.42 ns
     - ss_cold at 105 C
     - extracted
   * - Sense-amplifier offset, sigma before trim (sa_offset)
     - at most 12 mV
     - 8.51 mV
     - tt, 40 samples
     - schematic
   * - Kickback during regeneration (kickback)
     - at most 15 mV
     - 12.52 mV
     - ff_hot
     - extracted
   * - Bitcell read static noise margin (read_snm)
     - at least 120 mV
     - 199.4 mV
     - fs_hot
     - schematic
   * - Supply current, checkerboard read at 10 MHz (read_current)
     - at most 10 uA
     - 13.76 uA, not met
     - tt
     - extracted
   * - Standby current, clock stopped (standby)
     - at most 200 nA
     - 42.9 nA
     - tt
     - extracted
   * - Standby current, hot (standby_hot, stretch)
     - at most 1 uA
     - 4.20 uA, not met
     - ff_hot
     - extracted
   * - Model resolution time against the transistors, 20 mV split (model_agreement)
     - at most 15%
     - 3.85%
     - fs_hot
     - model against extracted
   * - Misread probability of one column at a 60 mV split (misread, stretch)
     - at most 1 ppb
     - 0.106 ppb
     - tt
     - model
   * - Failed checks of the controller testbench (logic_bench)
     - 0
     - 0
     - register transfer
     - Icarus
   * - Unknown controller outputs after reset (logic_reset)
     - 0
     - 140, not met
     - register transfer
     - Icarus
   * - Routing violations of the controller (flow_route)
     - 0
     - 0
     - routed
     - OpenROAD
   * - Setup slack of the controller, 5% derate (flow_setup)
     - at least 0 ns
     - 0.118 ns
     - fast Liberty corner
     - OpenROAD
   * - Hold slack of the controller, 5% derate (flow_hold)
     - at least 0 ns
     - 0.073 ns
     - fast Liberty corner
     - OpenROAD
   * - Area of the column slice (slice_area)
     - reported
     - 214.45 um2
     - drawn
     - layout

The project holds further rows of its own in the same run: the read margin under mismatch
(172.0 mV at fs_hot, at least 120 mV), the write margin under mismatch (146.3 mV at sf_cold,
at least 100 mV), the replica word line's margin over its detector (462 mV at ss_cold), the
glitch on a held Q (22.6 mV at ff_hot), the precharge's wait for the write drivers (637 ps at
ff_hot), the word line after the sample is done (43.1 mV at ff_hot), the sampled common mode
after a long stop (96.5% at ss_cold) and the step between trim taps (10.81 ps at ff_hot). A
second configuration reads the drawn slice alone through kit buffers with 0 errors at tt,
ss_cold and ff_hot.

Read access
-----------

.. image:: access_by_corner.png
   :alt: read access at each corner, at -40 C and at 105 C

The access bench runs three cycles of the whole macro, with the controller on transistors
and the extracted slice in every column, and measures from the rising clock edge to Q at half
of VDD. Each corner is run at both ends of the temperature range. The slowest access is at ss,
1.08 V and 105 C, where the cell read current and the word-line drive are both lowest. The
two temperatures differ by at most 0.18 ns at any corner. The table and the plot are from the
CI run named under Results, with the extracted slice in every column.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Temperature
     - ff, 1.32 V
     - tt, 1.2 V
     - fs and sf, 1.08 V
     - ss, 1.08 V
   * - -40 C
     - 1.78 ns
     - 2.65 ns
     - 3.44 and 3.48 ns
     - 4.40 ns
   * - 105 C
     - 1.96 ns
     - 2.81 ns
     - 3.47 and 3.48 ns
     - 4.42 ns

Read energy and supply current
------------------------------

The energy bench feeds each block group of the core from its own supply and averages two
reads of a checkerboard at tt, 1.2 V and 27 C, with trim code 01 and the extracted slice in
every column. Each read flips all 16 outputs.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Block group
     - Energy a read
   * - Columns: bitcells, precharge, write drivers, sense amplifiers, output latches and Q
       loads
     - 680 fJ
   * - Timing: phase generator, delay line and the seven phase lines
     - 656 fJ
   * - Rows: decoder, word line and replica word line
     - 258 fJ
   * - Core input buffers
     - 47 fJ
   * - Total
     - 1641 fJ

The figures come from a ``signoff sim`` run of the energy bench at tt made before the model,
the controller testbench and the flow were added. No circuit of the core has changed since.
At 10 MHz, 1641 fJ a read is 13.7 uA from 1.2 V, in line with the read_current row.

The read_current row reads a checkerboard at 10 MHz on the core supply, controller excluded.
At 13.76 uA it is 38% over its limit. The timing chain, with seven phase lines across the
width of the macro and the delay line, draws about as much as all 16 columns. The latch split
at code 01 is 255 mV at tt, more than twice the 116 mV that the trim rule asks for, and a cell
with about half the present read current would let a full-height word line split the bitlines
by about 100 mV.

Standby current with the clock stopped is 42.9 nA at tt and 27 C. At ff, 1.32 V and 105 C it
is 4.20 uA, four times the stretch goal of 1 uA. On the previous build, on the schematic
column, the controller drew 1.75 uA of 3.71 uA there.

Sense amplifier
---------------

The sense amplifier samples the bitline split through PMOS pass gates onto its two latch
nodes, which start every read from VDD. The pass gates close when the replica word line falls,
and the latch is then powered (PWR) and regenerates. Its offset is referred to the split that
a cell supplies. In the offset bench a charge step lands on one bitline of the column's own
precharged and equalized pair, so anything that the sense amplifier does to its bitlines
counts as offset.

.. image:: offset_spread.png
   :alt: histogram of the input-referred offset of 40 mismatch samples at tt

Over 40 mismatch samples at tt (offset bench, schematic, CI run named under Results) the
offset has a sigma of 8.51 mV and a mean of -2.31 mV, and the largest sample is -24.5 mV. The
output latch's previous decision moves the flip point by 1.3 mV on average at tt, and by
5.3 mV at ss, 1.08 V and 105 C, a crossing outside the five corners (crossings record).

The model (``model/sense.py``) predicts the resolution time from a split dV as
t0 + tau ln(VDD / (2 dV)), from PWR until the latch nodes are 90% of VDD apart. Its tau and
t0 are fitted at each corner from runs of the sense amplifier and output latch on the
column's drawn loads, at splits of 5, 10, 40 and 80 mV, so the 20 mV point is a prediction.
The model_agreement row compares that prediction with the extracted column read from a 20 mV
split at the same corner.

.. image:: model_resolution.png
   :alt: resolution time against split, model and transistors, at tt and ss_cold

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - tau
     - t0
     - Model at 20 mV
     - Column at 20 mV
     - Error
     - Offset sigma
     - Misread at 60 mV
   * - tt
     - 71.0 ps
     - 270.6 ps
     - 507.5 ps
     - 513.9 ps
     - 1.24%
     - 9.09 mV
     - 0.106 ppb
   * - ss_cold
     - 143.8 ps
     - 362.3 ps
     - 826.8 ps
     - 809.8 ps
     - 2.09%
     - 9.04 mV
     - 0.084 ppb
   * - ff_hot
     - 50.3 ps
     - 209.7 ps
     - 381.8 ps
     - 392.5 ps
     - 2.74%
     - 8.86 mV
     - 0.061 ppb
   * - sf_cold
     - 90.9 ps
     - 294.6 ps
     - 586.2 ps
     - 566.1 ps
     - 3.56%
     - 9.01 mV
     - 0.092 ppb
   * - fs_hot
     - 99.7 ps
     - 369.0 ps
     - 696.2 ps
     - 670.4 ps
     - 3.85%
     - 9.07 mV
     - 0.060 ppb

The input-referred noise estimate is 1.55 to 2.05 mV over the corners. The drawn loads leave
a systematic offset of 0.14 to 1.73 mV, which the misread figure counts against the worse
data value. The plot is drawn from the model bench's output of the same CI run.

The misread probability of one column at a 60 mV split takes the offset sigma from a
sensitivity run of each matched pair (NMOS pair, PMOS pair and pass gates, each device stepped
in threshold, width and length and weighted by the kit's mismatch sigmas), the systematic
offset of the drawn loads against the worse data value, and the input-referred noise of the
sampling network and the powered latch. The noise is an estimate from .noise, because
ngspice has no periodic noise analysis and its devices are silent in transient. A read also
counts as a miss when what is left of the split after offset and noise is too small to
resolve before Q is due, which the model takes as 2.75 ns after PWR (the 5 ns access limit
less 1.85 ns from the clock to PWR and 0.40 ns for the output latch). At 60 mV that term is
negligible at every corner. The sensitivity sigma at tt is 9.09 mV, 7% above the 8.51 mV of
the 40 mismatch samples, which is within the sampling error of 40 samples (about 11%).

Trim
----

TRIM[1:0] selects one of four taps of the delay line, and so the length of the sample
window. The trim search (the trim bench at tt) reads the latch split at the end of the sample
and the kickback for each code on the whole macro. It chooses the shortest code that has a
shorter and a longer neighbour and whose split at tt is at least six offset sigmas (6 x 12 mV,
the limit of the offset row) plus the kickback, divided by 0.75. The 0.75 is the ratio of the
split at fs_hot, the corner with the smallest split, to the split at tt (0.77), rounded down.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25

   * - Code
     - Latch split at tt
     - Kickback at tt
   * - 00
     - 178 mV
     - 12.0 mV
   * - 01 (chosen)
     - 255 mV
     - 11.2 mV
   * - 10
     - 300 mV
     - 10.6 mV
   * - 11
     - 337 mV
     - 10.7 mV

The figures are from the trim bench in the CI run named under Results (extracted slice), where
code 01 leaves a margin of 144 mV over the rule. Every macro bench holds it, and the
trim_code row fails if the search and the benches disagree. The taps_rising row keeps the four
windows at least 10 ps apart. At ff, 1.32 V and -40 C, a crossing outside the five corners,
the smallest step is 9.21 ps, and the windows still rise in order.

Layout
------

.. image:: lyssram_column.png
   :alt: the column slice, drawn on its side, bitcells on the left

The column slice (lyssram_column) is drawn under the kit's ordinary logic rules: 16
bitcells, the precharge with its equalizer, the write driver, the sense amplifier and the
output latch. It is 2.80 um by 76.6 um, 214.45 um2, and is shown on its side. The
sense-amplifier pair is mirrored about its centre line. BL and BLB carry 13.24 and 13.27 fF
of wiring, and OUT and OUTB 3.95 and 3.96 fF. The slice passes the kit's KLayout DRC and
netgen LVS (130 devices) in the slice configuration of the CI run, and its capacitance-only
extraction (85.7 fF of wiring) is what
every row marked extracted simulates, inside the schematic macro. The decoder, the phase
generator, the delay line and the controller are not drawn.

Controller
----------

The controller (``rtl/lyssram_ctrl.sv``) is synthesized by Yosys to the kit's standard cells
and runs on VDDC, which must be at the same voltage as VDD. It holds the address and data
flip-flops, the two reset-release flip-flops and four of the kit's latch-based clock gates.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Check
     - Figure
     - Run
   * - Failed checks of the self-checking testbench (logic_bench)
     - 0
     - ctrl bench, Icarus, 198,990 checks over 4,135 cycles
   * - Unknown outputs after reset (logic_reset)
     - 140, not met
     - ctrl bench, reset test in Icarus
   * - Routing violations (flow_route)
     - 0
     - flow bench, the kit's OpenROAD flow
   * - Worst setup slack, slow and fast corners, 5% derate (flow_setup)
     - 0.118 ns (fast); 0.238 ns (slow)
     - flow bench
   * - Worst hold slack, slow and fast corners, 5% derate (flow_hold)
     - 0.073 ns (fast); 0.189 ns (slow)
     - flow bench

The testbench drives random and directed sequences of CS, WE, A and D from a fixed seed:
power-up in reset with a request held, back-to-back writes and reads, alternating writes and
reads, deselected cycles with the inputs moving, and resets during a write, during a read and
in the low phase. A reference model, written from the cycle behaviour and not from the RTL,
predicts every output, and all six outputs are compared eight times a cycle. AQ and DQ may move
only on a rising edge, so an open word line never moves to another row.

The reset test counts unknown outputs after reset with the clock running and with the clock
stopped low from power-up. AQ and DQ clear only at the second rising edge after reset, so they
are unknown with the clock stopped and between the first two edges with it running, and the
row is not met. The enables are low in both states, so the core stays in precharge and no
access starts.

The flow places and routes the controller with a 10 ns clock and times it at the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, one at a time, with a 5% derate.
Inputs may arrive up to 6 ns after the rising edge and may change at the edge itself. AQ must
reach the core within 973 ps (slow) or 372 ps (fast) of WLEN rising, and DQ within 579 ps or
260 ps of WREN rising. These budgets are the core's matched delay from WLEN to WLE and from WREN
to WRI, less the core's own path from the AQ pin to the row gates and from the DQ pin to the
write driver (phases bench, shortest over -40 C and 105 C at ss and at ff).

Unmet rows
----------

Every row below is printed by every CI run, and each stands on the project's pending list
with its reason and the attempts made.

.. list-table::
   :header-rows: 1
   :widths: 18 14 16 52

   * - Row
     - Limit
     - Figure
     - Reason
   * - read_current
     - at most 10 uA
     - 13.76 uA at tt
     - The read energy is 1641 fJ, of which the timing chain takes 656 fJ and the columns
       680 fJ. The latch split at code 01 is about two and a half times what the sense
       amplifier needs, and a full-height word line over a shorter window needs a cell with
       about half the present read current. Four attempts are recorded.
   * - logic_reset
     - 0 unknown outputs
     - 140 bits
     - AQ and DQ clear only at the second rising edge after reset, so they are unknown with
       the clock stopped from power-up (60 bits) and between the first two edges with it
       running (80 bits). A clear on the first edge let a reset that falls just ahead of an
       edge write word 0. A clear through a latch open while the clock is low made every
       output known, but a reset during a write then moved the still open row and wrote other
       words (14 bits read wrong at tt), so it was withdrawn.
   * - standby_hot (stretch)
     - at most 1 uA
     - 4.20 uA at ff_hot
     - Leakage at ff, 1.32 V and 105 C of the core and the controller together.
   * - taps_rising at ff, 1.32 V, -40 C
     - at least 10 ps
     - 9.21 ps
     - A crossing outside the five corners (crossings record). The taps still rise in
       order.

The latch split at code 01, 255 mV at tt, is also well above the plan's 100 mV. It is not a
row of the specification, but it is the cause of much of the read energy.
