"""Type out the macro-level benches: clocked sequences of writes and reads as PWL sources."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import core_spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
WORDS = 16
BITS = 16
TRIM_CODE = 1
# sense-amplifier offset sigma assumed by the trim, the limit of the sa_offset row
OFFSET_SIGMA_MV = 12
SIGMAS = 6
EDGE = 50e-12
# the first edge leaves the core 5 ns to settle from power-up
START = 5e-9

# distinct words whose 16 bit columns also differ; each even word is followed
# by its complement, so every data bit flips between those two writes
COLUMN_CODES = [0x0F, 0x33, 0x55, 0x17, 0x2B, 0x4D, 0x71, 0x8E,
                0x1E, 0x3C, 0x5A, 0x66, 0x96, 0xA9, 0xC3, 0xE8]


def pattern_words():
    words = []
    for pair in range(WORDS // 2):
        word = sum(((COLUMN_CODES[bit] >> pair) & 1) << bit for bit in range(BITS))
        words += [word, word ^ 0xFFFF]
    return words


def check_pattern(words):
    columns = [tuple((word >> bit) & 1 for word in words) for bit in range(BITS)]
    assert len(set(words)) == WORDS, "words repeat"
    assert len(set(columns)) == BITS, "bit columns repeat"


def cycle(kind="idle", address=0, data=0, period=10e-9, reset=False, reset_at=None):
    return {"kind": kind, "address": address, "data": data, "period": period,
            "reset": reset, "reset_at": reset_at}


class Timeline:
    """Input levels for each pin, changed a quarter period ahead of each rising edge."""

    def __init__(self, cycles):
        self.cycles = cycles
        self.edges = []
        self.levels = {}
        time = START
        for index, step in enumerate(cycles):
            # inputs move a quarter of the previous period ahead of the edge, so a long
            # cycle never moves them back before the last change
            setup = time - cycles[index - 1]["period"] / 4 if index else 0.0
            self.edges.append(time)
            self.set("RST_N", setup, 0 if step["reset"] else 1)
            if step["reset_at"] is not None:
                self.set("RST_N", time + step["reset_at"], 0)
            self.set("CS", setup, int(step["kind"] != "idle"))
            self.set("WE", setup, int(step["kind"] == "write"))
            if step["kind"] != "idle":
                for bit in range(4):
                    self.set(f"A{bit}", setup, (step["address"] >> bit) & 1)
            if step["kind"] == "write":
                for bit in range(BITS):
                    self.set(f"D{bit}", setup, (step["data"] >> bit) & 1)
            time += step["period"]
        self.stop = time

    def set(self, pin, time, level):
        self.levels.setdefault(pin, []).append((time, level))

    def pwl(self, pin):
        points = ["0 0"]
        level = 0
        for time, new in self.levels.get(pin, []):
            if new == level:
                continue
            points += [f"{time * 1e9:.4f}n {{{level_expr(level)}}}", f"{(time + EDGE) * 1e9:.4f}n {{{level_expr(new)}}}"]
            level = new
        return " ".join(points)

    def clock(self):
        points = ["0 0"]
        for edge, step in zip(self.edges, self.cycles):
            fall = edge + step["period"] / 2
            points += [f"{edge * 1e9:.4f}n 0", f"{(edge + EDGE) * 1e9:.4f}n {{vdd}}",
                       f"{fall * 1e9:.4f}n {{vdd}}", f"{(fall + EDGE) * 1e9:.4f}n 0"]
        return " ".join(points)


def level_expr(level):
    return "vdd" if level else "0"


def sources(timeline, pins, supply):
    lines = ["* bench inputs through kit buffers"]
    for pin in pins:
        wave = timeline.clock() if pin == "CLK" else timeline.pwl(pin)
        lines.append(f"vsource_{pin.lower()} {pin}_SOURCE 0 pwl({wave})")
        lines.append(f"xdrive_{pin.lower()} {pin} {pin}_SOURCE {supply} 0 sg13g2_buf_1")
    return lines


def trim_ties(supply, code=None):
    code = TRIM_CODE if code is None else code
    lines = ["* trim code held static"]
    for bit in range(2):
        level = "vdd" if (code >> bit) & 1 else "0"
        lines.append(f"vsource_trim{bit} TRIM{bit}_SOURCE 0 {{{level}}}")
        lines.append(f"xdrive_trim{bit} TRIM{bit} TRIM{bit}_SOURCE {supply} 0 sg13g2_buf_1")
    return lines


def output_loads(supply):
    lines = ["* each output drives one flip-flop input and 5 fF of wire"]
    for bit in range(BITS):
        lines.append(f"xload_q{bit} QLOAD{bit} QLOAD_N{bit} 0 Q{bit} {supply} {supply} 0 sg13g2_dfrbp_1")
        lines.append(f"cwire_q{bit} Q{bit} 0 5f")
    return lines


INPUT_PINS = ["CLK", "RST_N", "CS", "WE"] + [f"A{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(BITS)]
CORE_PINS = [f"AQ{bit}" for bit in range(4)] + [f"DQ{bit}" for bit in range(BITS)] + ["PCH_N", "WLEN", "SENSE", "WREN"]
BUS = {
    "A": " ".join(f"A{bit}" for bit in range(4)),
    "D": " ".join(f"D{bit}" for bit in range(BITS)),
    "Q": " ".join(f"Q{bit}" for bit in range(BITS)),
    "AQ": " ".join(f"AQ{bit}" for bit in range(4)),
    "DQ": " ".join(f"DQ{bit}" for bit in range(BITS)),
}
KIT_CELLS = ".include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CORE_FILES = [".include $ROOT/spice/lyssram_buffer.spice", ".include $ROOT/spice/lyssram_core.spice"]
TOP_FILES = CORE_FILES + [".include $ROOT/spice/lyssram.spice", ".include $ROOT/build/ctrl/lyssram_ctrl.spice"]


# every supply is steady from the start and the run skips the operating point, which does
# not converge for the whole core at ss_cold, so each latch comes up from its power-up
# state before the first edge. Supplies ramped from zero stalled now and then with a
# timestep too small in kit cells whose inputs sat low
def supplies():
    return ["vcore VDD 0 {vdd}", "vcontrol VDDC 0 {vdd}", "vbench VBENCH 0 {vdd}"]


def top_instance():
    return [f"xdut CLK RST_N CS WE {BUS['A']} {BUS['D']} TRIM0 TRIM1 {BUS['Q']} VDD VDDC 0 lyssram"]


def header(title, files):
    return [title, KIT_CELLS] + files + [""] + supplies() + [""]


def reads_checked(timeline, expected, first_read, label):
    """Measures that sample Q just before the next rising edge and count wrong bits."""
    lines = []
    totals = []
    for index, (cycle_index, word) in enumerate(expected):
        sample = timeline.edges[cycle_index + 1] - 0.5e-9
        terms = []
        for bit in range(BITS):
            name = f"{label}{index}_q{bit}"
            lines.append(f".meas tran {name} find v(Q{bit}) at={sample * 1e9:.4f}n")
            want = (word >> bit) & 1
            test = f"{name} > vdd/2" if want else f"{name} < vdd/2"
            terms.append(f"({test} ? 0 : 1)")
        lines.append(f".meas tran {label}{index}_wrong param='{' + '.join(terms)}'")
        totals.append(f"{label}{index}_wrong")
    return lines, totals


def access_deck():
    words = [0xA5C3, 0x5A3C]
    # the first access may start on the third edge after reset; the quiet cycles are short to save time
    quiet = 5e-9
    cycles = [cycle(reset=True, period=quiet), cycle(period=quiet), cycle(period=quiet),
              cycle("write", 2, words[0]), cycle("write", 9, words[1]),
              cycle("read", 2), cycle("read", 9), cycle("read", 2)]
    timeline = Timeline(cycles)
    lines = header("lyssram read access, clock edge to output", TOP_FILES)
    lines += sources(timeline, INPUT_PINS, "VBENCH") + trim_ties("VBENCH") + output_loads("VBENCH")
    lines += [""] + top_instance() + [""]

    # the reads of cycles 6 and 7 each flip every output
    names = []
    for read in (6, 7):
        edge = timeline.edges[read]
        for bit in range(BITS):
            rising = (words[1 if read == 6 else 0] >> bit) & 1
            name = f"t_r{read}_q{bit}"
            lines.append(f".meas tran {name} trig v(CLK) val='vdd/2' rise=1 td={(edge - 1e-9) * 1e9:.4f}n "
                         f"targ v(Q{bit}) val='vdd/2' {'rise' if rising else 'fall'}=1 td={(edge - 1e-9) * 1e9:.4f}n")
            names.append(name)
    lines.append(f".meas tran t_access_s param='{nested('max', names)}'")
    lines.append(".meas tran t_access_ns param='t_access_s * 1e9'")

    # the clock gate's delay, which the benches that run the controller through d_cosim copy
    window = f"td={(timeline.edges[3] - 1e-9) * 1e9:.4f}n"
    lines.append(f".meas tran t_enable_s trig v(CLK) val='vdd/2' rise=1 {window} "
                 f"targ v(xdut.WLEN) val='vdd/2' rise=1 {window}")
    lines.append(".meas tran t_enable_ps param='t_enable_s * 1e12'")
    lines += control(timeline.stop, "0.1n")
    return "\n".join(lines) + "\n"


# The controller's register-transfer design stands in for its kit cells through d_cosim. Its
# outputs change this long after CLK crosses 70% of the supply, which with the output bridge's
# edge and the kit buffer behind it puts each enable at mid-supply when the synthesized
# controller's clock gates do at tt (access bench, t_enable_ps).
COSIM_DELAY = 150e-12

# With an XSPICE device in the deck ngspice cuts trtol from 7 to 1 for the whole circuit, and
# the pattern bench ran twice as long per nanosecond as the benches without one. xtrtol keeps
# the 7 of those benches.
COSIM_SETTINGS = ["set xtrtol=7"]


def cosim_controller():
    lines = [
        "* controller register-transfer design through d_cosim",
        f".model controller d_cosim simulation=\"ivlng\" sim_args=[\"$ROOT/build/ctrl/lyssram_ctrl.vvp\"] "
        f"delay={COSIM_DELAY * 1e12:g}p",
        ".model to_digital adc_bridge(in_low='vdd*0.3' in_high='vdd*0.7' rise_delay=1p fall_delay=1p)",
        ".model to_analog dac_bridge(out_low=0 out_high='vdd' t_rise=50p t_fall=50p)",
    ]
    digital_in = " ".join(f"{pin}_DIGITAL" for pin in INPUT_PINS)
    digital_out = " ".join(f"{pin}_DIGITAL" for pin in CORE_PINS)
    lines.append(f"abridge_in [{' '.join(f'{pin}_BENCH' for pin in INPUT_PINS)}] [{digital_in}] to_digital")
    lines.append(f"acontroller [{digital_in}] [{digital_out}] controller")
    lines.append(f"abridge_out [{digital_out}] [{' '.join(f'{pin}_LEVEL' for pin in CORE_PINS)}] to_analog")
    lines.append("* controller outputs reach the core through kit buffers on the controller supply")
    for pin in CORE_PINS:
        lines.append(f"xdrive_{pin.lower()} {pin} {pin}_LEVEL VDDC 0 sg13g2_buf_1")
    for pin in ("PCH_N", "WLEN", "SENSE", "WREN"):
        lines.append(f"cwire_{pin.lower()} {pin} 0 3f")
    return lines


def bench_sources(timeline):
    """The bench's input waves, straight into the controller's input bridge."""
    lines = []
    for line in sources(timeline, INPUT_PINS, "VBENCH"):
        if line.startswith("vsource_"):
            name, node, wave = line.split(" ", 2)
            lines.append(f"{name} {node.replace('_SOURCE', '_BENCH')} {wave}")
    return lines


def cosim_core(title, timeline):
    lines = header(title, CORE_FILES) + cosim_controller() + [""]
    lines += bench_sources(timeline) + trim_ties("VBENCH") + output_loads("VBENCH")
    lines += ["", f"xcore {BUS['AQ']} {BUS['DQ']} PCH_N WLEN SENSE WREN TRIM0 TRIM1 {BUS['Q']} VDD 0 lyssram_core", ""]
    return lines


# the largest step of the pattern bench; the core idles for most of each cycle, and every edge
# and event still sets its own time point
PATTERN_STEP = "0.5n"


def saved(nodes):
    # only what the measures read, so each time point stores a few vectors
    return [".save " + " ".join(f"v({node})" for node in nodes)]


def pattern_deck():
    words = pattern_words()
    check_pattern(words)
    # idle cycles only need their edges, so they are short
    quiet = 5e-9
    cycles = [cycle(reset=True, period=quiet), cycle(period=quiet), cycle(period=quiet)]
    cycles += [cycle("write", address, words[address]) for address in range(WORDS)]
    # reset falls in the middle of a write to word 6, with the word line open
    interrupted = 6
    cycles.append(cycle("write", interrupted, words[interrupted] ^ 0xFFFF, reset_at=2.5e-9))
    cycles += [cycle(reset=True, period=quiet), cycle(period=quiet), cycle(period=quiet)]
    first_read = len(cycles)
    cycles += [cycle("read", address) for address in range(WORDS)]
    # the last read is sampled just before this edge
    cycles.append(cycle(period=1e-9))
    timeline = Timeline(cycles)

    lines = cosim_core("lyssram pattern, 16 distinct words written and read back, reset during a write", timeline)
    expected = [(first_read + address, words[address]) for address in range(WORDS) if address != interrupted]
    checks, totals = reads_checked(timeline, expected, first_read, "read")
    lines += checks
    lines.append(f".meas tran errors param='{' + '.join(totals)}'")
    lines += write_release(timeline)
    lines += saved([f"Q{bit}" for bit in range(BITS)] + ["xcore.WRI", "xcore.PCHI_N"])
    lines += control(timeline.stop, PATTERN_STEP, COSIM_SETTINGS)
    return "\n".join(lines) + "\n"


def main_deck():
    address = 5
    word = 0xA5C3
    quiet = 5e-9
    cycles = [cycle(reset=True, period=quiet), cycle(period=quiet), cycle(period=quiet),
              cycle("write", address, word), cycle("read", address), cycle(period=1e-9)]
    timeline = Timeline(cycles)
    lines = cosim_core("lyssram main job, one word written and read back", timeline)

    checks, totals = reads_checked(timeline, [(4, word)], 4, "read")
    lines += checks
    lines.append(f".meas tran errors param='{' + '.join(totals)}'")
    lines.append(f".meas tran word_written param='{word}'")
    bits = [f"{1 << bit} * (read0_q{bit} > vdd/2 ? 1 : 0)" for bit in range(BITS)]
    lines.append(f".meas tran word_read param='{' + '.join(bits)}'")
    window = f"td={(timeline.edges[3] - 1e-9) * 1e9:.4f}n"
    lines.append(f".meas tran t_enable_s trig v(CLK_BENCH) val='vdd/2' rise=1 {window} "
                 f"targ v(WLEN) val='vdd/2' rise=1 {window}")
    lines.append(".meas tran t_enable_ps param='t_enable_s * 1e12'")
    lines += saved([f"Q{bit}" for bit in range(BITS)] + ["CLK_BENCH", "WLEN"])
    lines += control(timeline.stop, PATTERN_STEP, COSIM_SETTINGS)
    return "\n".join(lines) + "\n"


def write_release(timeline):
    """Measures from WRI falling to PCHI_N falling after each full write, so the precharge follows the drivers."""
    lines = []
    gaps = []
    for index, (edge, step) in enumerate(zip(timeline.edges, timeline.cycles)):
        if step["kind"] != "write" or step["reset_at"] is not None:
            continue
        window = f"td={(edge + step['period'] / 2) * 1e9:.4f}n"
        lines.append(f".meas tran wri_off{index} when v(xcore.WRI)='vdd/2' fall=1 {window}")
        lines.append(f".meas tran pch_on{index} when v(xcore.PCHI_N)='vdd/2' fall=1 {window}")
        lines.append(f".meas tran release{index} param='pch_on{index} - wri_off{index}'")
        gaps.append(f"release{index}")
    lines.append(f".meas tran write_release_ps param='1e12 * {nested('min', gaps)}'")
    return lines


def read_current_deck():
    words = [0x5555, 0xAAAA]
    fast = 10e-9
    slow = 100e-9
    cycles = [cycle(reset=True), cycle(), cycle(), cycle("write", 0, words[0]), cycle("write", 1, words[1]),
              cycle(period=slow)]
    first_read = len(cycles)
    cycles += [cycle("read", index % 2, period=slow) for index in range(5)] + [cycle()]
    timeline = Timeline(cycles)
    lines = header("lyssram supply current reading a checkerboard at 10 MHz", TOP_FILES)
    lines += sources(timeline, INPUT_PINS, "VBENCH") + trim_ties("VBENCH") + output_loads("VBENCH")
    lines += [""] + top_instance() + [""]

    # the first read only sets the outputs, the next four each flip all of them
    start = timeline.edges[first_read + 1] - 1e-9
    stop = start + 4 * slow
    lines.append(f".meas tran i_vdd_a avg i(vcore) from={start * 1e9:.4f}n to={stop * 1e9:.4f}n")
    lines.append(".meas tran i_vdd_ua param='-i_vdd_a * 1e6'")
    lines.append(f".meas tran i_vddc_a avg i(vcontrol) from={start * 1e9:.4f}n to={stop * 1e9:.4f}n")
    lines.append(".meas tran i_vddc_ua param='-i_vddc_a * 1e6'")
    expected = [(first_read + index, words[index % 2]) for index in range(1, 5)]
    checks, totals = reads_checked(timeline, expected, first_read, "read")
    lines += checks
    lines.append(f".meas tran errors param='{' + '.join(totals)}'")
    lines += control(timeline.stop, "1n")
    return "\n".join(lines) + "\n"


def standby_deck():
    cycles = [cycle(reset=True), cycle(), cycle(), cycle("write", 3, 0x1234), cycle("read", 3), cycle(period=1e-6)]
    timeline = Timeline(cycles)
    lines = header("lyssram standby current, clock stopped low", TOP_FILES)
    lines += sources(timeline, INPUT_PINS, "VBENCH") + trim_ties("VBENCH") + output_loads("VBENCH")
    lines += [""] + top_instance() + [""]
    stop = timeline.stop
    lines.append(f".meas tran i_core_a avg i(vcore) from={(stop - 200e-9) * 1e9:.4f}n to={stop * 1e9:.4f}n")
    lines.append(f".meas tran i_control_a avg i(vcontrol) from={(stop - 200e-9) * 1e9:.4f}n to={stop * 1e9:.4f}n")
    lines.append(".meas tran i_vdd_na param='-(i_core_a + i_control_a) * 1e9'")
    lines.append(".meas tran i_core_na param='-i_core_a * 1e9'")
    lines.append(".meas tran i_control_na param='-i_control_a * 1e9'")
    lines += control(stop, "5n")
    return "\n".join(lines) + "\n"


def enable_waves(timeline, delay=0.3e-9):
    """Core inputs shaped as the controller gives them: pulses for the high phase, registers at the edge."""
    waves = {}

    def add(pin, time, level):
        waves.setdefault(pin, []).append((time, level))

    for edge, step in zip(timeline.edges, timeline.cycles):
        kind = step["kind"]
        fall = edge + step["period"] / 2
        pulses = {"PCH_N": kind != "idle", "WLEN": kind != "idle", "SENSE": kind == "read", "WREN": kind == "write"}
        for pin, on in pulses.items():
            if on:
                add(pin, edge + delay, 1)
                add(pin, fall + delay, 0)
        if kind != "idle":
            for bit in range(4):
                add(f"AQ{bit}", edge + delay, (step["address"] >> bit) & 1)
        if kind == "write":
            for bit in range(BITS):
                add(f"DQ{bit}", edge + delay, (step["data"] >> bit) & 1)
    return waves


def split_probes():
    """The bitline split of each column, and the same split held 10 V away outside a window.

    A measured time can bound neither from= nor to=, so each window is a gate on the split
    instead. Regeneration opens when PWR rises through half the supply and closes when PWR falls
    through it or PCHI_N falls below 90% of the supply, whichever comes first. PCHI_N falls
    through that level before the precharge devices conduct, so the precharge itself is never
    counted. The kickback window of a column also closes once its latch nodes have been 98% of
    the supply apart, because the split then drifts only by cell leakage. The splits are sources
    of their own because ngspice takes no more than 99 calls of par() in a deck.
    """
    lines = ["* bitline splits, gated to regeneration and to each column's latch settling",
             "bregeneration REGENERATION 0 v=v(xcore.PWR) > v(VDD)/2 && v(xcore.PCHI_N) > 0.9*v(VDD) ? 1 : 0"]
    for bit in range(BITS):
        column = f"xcore.xcolumn{bit}"
        lines.append(f"bsplit{bit} SPLIT{bit} 0 v=v({column}.BL) - v({column}.BLB)")

        # the settled flag holds itself until regeneration ends, through a 1 ps lag that keeps
        # the loop solvable
        lines.append(f"bsettle{bit} SETTLE_DRIVE{bit} 0 v=v(REGENERATION) > 0.5 && "
                     f"(v(SETTLED{bit}) > 0.5 || abs(v({column}.OUT) - v({column}.OUTB)) > 0.98*v(VDD)) ? 1 : 0")
        lines.append(f"rsettle{bit} SETTLE_DRIVE{bit} SETTLED{bit} 1k")
        lines.append(f"csettle{bit} SETTLED{bit} 0 1f")

        lines.append(f"bsplit_high{bit} SPLIT_HIGH{bit} 0 "
                     f"v=v(REGENERATION) > 0.5 && v(SETTLED{bit}) < 0.5 ? v(SPLIT{bit}) : -10")
        lines.append(f"bsplit_low{bit} SPLIT_LOW{bit} 0 "
                     f"v=v(REGENERATION) > 0.5 && v(SETTLED{bit}) < 0.5 ? v(SPLIT{bit}) : 10")
        lines.append(f"bsplit_high_precharge{bit} SPLIT_HIGH_PRECHARGE{bit} 0 "
                     f"v=v(REGENERATION) > 0.5 ? v(SPLIT{bit}) : -10")
        lines.append(f"bsplit_low_precharge{bit} SPLIT_LOW_PRECHARGE{bit} 0 "
                     f"v=v(REGENERATION) > 0.5 ? v(SPLIT{bit}) : 10")
    return lines


def kick_measures(start, stop):
    """Each column's largest change of split while its latch regenerates, in the read from start to stop.

    The same change up to the end of regeneration is kept as kick_to_precharge, and the split at
    two instants as kick_instant.
    """
    window = f"td={start * 1e9:.4f}n"
    span = f"from={start * 1e9:.4f}n to={stop * 1e9:.4f}n"
    lines = [
        f".meas tran t_pwr when v(xcore.PWR)='vdd/2' rise=1 {window}",
        f".meas tran t_ole when v(xcore.OLE)='vdd/2' rise=1 {window}",
        f".meas tran t_pwr_off when v(xcore.PWR)='vdd/2' fall=1 {window}",
        f".meas tran t_precharge when v(xcore.PCHI_N)='0.9*vdd' fall=1 {window}",
        ".meas tran regeneration_ns param='(min(t_pwr_off, t_precharge) - t_pwr) * 1e9'",
    ]
    # a measured time cannot stand in at=, so each sample repeats its event
    at_pwr = f"v(xcore.PWR)='vdd/2' rise=1 {window}"
    at_ole = f"v(xcore.OLE)='vdd/2' rise=1 {window}"
    kicks = []
    kicks_to_precharge = []
    instants = []
    settled = []
    for bit in range(BITS):
        column = f"xcore.xcolumn{bit}"
        lines.append(f".meas tran split_pwr{bit} find v(SPLIT{bit}) when {at_pwr}")
        lines.append(f".meas tran t_settled{bit} when v(SETTLED{bit})=0.5 rise=1 {window}")
        lines.append(f".meas tran split_high{bit} max v(SPLIT_HIGH{bit}) {span}")
        lines.append(f".meas tran split_low{bit} min v(SPLIT_LOW{bit}) {span}")
        lines.append(f".meas tran kick{bit} param='max(split_high{bit} - split_pwr{bit}, "
                     f"split_pwr{bit} - split_low{bit})'")

        lines.append(f".meas tran split_high_precharge{bit} max v(SPLIT_HIGH_PRECHARGE{bit}) {span}")
        lines.append(f".meas tran split_low_precharge{bit} min v(SPLIT_LOW_PRECHARGE{bit}) {span}")
        lines.append(f".meas tran kick_to_precharge{bit} param='max(split_high_precharge{bit} - split_pwr{bit}, "
                     f"split_pwr{bit} - split_low_precharge{bit})'")

        # the earlier figure, the split at OLE and where the latch nodes are 90% of the supply apart
        lines.append(f".meas tran split_ole{bit} find v(SPLIT{bit}) when {at_ole}")
        lines.append(f".meas tran split_done{bit} find v(SPLIT{bit}) "
                     f"when par('abs(v({column}.OUT)-v({column}.OUTB))')='0.9*vdd' rise=1 {window}")
        lines.append(f".meas tran kick_instant{bit} param='max(abs(split_ole{bit} - split_pwr{bit}), "
                     f"abs(split_done{bit} - split_pwr{bit}))'")
        kicks.append(f"kick{bit}")
        kicks_to_precharge.append(f"kick_to_precharge{bit}")
        instants.append(f"kick_instant{bit}")
        settled.append(f"t_settled{bit}")
    lines.append(f".meas tran settle_ns param='({nested('max', settled)} - t_pwr) * 1e9'")
    lines.append(f".meas tran kick_mv param='1000 * {nested('max', kicks)}'")
    lines.append(f".meas tran kick_to_precharge_mv param='1000 * {nested('max', kicks_to_precharge)}'")
    lines.append(f".meas tran kick_instant_mv param='1000 * {nested('max', instants)}'")
    return lines


def kickback_deck(code=None):
    address = 5
    word = 0x6C93
    cycles = [cycle(), cycle("write", address, word), cycle("read", address), cycle()]
    timeline = Timeline(cycles)
    timeline.levels = enable_waves(timeline)
    lines = header("lyssram kickback onto the bitlines during regeneration", CORE_FILES)
    lines += sources(timeline, CORE_PINS, "VBENCH") + trim_ties("VBENCH", code) + output_loads("VBENCH")
    lines += ["", f"xcore {BUS['AQ']} {BUS['DQ']} PCH_N WLEN SENSE WREN TRIM0 TRIM1 {BUS['Q']} VDD 0 lyssram_core", ""]
    lines += split_probes() + [""]

    read_edge = timeline.edges[2]
    window = f"td={read_edge * 1e9:.4f}n"
    lines += kick_measures(read_edge, timeline.edges[3])
    lines.append(f".meas tran t_sample_end when v(xcore.SMP_N)='vdd/2' rise=1 {window}")
    at_pwr = f"v(xcore.PWR)='vdd/2' rise=1 {window}"
    at_sample_end = f"v(xcore.SMP_N)='vdd/2' rise=1 {window}"
    splits = []
    for bit in range(BITS):
        column = f"xcore.xcolumn{bit}"
        lines.append(f".meas tran latch{bit} find par('v({column}.OUT)-v({column}.OUTB)') when {at_sample_end}")
        splits.append(f"abs(latch{bit})")
    lines.append(f".meas tran latch_split_mv param='1000 * {nested('min', splits)}'")
    # the split the latch needs: six offset sigmas and the kickback
    lines.append(f".meas tran split_margin_mv param='latch_split_mv - {SIGMAS * OFFSET_SIGMA_MV} - kick_mv'")
    lines.append(f".meas tran far_wl_v find v(xcore.WL{address}) when {at_pwr}")
    lines.append(".meas tran far_wl_mv param='1000 * far_wl_v'")
    lines.append(f".meas tran far_rwl_v find v(xcore.RWL) when {at_pwr}")
    lines.append(".meas tran far_rwl_mv param='1000 * far_rwl_v'")
    checks, totals = reads_checked(timeline, [(2, word)], 2, "read")
    lines += checks
    lines.append(f".meas tran errors param='{' + '.join(totals)}'")
    lines += control(timeline.stop, "0.1n")
    return "\n".join(lines) + "\n"


def detector_deck():
    cycles = [cycle(), cycle("read", 5), cycle()]
    timeline = Timeline(cycles)
    timeline.levels = enable_waves(timeline)
    lines = header("lyssram replica word line against the detector's trip point", CORE_FILES)
    lines += sources(timeline, CORE_PINS, "VBENCH") + trim_ties("VBENCH") + output_loads("VBENCH")
    lines += ["", f"xcore {BUS['AQ']} {BUS['DQ']} PCH_N WLEN SENSE WREN TRIM0 TRIM1 {BUS['Q']} VDD 0 lyssram_core", ""]

    # A second phase generator, held in a read, sees a slow ramp on its RWL input, so its
    # detector inverter and seen latch trip at their static levels.
    lines += [
        "* trip points of the detector, on a copy held in a read",
        "vprobe_enable PROBE_ENABLE_SOURCE 0 pwl(0 0 2n 0 2.05n {vdd})",
        "xprobe_pch_n PROBE_PCH_N PROBE_ENABLE_SOURCE VBENCH 0 sg13g2_buf_1",
        "xprobe_wlen PROBE_WLEN PROBE_ENABLE_SOURCE VBENCH 0 sg13g2_buf_1",
        "xprobe_sense PROBE_SENSE PROBE_ENABLE_SOURCE VBENCH 0 sg13g2_buf_1",
        "xprobe_wren PROBE_WREN 0 VBENCH 0 sg13g2_buf_1",
        "xprobe_tap PROBE_TAP 0 VBENCH 0 sg13g2_buf_1",
        "vprobe_rwl PROBE_RWL 0 pwl(0 0 3n 0 23n {vdd})",
        "xprobe PROBE_PCH_N PROBE_WLEN PROBE_SENSE PROBE_WREN PROBE_RWL PROBE_TAP PROBE_DLY_IN PROBE_WLE PROBE_PCHI_N"
        " PROBE_WRI PROBE_EQ PROBE_SMP_N PROBE_PWR PROBE_PWR_N PROBE_OLE VDD 0 lyssram_phase_gen",
        "",
    ]
    read_edge = timeline.edges[1]
    window = f"from={read_edge * 1e9:.4f}n to={(read_edge + 5e-9) * 1e9:.4f}n"
    lines.append(f".meas tran rwl_peak_v max v(xcore.RWL) {window}")
    lines.append(".meas tran trip_detector_v find v(PROBE_RWL) when v(xprobe.RWL_LOW)='vdd/2' fall=1 td=3n")
    lines.append(".meas tran trip_seen_v find v(PROBE_RWL) when v(xprobe.SEEN)='vdd/2' rise=1 td=3n")
    lines.append(".meas tran rwl_peak_mv param='1000 * rwl_peak_v'")
    lines.append(".meas tran trip_mv param='1000 * max(trip_detector_v, trip_seen_v)'")
    lines.append(".meas tran detector_margin_mv param='rwl_peak_mv - trip_mv'")
    # a read that hangs never raises PWR
    lines.append(f".meas tran t_power when v(xcore.PWR)='vdd/2' rise=1 td={read_edge * 1e9:.4f}n")
    lines.append(f".meas tran power_ns param='(t_power - {read_edge:.4e}) * 1e9'")
    lines += control(timeline.stop, "0.1n")
    return "\n".join(lines) + "\n"


ENERGY_WORDS = (0x5555, 0xAAAA)


def energy_timeline():
    """A checkerboard and its complement written, then read four times, each read flipping every output."""
    cycles = [cycle(), cycle("write", 0, ENERGY_WORDS[0]), cycle("write", 1, ENERGY_WORDS[1])]
    cycles += [cycle("read", index % 2) for index in (1, 0, 1, 0)] + [cycle()]
    timeline = Timeline(cycles)
    timeline.levels = enable_waves(timeline)
    return timeline


def energy_deck():
    timeline = energy_timeline()
    lines = [
        "lyssram read energy by block group",
        KIT_CELLS,
        *CORE_FILES,
        "",
        "vbench VBENCH 0 {vdd}",
    ]
    for group in GROUPS:
        lines.append(f"v{group} VDD_{group.upper()} 0 {{vdd}}")
    lines += [""] + sources(timeline, CORE_PINS, "VBENCH") + trim_ties("VBENCH") + output_loads("VBENCH")
    supplies = " ".join(f"VDD_{group.upper()}" for group in GROUPS)
    lines += ["", f"xcore {BUS['AQ']} {BUS['DQ']} PCH_N WLEN SENSE WREN TRIM0 TRIM1 {BUS['Q']} {supplies} 0 "
              "lyssram_core_split", ""]

    lines += read_energy(timeline, {group: f"v{group}" for group in GROUPS})
    return "\n".join(lines) + "\n"


def read_energy(timeline, meters, extra=()):
    """Energy of each meter over the last two reads, which each flip every output, and the reads checked."""
    start = timeline.edges[5] - 1e-9
    stop = timeline.edges[7] - 1e-9
    window = f"from={start * 1e9:.4f}n to={stop * 1e9:.4f}n"
    lines = []
    for name, meter in meters.items():
        lines.append(f".meas tran q_{name} integ i({meter}) {window}")
        lines.append(f".meas tran e_{name}_fj param='-q_{name} * vdd / 2 * 1e15'")
    lines.append(f".meas tran e_read_fj param='{' + '.join(f'e_{name}_fj' for name in meters)}'")
    lines += [line.format(window=window) for line in extra]
    expected = [(3 + index, ENERGY_WORDS[(1, 0, 1, 0)[index]]) for index in range(4)]
    checks, totals = reads_checked(timeline, expected, 3, "read")
    lines += checks
    lines.append(f".meas tran errors param='{' + '.join(totals)}'")
    lines += control(timeline.stop, "0.1n")
    return lines


# Wiring of one column on its own nets, fF, summed from the extraction of the drawn slice with
# every coupling counted to ground. The nets inside the leaves carry none.
COLUMN_WIRING = {"BL": 13.2, "BLB": 13.3, "OUT": 3.9, "OUTB": 4.0, "Q": 1.3,
                 "PCHI_N": 0.7, "WRI": 0.9, "D": 0.8, "EQ": 0.7, "SMP_N": 0.7, "PWR": 0.6, "PWR_N": 0.3,
                 "OLE": 0.8, **{f"WL{row}": 0.9 for row in range(WORDS)}}

# each consumer has its own supply; the leaves of the column are named by their instance prefix
CONSUMERS = ("latches", "sense", "precharge", "cells", "rows", "phase", "delay", "buffers")
COLUMN_LEAVES = {"xcell": "cells", "xwrite": "cells", "xprecharge": "precharge", "xsense": "sense", "xlatch": "latches"}


def supply(consumer):
    return f"VDD_{consumer.upper()}"


def consumer_column():
    """The schematic column with each leaf on its consumer's supply and the wiring as estimates."""
    text = (ROOT / "spice" / "lyssram_column.spice").read_text().replace("\n+", "")
    column_supplies = list(dict.fromkeys(supply(consumer) for consumer in COLUMN_LEAVES.values()))
    lines = []
    for line in text.splitlines():
        words = line.split()
        if line.startswith(".subckt lyssram_column "):
            words[1] = "lyssram_column_consumers"
            words[words.index("VDD"):words.index("VDD") + 1] = column_supplies
        elif line.startswith("x"):
            prefix = next(prefix for prefix in COLUMN_LEAVES if line.startswith(prefix))
            words = [supply(COLUMN_LEAVES[prefix]) if word == "VDD" else word for word in words]
        elif line.startswith(".ends"):
            lines.append("* estimated wiring")
            lines += [f"cwire_{net.lower()} {net} VSS {value}f" for net, value in COLUMN_WIRING.items()]
            words = [".ends", "lyssram_column_consumers"]
        lines.append(" ".join(words))
    return lines, column_supplies


def consumer_core():
    column, column_supplies = consumer_column()
    groups = {"buffers": supply("buffers"), "rows": supply("rows"), "timing": supply("phase"), "columns": "COLUMNS"}
    core = core_spice.core("lyssram_core_consumers", groups)
    lines = []
    for line in core:
        if line.startswith(".subckt"):
            line = line.replace(" COLUMNS ", f" {supply('delay')} {' '.join(column_supplies)} ")
        elif line.startswith("xdelay "):
            line = line.replace(f" {supply('phase')} VSS lyssram_delay_line", f" {supply('delay')} VSS lyssram_delay_line")
        elif line.startswith("xcolumn"):
            line = line.replace(" COLUMNS VSS lyssram_column", f" {' '.join(column_supplies)} VSS lyssram_column_consumers")
        lines.append(line)
    ports = lines[0].split()
    assert all(supply(consumer) in ports for consumer in CONSUMERS), "a consumer without its supply"
    assert not any(" COLUMNS " in line or line.endswith(" lyssram_column") for line in lines), "a column left whole"
    return column + [""] + lines, [word for word in ports if word.startswith("VDD_")]


def energy_consumers_deck():
    timeline = energy_timeline()
    core, ports = consumer_core()
    lines = [
        "lyssram read energy by consumer, schematic column with estimated wiring",
        KIT_CELLS,
        ".include $ROOT/spice/lyssram_buffer.spice",
        "",
        "vbench VBENCH 0 {vdd}",
        "vsupply VDD 0 {vdd}",
        "* each consumer draws through its own ammeter from the one supply",
    ]
    consumers = [port[len("VDD_"):].lower() for port in ports]
    for consumer in consumers:
        lines.append(f"vmeter_{consumer} {supply(consumer)} VDD 0")
    lines += [""] + core
    lines += sources(timeline, CORE_PINS, "VBENCH") + trim_ties("VBENCH") + output_loads("VBENCH")
    lines += ["", f"xcore {BUS['AQ']} {BUS['DQ']} PCH_N WLEN SENSE WREN TRIM0 TRIM1 {BUS['Q']} {' '.join(ports)} 0 "
              "lyssram_core_consumers", ""]

    # the supply's own integral, against the sum of its consumers
    supply_check = [".meas tran q_supply integ i(vsupply) {window}",
                    ".meas tran e_supply_fj param='-q_supply * vdd / 2 * 1e15'",
                    ".meas tran e_unassigned_fj param='e_supply_fj - e_read_fj'"]
    lines += read_energy(timeline, {consumer: f"vmeter_{consumer}" for consumer in consumers}, supply_check)
    return "\n".join(lines) + "\n"


def probe_column(imbalance):
    """The column slice with a charge step onto BL at each precharge release, against a read of 0."""
    text = (ROOT / "spice" / "lyssram_column.spice").read_text()
    text = text.replace("lyssram_column", "lyssram_column_probe")
    # the copy is the schematic, so it takes back the wire estimates that the drawn slice replaced
    step = [
        "* wire estimates: 16 cell pitches of bitline on metal 2, about 40 um",
        "cbl BL VSS 8f",
        "cblb BLB VSS 8f",
        "cout OUT VSS 0.5f",
        "coutb OUTB VSS 0.5f",
        "* bench imbalance: the precharge release couples a rising edge onto BL",
        "xprobe_buffer PROBE_STEP PCHI_N VDD VSS sg13g2_buf_1",
        f"cprobe PROBE_STEP BL {imbalance}",
    ]
    return text.replace(".ends lyssram_column_probe", "\n".join(step) + "\n.ends lyssram_column_probe").splitlines()


def q_hold_deck():
    address = 5
    # bit 0 reads 0 against the imbalance; the other bits hold 0s and 1s
    word = 0x6C92
    # the step splits the bitlines by about 55 mV/fF at 1.2 V, so 0.66 fF V / vdd holds
    # 30 mV at every supply, beyond the largest offset of the 40 samples at typical
    imbalance = "{0.66e-15 / vdd}"
    cycles = [cycle(), cycle("write", address, word), cycle("read", address), cycle("read", address), cycle()]
    timeline = Timeline(cycles)
    timeline.levels = enable_waves(timeline)
    core = core_spice.core("lyssram_core_probe", dict.fromkeys(("buffers", "rows", "timing", "columns"), "VDD"))
    core = [line.replace(" lyssram_column", " lyssram_column_probe") if line.startswith("xcolumn0 ") else line
            for line in core]
    lines = header("lyssram output hold while the same value is read twice", [".include $ROOT/spice/lyssram_buffer.spice"])
    lines += probe_column(imbalance) + [""] + core
    lines += sources(timeline, CORE_PINS, "VBENCH") + trim_ties("VBENCH") + output_loads("VBENCH")
    lines += ["", f"xcore {BUS['AQ']} {BUS['DQ']} PCH_N WLEN SENSE WREN TRIM0 TRIM1 {BUS['Q']} VDD 0 lyssram_core_probe", ""]

    # the second read, from its edge to the next
    start = timeline.edges[3]
    stop = timeline.edges[4]
    window = f"from={start * 1e9:.4f}n to={stop * 1e9:.4f}n"
    excursions = []
    for bit in range(BITS):
        if (word >> bit) & 1:
            lines.append(f".meas tran q{bit}_low min v(Q{bit}) {window}")
            lines.append(f".meas tran q{bit}_move param='vdd - q{bit}_low'")
        else:
            lines.append(f".meas tran q{bit}_high max v(Q{bit}) {window}")
            lines.append(f".meas tran q{bit}_move param='q{bit}_high'")
        excursions.append(f"q{bit}_move")
    lines.append(f".meas tran q_glitch_mv param='1000 * {nested('max', excursions)}'")
    lines.append(".meas tran q_probe_mv param='1000 * q0_move'")
    # the node that holds Q low in the imbalanced column, pulled by the set stack
    lines.append(f".meas tran state_low min v(xcore.xcolumn0.xlatch.state_n) {window}")
    lines.append(".meas tran state_dip_mv param='1000 * (vdd - state_low)'")

    # what is left of the split at the imbalanced column's latch when the sample ends
    at_sample_end = f"v(xcore.SMP_N)='vdd/2' rise=1 td={start * 1e9:.4f}n"
    lines.append(f".meas tran latch0 find par('v(xcore.xcolumn0.OUT)-v(xcore.xcolumn0.OUTB)') when {at_sample_end}")
    lines.append(".meas tran latch_split_mv param='-1000 * latch0'")
    checks, totals = reads_checked(timeline, [(2, word), (3, word)], 2, "read")
    lines += checks
    lines.append(f".meas tran errors param='{' + '.join(totals)}'")
    # a step of 0.1 ns stalls with a timestep too small before the first edge at ss_cold
    lines += control(timeline.stop, "0.05n")
    return "\n".join(lines) + "\n"


GROUPS = ("buffers", "rows", "timing", "columns")


def nested(function, names):
    text = names[0]
    for name in names[1:]:
        text = f"{function}({text}, {name})"
    return text


def control(stop, max_step, settings=()):
    # batch mode runs the .tran line by itself, after the control block; a run there would repeat it
    return ["", f".tran 10p {stop * 1e9:.3f}n 0 {max_step} uic", ".control", "set num_threads=1", *settings,
            ".endc", ".end"]


DECKS = {"access": access_deck, "pattern": pattern_deck, "main": main_deck, "read_current": read_current_deck,
         "standby": standby_deck, "kickback": kickback_deck, "energy": energy_deck,
         "q_hold": q_hold_deck, "detector": detector_deck, "energy_consumers": energy_consumers_deck}


if __name__ == "__main__":
    name, out_path = sys.argv[1], sys.argv[2]
    title, body = DECKS[name]().split("\n", 1)
    with open(out_path, "w") as handle:
        handle.write(f"{title}\n* generated by scripts/benches.py (make benches); do not edit\n{body}")
