lyssram
=======

lyssram is a 16-word by 16-bit single-port SRAM hard macro for IHP SG13G2, built from sg13_lv
devices only, for an always-on register file. It runs from 1.08 V to 1.32 V over -40 C to
105 C. Each of the 16 columns has its own sense amplifier, a sample-isolated regenerative
latch: the two latch nodes are equalized, PMOS pass gates sample the bitline split onto the
latch's own capacitance, and only after the pass gates have closed and the word line is down
is the latch powered. The bitlines never see the latch's rail-to-rail swing.

Block diagram
-------------

```
 CLK RST_N CS WE A[3:0] D[15:0]                          TRIM[1:0]
   |                                                        |
 +-v-------------------+  PCH_N WLEN   +-------------------v-+
 | lyssram_ctrl        |  SENSE WREN   | lyssram_phase_gen   |<--> lyssram_delay_line
 | kit cells, on VDDC  |-------------->|  interlocks, DONE   |
 +---------------------+               +--+-------------+----+
   | AQ[3:0]   | DQ[15:0]          WLE  |  ^ RWL        | PCHI_N WRI EQ SMP_N
   v           |                        v  |            | PWR PWR_N OLE
 +-------------+------+  WL0..WL15  +------------------v---------------+
 | lyssram_decoder    |------------>| 16 x lyssram_column              |
 | 4 to 16, drivers,  |             |  16 x lyssram_bitcell            |
 | replica word line  |             |  lyssram_precharge               |--> Q[15:0]
 +--------------------+             |  lyssram_write_driver            |
                                    |  lyssram_sense_amp               |
                                    |  lyssram_output_latch            |
                                    +----------------------------------+
```

The controller is the only logic. It registers the address and the data and issues four
enables from the kit's latch-based clock gates. Everything inside the core (lyssram_core, on
VDD) is sequenced by the phase generator through interlocks that wait for the replica word
line.

Pins
----

| pin | direction | function |
|---|---|---|
| CLK | in | clock; an access starts on the rising edge and the core returns to precharge on the falling edge |
| RST_N | in | reset, active low; holds every core enable off |
| CS | in | chip select, sampled at the rising edge |
| WE | in | write enable, sampled with CS |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| TRIM[1:0] | in | static sense-timing trim; 01 is the code chosen at typical and held at every corner |
| Q[15:0] | out | read data, held until the next read |
| VDD | supply | core, 1.08 V to 1.32 V |
| VDDC | supply | controller |
| VSS | supply | ground |

RST_N asserts the reset-release flag at once and releases it through two flip-flops, and the
clock gates sample the flag while the clock is low. The first access after reset may therefore
start on the third rising edge after RST_N rises. A reset that falls during an access lets that
access finish on its own row.

Results
-------

The figures come from the whole `signoff run` of `.ci/run` on a clean clone of this change
(commit 4a42856), at the corner named, which is the worst one for rows held at every corner.
The column slice is drawn and extracted (capacitance only). A row whose bench holds
lyssram_column simulates that extraction inside the schematic macro, and is marked extracted.
The leaf cells that such a bench uses outside the column, the rows, the timing chain and the
controller, are simulated from their schematics and kit netlists. The model rows compare the
Python model, fitted to block runs at the same corner, with the extracted column.

| row | limit | figure | corner | source |
|---|---|---|---|---|
| function_typical (bits read wrong) | 0 | 0 | tt | extracted |
| function (bits read wrong) | 0 | 0 | every corner | extracted |
| read_access | at most 5 ns | 4.42 ns | ss_cold, 105 C | extracted |
| sa_offset (sigma, before trim) | at most 12 mV | 8.51 mV | tt, 40 samples | schematic |
| kickback | at most 15 mV | 12.52 mV | ff_hot | extracted |
| read_snm | at least 120 mV | 199.4 mV | fs_hot | schematic |
| read_current | at most 10 uA | 13.76 uA, not met | tt | extracted |
| standby | at most 200 nA | 42.9 nA | tt | extracted |
| standby_hot (stretch) | at most 1 uA | 4.20 uA, not met | ff_hot | extracted |
| model_agreement | at most 15% | 3.85% | fs_hot | model against extracted |
| misread (stretch) | at most 1 ppb | 0.106 ppb | tt | model |
| logic_bench (failed checks) | 0 | 0 | register transfer, Icarus | testbench |
| logic_reset (unknown outputs) | 0 | 140, not met | register transfer, Icarus | reset test |
| flow_route | 0 | 0 | routed controller | OpenROAD |
| flow_setup | at least 0 ns | 0.118 ns | fast Liberty corner | OpenROAD |
| flow_hold | at least 0 ns | 0.073 ns | fast Liberty corner | OpenROAD |
| slice_area (stretch) | none | 214.45 um2 | drawn slice | layout |

The project's own rows, from the same run:

| row | limit | figure | corner | source |
|---|---|---|---|---|
| read_snm_mismatch | at least 120 mV | 172.0 mV | fs_hot, worst of 40 samples | schematic |
| write_margin | at least 100 mV | 146.3 mV | sf_cold, worst of 40 samples | schematic |
| trim_code (code chosen less code held) | 0 | 0 | tt | extracted |
| detector_margin | at least 300 mV | 462 mV | ss_cold | extracted |
| q_hold_glitch | at most 100 mV | 22.6 mV | ff_hot | extracted |
| write_release | at least 1 ps | 640 ps | ff_hot | extracted |
| no_reopen | at most 100 mV | 43.1 mV | ff_hot | extracted |
| long_stop_common_mode | at least 90% of VDD | 96.5% | ss_cold | schematic |
| taps_rising | at least 10 ps | 10.81 ps | ff_hot | schematic |
| slice_errors (`signoff/lyssram_slice.toml`) | 0 | 0 | tt, ss_cold, ff_hot | extracted |

Read access is 1.78 ns at its fastest corner, and the kickback is 9.81 mV at its smallest.
The kickback is the peak change of the bitline differential from PWR rising until the latch
nodes are 98% of VDD apart. The lyssram configuration ends in SIGNOFF OPEN, because
read_current and logic_reset fail and stand on the pending list. Its three planted faults
are caught: the bitcell pull-down by read_snm_mismatch (99.9 mV at fs_hot), the sense
amplifier's pair length by model_agreement (33.4% at ff_hot, at three of the five corners)
and the controller's write request without the release flag by logic_bench (761 failed
checks). The slice configuration ends in SIGNOFF PASS, with DRC, LVS, extraction and the
planted track-pitch fault.

`doc/datasheet.rst` is the macro's reference manual, with the pins, the timing, these figures
and their plots.

### Read energy

The energy bench (a `signoff sim` run, not part of CI) feeds each block group of the core from
its own supply and averages two reads of a checkerboard at tt, 1.2 V and 27 C, with trim code
01 and the extracted slice in every column. Each read flips all 16 outputs. The figures below
are from its run on this change.

| block group | energy a read |
|---|---|
| columns: bitcells, precharge, write drivers, sense amplifiers, output latches and Q loads | 680 fJ |
| timing: phase generator, delay line and the seven phase lines | 656 fJ |
| rows: decoder, word line and replica word line | 258 fJ |
| core input buffers | 47 fJ |
| total | 1641 fJ |

The previous build, on the schematic column with estimated wire loads, trim code 00 and a
word line that peaked at 80 to 88% of VDD, drew 1277 fJ a read. Three changes account for the
rise. The decoder was widened so that the word line reaches VDD at every corner (rows, 109 to
258 fJ). The extracted slice carries 85.7 fF of wiring, against the 17 fF of the old
estimates. The tail hold of the sense amplifier adds about 35 fJ, and the 0.5 um pass gates
save about 49 fJ.

The energy_consumers bench splits the same reads by consumer, with every leaf of the column
on its own supply. The drawn slice has one VDD net, so this bench runs the schematic column
with the wiring of the extraction entered as estimates on the column's own nets (the wiring
inside the leaves, about 8.6 fF a column, is left out), and its column figures run about
40 fJ under the energy bench's. Its consumers add up to its supply's own total. The figures
are from its run at tt on commit d982245.

| consumer | energy a read |
|---|---|
| phase generator with its seven lines and the WLE driver | 652 fJ |
| decoder, word line and replica | 260 fJ |
| precharge: bitline restore and the latch nodes recharged through the pass gates | 259 fJ |
| output latches and Q | 209 fJ |
| sense amplifiers | 173 fJ |
| core input buffers | 47 fJ |
| delay line | 38 fJ |
| bitcells and write drivers | 0.1 fJ |
| total | 1637 fJ |

Two trials on the sense path and the cell were run and not taken. The first opened the output
latch from detectors on the latch nodes, cut its keepers while written, took OLE off the
columns and narrowed the sense latch: 1556 fJ a read and 13.05 uA in the read_current bench,
with read access at ss_cold and 105 C rising from 4.42 to 4.72 ns (CI run of commit 9544109).
The sense latch then kept 242 mV of its last decision at ss_cold when EQ fell, and the model
bench gave no figure at two corners. The second weakened the cell to about 40% of its read
current, which brought the latch split at code 01 to 145 mV at tt and a read to 1573 fJ, but
the kickback rose to 21.7 mV at ff_hot. Both are described in `doc/design_notes.rst`, and
the read_current row stays on the pending list with its attempts and an estimate of the floor.

### Run times

Each run takes one core. The figures come from the CI run of commit 4a42856, with up to eight
runs sharing the machine, and are taken from the times of each run's files.

| run | measured | cap |
|---|---|---|
| pattern, one corner (the longest bench) | 16.4 to 19.0 min | 45 min |
| read_current, tt | 9.6 min | 25 min |
| access, one corner and temperature | 5.6 to 6.9 min | 20 min |
| trim, tt | 6.0 min | 15 min |
| standby, one corner | 3.5 to 3.6 min | 30 min |
| q_hold, one corner | 2.2 to 2.3 min | 10 min |
| model, one corner | 1.5 to 1.8 min | 10 min |
| kickback, one corner | 1.3 to 1.5 min | 30 min |
| detector, one corner | 1.1 to 1.3 min | 30 min |
| flow, controller | 1.0 min | 5 min |
| offset, one sample | 0.6 to 0.9 min | 30 min |
| main (`make sim`, not in CI) | 1.7 min alone | 10 min |
| whole CI on 8 cores | 36.9 min wall, about 231 min of one core in the rows' runs | 120 min |

The pattern bench had taken 27 to 32 min a corner. Its controller runs through d_cosim, and
any XSPICE device makes ngspice cut its time-step tolerance from 7 to 1 for the whole circuit,
so the bench now sets it back to 7 as every other macro bench runs, saves only the nodes that
it measures, and keeps its idle cycles to 5 ns. Every cap is at least twice a lone run at the
slowest corner. The planted faults and the slice configuration add a few minutes to the whole
run. On a machine with two cores the rows' runs alone would take about 116 min, so CI there
would run over its 120 minute limit once the build and the faults are counted.

Column slice
------------

![the column slice, drawn on its side](doc/lyssram_column.png)

`layout/lyssram_column.tcl` draws lyssram_column in Magic under the kit's ordinary logic
rules: 16 bitcells, the precharge with its equalizer, the write driver, the sense amplifier and
the output latch. The picture shows it on its side, bitcells on the left. The sense-amplifier
pair is mirrored about its centre line, BL and BLB and OUT and OUTB carry equal wiring (13.24
and 13.27 fF, 3.95 and 3.96 fF, summed by hand from the extracted netlist of a
`signoff run signoff/lyssram_slice.toml --only drawn` on the final drawing), every port is labelled on metal in the top cell, and the wells
and the substrate are tied inside. `make layout` writes the GDS into `build/layout/`, and
`make picture` redraws the picture. The slice is 2.80 um by 76.6 um, 214.45 um2 (slice_area, CI run).

`signoff run` checks the slice in the kit's KLayout DRC and in netgen LVS, and extracts its
capacitance (85.7 fF of wiring, the pex figure of that run). That extraction is what every row with cell lyssram_column
simulates, inside the schematic macro. A second configuration, `signoff/lyssram_slice.toml`,
holds one row on the slice alone: a one written into word 0 and a zero into word 15, both read
back, with every input driven through kit buffers and Q read into a kit flop.

Two of the kit's rules are also measured by the project's own script, `measure/layout_rules.py`,
in `make test`, with the numbers given in the specification. The largest distance from an N+ area
outside a well to a substrate tie (LU.b, at most 20 um) is 4.21 um in the CI run's `make test`, and no line beside a wide
Metal1 to Metal5 or TopMetal2 line is closer than the wide-line spacing.

Trim code
---------

The trim search (`measure/trim.py`, the trim bench) runs each code at tt on the macro and reads
the split at the latch nodes at the end of the sample and the kickback. It chooses the shortest
code that has a neighbour on each side and whose split at tt is at least six offset sigmas
(6 x 12 mV, the limit of sa_offset) plus the kickback, divided by 0.75. The 0.75 is the ratio
of the split at fs_hot, the corner with the smallest split, to the split at tt (0.77), rounded
down. Every macro bench holds the chosen code, and the trim_code row fails if the search and
the benches disagree.

| code | latch split at tt | kickback at tt |
|---|---|---|
| 00 | 178 mV | 12.0 mV |
| 01, chosen | 255 mV | 11.2 mV |
| 10 | 300 mV | 10.6 mV |
| 11 | 337 mV | 10.7 mV |

The figures are from the trim bench at tt on this change, where code 01 leaves a margin of
144 mV over the rule. In a hand run of the trim deck at fs_hot, which is not kept, code 00 split
only 14 mV, because the decoder swallows word-line pulses shorter than about 140 ps there, so
the window cannot be shortened from the held code at that corner.

Crossings
---------

`make crossings` runs the shortest bench of each block once at the crossings of the
specification's ranges that the five corners leave out: ss at 1.08 V and 105 C, ff at 1.32 V
and -40 C, ff at 1.08 V at both temperature ends, fs at 1.08 V and -40 C, sf and fs at 1.32 V,
and the passives against the transistors (res and cap wcs with ff devices at 105 C, bcs with ss
devices at -40 C). `crossings/record.md` keeps every figure that the runs printed, failures
too. It is run outside CI.

The record of this change holds 90 runs, ten benches at nine crossings. One misses: the
project's own taps_rising row gives 9.21 ps at ff, 1.32 V and -40 C, against 10 ps, and stays
listed in `signoff/pending`. The first two runs of the crossings stopped the offset bench at
ss with bcs passives and then at ss, 1.08 V and 105 C. Both were faults of the bench (an
equalize shorter than the macro's and too narrow a second search), and both are described
in `doc/design_notes.rst`.

Getting started
---------------

The build needs ngspice 45, xschem, Magic, netgen, KLayout, Yosys, Icarus Verilog, the IHP
SG13G2 PDK under `PDK_ROOT` and the `signoff` command, which is the sign-off tool of the project. Only a run
whose last line reads SIGNOFF PASS is signed off. `SIGNOFF OPEN` means that every failure is on
the pending list below.

The main job builds the macro, runs the controller's testbench, and writes one word and reads
it back at typical, with the core on transistors and the controller's register-transfer design
through d_cosim. It takes about two minutes of one core and prints the word written, the word
read back and the bits read wrong, and it fails on any bit read wrong:

```
make sim
```

The tests of the project's own scripts and measurements:

```
make test
```

The controller through the kit's stock OpenROAD flow (under `FLOW_HOME`), placed, routed and
timed at the slow and fast corners:

```
make flow
```

The controller's self-checking testbench and reset test in Icarus, and the datasheet's plots
from the output of a whole `signoff run signoff/lyssram.toml`:

```
make ctrl-bench
make plots
```

`.ci/run` installs what is missing, builds everything, runs `signoff run` on each
configuration in `signoff/`, prints `signoff/pending` and ends with `make test`.

Layout of the repository
------------------------

| path | contents |
|---|---|
| `cells/` | leaf cells, xschem schematics |
| `spice/` | column slice, core and top level, hand-written SPICE (the core is typed out by `scripts/core_spice.py`) |
| `rtl/`, `synth/` | controller in SystemVerilog and its Yosys script |
| `model/` | the Python model of the sense amplifier: resolution time, split and misread probability |
| `flow/` | the controller's OpenROAD flow settings, constraints and timing script |
| `benches/` | ngspice benches, the macro-level ones typed out by `scripts/benches.py`, and the controller's SystemVerilog testbench, reference model and reset test |
| `measure/` | measurements written by the project, with tests in `tests/`, and the command benches of the trim search, the model and the flow |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `layout/` | the column slice, drawn by a Magic Tcl script |
| `crossings/` | the configurations of the crossings and their committed record |
| `tests/faults/` | the planted faults, as patches that the sign-off applies to a copy |
| `doc/` | datasheet, design review, design notes, the picture of the slice and the plots |

Open items
----------

`signoff/pending` lists every row that is not met yet and every part that is not built yet,
each with its reason. CI prints it on every run.
