"""Model bench: regeneration, offset and noise of the sense amplifier at the corner, the
extracted column's resolution time, and the model's agreement and misread probability."""

import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import brentq

import model
from measure.trim import read_figures

KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_MISMATCH = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"

# the 20 mV of the agreement row is left out of the fit, so the model predicts it
FIT_SPLITS = (0.005, 0.01, 0.04, 0.08)
REFERENCE_SPLIT = 0.02
MISREAD_SPLIT = 0.06
SPLIT_TOLERANCE = 0.0005
WORD_LINE_CLOSED = 0.05

# sensitivity runs: a 1 mV input and small steps keep the latch in its linear range
PROBE_SPLIT = 0.001
PROBE_LEVEL = 0.05
STEPS = {"vt": 1e-3, "w": 0.01, "l": 0.01}
PAIRS = (("XMN1", "XMN2"), ("XMP1", "XMP2"), ("XMPS1", "XMPS2"))

# the latch must have resolved before Q is due: the 5 ns access limit less the access
# budget's 1.85 ns from the clock to PWR and its 0.40 ns for the output latch and Q
T_AVAILABLE = 2.75e-9

# wire loads of the schematic benches, used when the column is not extracted
ESTIMATED_LOADS = {("0", "bl"): 8e-15, ("0", "blb"): 8e-15, ("0", "out"): 0.5e-15, ("0", "outb"): 0.5e-15}
BENCH_NETS = ("bl", "blb", "out", "outb", "eq", "smp_n", "pwr", "pwr_n", "ole", "q", "pchi_n", "wri", "vdd")

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command",
                     re.IGNORECASE | re.MULTILINE)
SCALE = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+)([afpnu]?)$")


class BenchError(RuntimeError):
    pass


def need(figures, name):
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        raise BenchError(f"{name} missing or not a number")
    return value


def spice_value(text):
    match = NUMBER.match(text)
    if not match:
        raise BenchError(f"value {text!r} not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def subckt(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"subcircuit {name} not in the netlist")
    return match.group(0)


def column_loads(netlist_text, inner_nets=()):
    """Wire capacitors of the extracted column, moved onto the nets of the block bench.

    The nets inside the sense amplifier and the output latch are ports of their probe copies
    (sense_*, latch_*). Nets that hold still during a read (cells, write driver, word lines,
    D) go to ground. Returns the capacitors by net pair and whether the column was extracted.
    """
    body = subckt(netlist_text, "lyssram_column")
    loads = {}
    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        first, second = sorted((block_net(fields[1], inner_nets), block_net(fields[2], inner_nets)))
        if first == second:
            continue
        loads[(first, second)] = loads.get((first, second), 0.0) + spice_value(fields[3])
    if not loads:
        return dict(ESTIMATED_LOADS), False
    return loads, True


def block_net(name, inner_nets):
    name = name.lower()
    if name in BENCH_NETS:
        return name
    for prefix, renamed in (("xsense_", "sense_"), ("xlatch_", "latch_")):
        if name.startswith(prefix) and renamed + name[len(prefix):] in inner_nets:
            return renamed + name[len(prefix):]
    return "0"


def load_lines(loads):
    lines = []
    for index, ((first, second), value) in enumerate(sorted(loads.items())):
        lines.append(f"cload{index} {first} {second} {value:.4e}")
    return lines


def exposed(body, prefix):
    """A copy of a subcircuit whose inner nets are ports too, so that wire loads reach them."""
    lines = body.splitlines()
    header = lines[0].split()
    ports = {port.lower() for port in header[2:]}
    inner = []
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0][0] in "xXmM":
            for node in fields[1:5]:
                if node.lower() not in ports and node.lower() not in inner and not node.lower().startswith("gate_"):
                    inner.append(node.lower())
    name = header[1] + "_probe"
    header[1] = name
    body = [f".ends {name}" if line.lower().startswith(".ends") else line for line in lines[1:]]
    return "\n".join([" ".join(header + inner)] + body), [f"{prefix}{node}" for node in inner]


def extracted_devices(netlist_text, inner_nets):
    """Drawn devices of the column by type, gate, source and drain set, and bulk, on block nets."""
    devices = {}
    for line in subckt(netlist_text, "lyssram_column").splitlines():
        fields = line.split()
        if len(fields) < 6 or fields[0][0] not in "xX":
            continue
        drain, gate, source, bulk = (block_net(node, inner_nets) for node in fields[1:5])
        values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        devices[(fields[5], gate, frozenset((drain, source)), bulk)] = (drain, values)
    return devices


def as_drawn(body, nets, devices):
    """The schematic devices with the drawn diffusions of the matching extracted devices.

    pre_layout=0 drops the kit's allowance for wiring, which the extracted capacitors now
    carry. A device with no drawn match keeps the schematic's estimate.
    """
    lines = body.splitlines()
    ports = lines[0].split()[2:]
    names = {port.lower(): net for port, net in zip(ports, nets)}
    gates = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "vV" and fields[1].lower().startswith("gate_"):
            gates[fields[1].lower()] = fields[2].lower()
    result = []
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or fields[0][0] not in "xX":
            result.append(line)
            continue
        drain, gate, source, bulk = (names.get(gates.get(node.lower(), node.lower()), "?") for node in fields[1:5])
        match = devices.get((fields[5], gate, frozenset((drain, source)), bulk))
        if match is None:
            result.append(line)
            continue
        drawn_drain, values = match
        if drawn_drain != drain:
            values = dict(values, ad=values.get("as"), **{"as": values.get("ad")}, pd=values.get("ps"), ps=values.get("pd"))
        kept = [field for field in fields[6:] if field.split("=")[0] not in ("as", "ad", "ps", "pd", "pre_layout")]
        drawn = [f"{key}={values[key]}" for key in ("as", "ad", "ps", "pd") if values.get(key)]
        result.append(" ".join(fields[:6] + kept + drawn + ["pre_layout=0"]))
    return "\n".join(result)


def latch_probe(netlist_text):
    return exposed(subckt(netlist_text, "lyssram_output_latch"), "latch_")


def probe_subckt(netlist_text):
    """The sense amplifier with a gate source, width and length parameter on each paired device.

    A source in series with the gate shifts the threshold as the kit's delvto does.
    """
    body = subckt(netlist_text, "lyssram_sense_amp")
    devices = {name for pair in PAIRS for name in pair}
    params = {}
    lines = []
    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0].upper() not in devices:
            lines.append(line)
            continue
        name = fields[0].lower()
        drain, gate, source, bulk, device = fields[1:6]
        values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        params[name] = {"w": spice_value(values["w"]), "l": spice_value(values["l"]), "type": device}
        rest = " ".join(f"{key}={{{key}_{name}}}" if key in ("w", "l") else f"{key}={value}"
                        for key, value in values.items())
        lines.append(f"v{name} gate_{name} {gate} {{vt_{name}}}")
        lines.append(f"{fields[0]} {drain} gate_{name} {source} {bulk} {device} {rest}")
    missing = devices - {name.upper() for name in params}
    if missing:
        raise BenchError(f"paired devices {sorted(missing)} not in the sense amplifier")
    text, inner = exposed("\n".join(lines), "sense_")
    return text, params, inner


def kit_mismatch(path):
    """One-sigma mismatch of each device type from the kit: threshold, current factor, W and L."""
    text = pathlib.Path(os.path.expandvars(path)).read_text()
    values = dict(re.findall(r"\.param\s+sg13g2_(lv_[np]mos_\w+)_mm\s*=\s*([-+0-9.eE]+)", text))
    table = {}
    for kind in ("nmos", "pmos"):
        try:
            table[f"sg13_lv_{kind}"] = {key: float(values[f"lv_{kind}_{key}"])
                                        for key in ("delvto", "factuo", "dw", "dl")}
        except KeyError as error:
            raise BenchError(f"kit mismatch parameter {error} not found") from error
    return table


def device_terms(sensitivity, geometry, mismatch):
    """(sensitivity, sigma) pairs of one device: threshold, current factor, width, length.

    The kit scales threshold and current-factor sigma with one over root W L (in um2).
    The current factor acts as a relative width; the width step also moves the
    device's own capacitance, which the kit's factor does not.
    """
    width, length = geometry["w"], geometry["l"]
    sigmas = mismatch[geometry["type"]]
    area = width * length * 1e12
    return [(sensitivity["vt"], sigmas["delvto"] / math.sqrt(area)),
            (sensitivity["w"] * width, sigmas["factuo"] / math.sqrt(area)),
            (sensitivity["w"], sigmas["dw"]),
            (sensitivity["l"], sigmas["dl"])]


PHASES = """\
* phases through kit buffers, with the rest of each line, as in the offset bench
veq eq_in 0 pwl(0 {vdd} 4n {vdd} 4.05n 0)
vsmp smp_in 0 pwl(0 {vdd} 4.1n {vdd} 4.15n 0 4.5n 0 4.55n {vdd})
vpch pch_in 0 pwl(0 0 4.25n 0 4.3n {vdd})
vwri wri_in 0 0
vpwr pwr_in 0 pwl(0 0 4.65n 0 4.7n {vdd})
vpwrn pwrn_in 0 pwl(0 {vdd} 4.65n {vdd} 4.7n 0)
vole ole_in 0 pwl(0 0 4.85n 0 4.9n {vdd})
xbeq eq eq_in vdd 0 sg13g2_buf_1
xbsmp smp_n smp_in vdd 0 sg13g2_buf_2
xbpch pchi_n pch_in vdd 0 sg13g2_buf_2
xbwri wri wri_in vdd 0 sg13g2_buf_1
xbpwr pwr pwr_in vdd 0 sg13g2_buf_1
xbpwrn pwr_n pwrn_in vdd 0 sg13g2_buf_1
xbole ole ole_in vdd 0 sg13g2_buf_1
ceq eq 0 28f
csmp smp_n 0 58f
cpch pchi_n 0 48f
cwri wri 0 20f
cpwr pwr 0 38f
cpwrn pwr_n 0 38f
cole ole 0 28f
"""

class Block:
    """The sense amplifier and output latch as probe copies, on the column's bitlines and wire."""

    SENSE_PORTS = "bl blb eq smp_n pwr pwr_n out outb vdd 0"
    LATCH_PORTS = "out outb ole q vdd 0"

    def __init__(self, netlist_text):
        self.sense, self.params, self.sense_nets = probe_subckt(netlist_text)
        self.latch, self.latch_nets = latch_probe(netlist_text)
        self.loads, self.extracted = column_loads(netlist_text, self.sense_nets + self.latch_nets)
        if self.extracted:
            devices = extracted_devices(netlist_text, self.sense_nets + self.latch_nets)
            self.sense = as_drawn(self.sense, self.SENSE_PORTS.split() + self.sense_nets, devices)
            self.latch = as_drawn(self.latch, self.LATCH_PORTS.split() + self.latch_nets, devices)

    def lines(self, previous_ic=True):
        lines = [self.sense, self.latch, ""] + parameter_lines(self.params)
        lines += ["", "vdd vdd 0 {vdd}", "",
                  "* column bitlines: 16 idle cells, precharge and equalizer, write driver"]
        lines += [f"xcell{row} bl blb 0 vdd 0 lyssram_bitcell" for row in range(16)]
        lines += ["xprecharge bl blb pchi_n vdd lyssram_precharge", "xwrite bl blb 0 wri vdd 0 lyssram_write_driver",
                  "", "* sense amplifier, output latch and the flop that takes q",
                  f"xsense {self.SENSE_PORTS} {' '.join(self.sense_nets)} lyssram_sense_amp_probe",
                  f"xlatch {self.LATCH_PORTS} {' '.join(self.latch_nets)} lyssram_output_latch_probe",
                  "xflop flop_q flop_qn 0 q vdd vdd 0 sg13g2_dfrbp_1", "cq q 0 5f", "",
                  "* wire, from the column's extraction" if self.extracted else "* wire, estimated"]
        lines += load_lines(self.loads)
        if previous_ic:
            states = " ".join(f"v(xcell{row}.q)={{{'vdd' if row % 2 == 0 else 0}}}" for row in range(16))
            lines += ["* the previous decision, erased by the equalizer before the read",
                      ".ic v(out)=0 v(outb)={vdd} v(latch_state)=0", f".ic {states}"]
        return lines


def parameter_lines(params):
    lines = []
    for name, geometry in params.items():
        lines.append(f".param vt_{name}=0 w_{name}={geometry['w']:.4e} l_{name}={geometry['l']:.4e}")
    return lines


def block_deck(header, netlist, block):
    """Regeneration and sensitivity runs of the sense amplifier with the column's loads."""
    params = block.params
    lines = ["sense amplifier regeneration and offset sensitivity with the column's loads",
             f".include {header}", f".include {netlist}", f".include {KIT_CELLS}", ""]
    lines += block.lines()
    lines += ["", "* input: a falling edge coupled onto one bitline, as a cell pulls it during the word line",
              "vinject inject_in 0 pwl(0 {vdd} 4.35n {vdd} 4.4n 0)",
              "xbinject inject inject_in vdd 0 sg13g2_buf_1",
              "cinjtrue inject bl 0", "cinjcomp inject blb 0", "", PHASES]

    control = [".control", "set num_threads=1", "save v(out) v(outb) v(bl) v(blb) v(smp_n) v(pwr)",
               "let supply = @vdd[dc]", "let half = supply / 2", "let level = 0.9 * supply",
               f"let probe_level = {PROBE_LEVEL}",
               "* kept in the constant plot, which outlives each run's destroy",
               "let gain = 0", "let obs_time = 0", "let background = 0", "let balance = 0", "let slope = 0",
               "let plus_at = 0", "let plus_split_at = 0"]

    def run(name, coupling, settings=None, probe_at=False, timed=False):
        block = []
        for parameter, value in (settings or {}).items():
            block.append(f"alterparam {parameter} = {value:.6e}")
        block.append("reset")
        block.append(f"let coupling = {coupling}")
        block += ["if coupling gt 0", "  alter cinjcomp = $&coupling", "  alter cinjtrue = 0", "else",
                  "  let mirror = -coupling", "  alter cinjtrue = $&mirror", "  alter cinjcomp = 0", "end"]
        block += ["tran 10p 7n 0 10p", "let split = v(bl) - v(blb)", "let diff = v(out) - v(outb)",
                  "let separation = abs(diff)",
                  f"meas tran {name}_split find split when v(smp_n)=$&half rise=1",
                  f"meas tran {name}_latch find diff when v(pwr)=$&half rise=1"]
        # a run held at the balance may not resolve in the run, so only the fit runs are timed
        if timed:
            block.append(f"meas tran {name}_tres trig v(pwr) val=$&half rise=1 targ separation val=$&level rise=1")
        if probe_at:
            block.append(f"meas tran {name}_probe find diff at=$&obs_time")
        block.append(f"let {name}_final = diff[length(time) - 1]")
        block.append(f"echo {name}_final = $&{name}_final")
        return block

    # the split that the last decision leaves with no input, and the coupling per volt of split
    control += run("rest", "0") + ["let background = rest_split", "destroy all"]
    control += run("gain", "1f")
    control += ["let gain = (gain_split - background) / 1f", "echo gain_v_per_f = $&gain", "destroy all"]

    # linear range: the time at which a 1 mV input has grown to the probe level, first about
    # the rest split to find the balance, then about the balance
    for stage, centre in (("coarse", "background"), ("", "balance")):
        control += run(f"{stage}plus", f"({centre} + {PROBE_SPLIT} - background) / gain")
        control += ["meas tran t_pwr when v(pwr)=$&half rise=1",
                    "meas tran t_obs when separation=$&probe_level rise=1 from=$&t_pwr",
                    "let obs_time = t_obs", f"meas tran {stage}plus_probe find diff at=$&obs_time",
                    f"let plus_at = {stage}plus_probe", f"let plus_split_at = {stage}plus_split", "destroy all"]
        control += run(f"{stage}minus", f"({centre} - {PROBE_SPLIT} - background) / gain", probe_at=True)
        control += [f"let slope = (plus_at - {stage}minus_probe) / (plus_split_at - {stage}minus_split)",
                    "let balance = plus_split_at - plus_at / slope", "destroy all"]
    control += run("zero", "(balance - background) / gain", probe_at=True) + ["destroy all"]

    # regeneration from splits beyond the balance
    for index, split in enumerate(FIT_SPLITS):
        control += run(f"fit{index}", f"(balance + {split} - background) / gain", timed=True)
        control += ["destroy all"]

    # each device parameter stepped alone, at the balance
    for name in params:
        for kind, step in STEPS.items():
            if kind == "vt":
                settings = {f"vt_{name}": step}
                restore = {f"vt_{name}": 0.0}
            else:
                base = params[name][kind]
                settings = {f"{kind}_{name}": base * (1 + step)}
                restore = {f"{kind}_{name}": base}
            control += run(f"{kind}_{name}", "(balance - background) / gain", settings, probe_at=True)
            control += ["destroy all"]
            for parameter, value in restore.items():
                control.append(f"alterparam {parameter} = {value:.6e}")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def noise_deck(header, netlist, block):
    """Two .noise runs: the sampling network with the pass gates on, and the powered latch
    at its balance point."""
    lines = ["sense amplifier noise estimate: sampling network and latch at balance",
             f".include {header}", f".include {netlist}", f".include {KIT_CELLS}", ""]
    lines += block.lines(previous_ic=False)
    lines += ["", "* phases held through kit buffers; the levels are set in the control block",
              "veq eq_in 0 0", "vsmp smp_in 0 0", "vpch pch_in 0 0", "vwri wri_in 0 dc 0 ac 1",
              "vpwr pwr_in 0 0", "vpwrn pwrn_in 0 {vdd}", "vole ole_in 0 0",
              "xbeq eq eq_in vdd 0 sg13g2_buf_1", "xbsmp smp_n smp_in vdd 0 sg13g2_buf_2",
              "xbpch pchi_n pch_in vdd 0 sg13g2_buf_2", "xbwri wri wri_in vdd 0 sg13g2_buf_1",
              "xbpwr pwr pwr_in vdd 0 sg13g2_buf_1", "xbpwrn pwr_n pwrn_in vdd 0 sg13g2_buf_1",
              "xbole ole ole_in vdd 0 sg13g2_buf_1",
              # the balance point of the powered latch is found from a symmetric start
              ".nodeset v(out)={vdd/2} v(outb)={vdd/2}",
              "* batch mode wants an analysis of its own after the control block", ".op", ""]
    control = [".control", "set num_threads=1", "let supply = @vdd[dc]",
               "* sample: precharge and pass gates on, latch unpowered",
               "op", "let sample_cm = v(out)", "echo sample_cm = $&sample_cm",
               "noise v(out,outb) vwri dec 10 1 1e12", "setplot noise2",
               "let sample_noise = onoise_total", "echo sample_noise_v = $&sample_noise", "setplot const",
               "* latch: pass gates off, header and footer on, held at its balance point",
               "alter vsmp dc = $&supply", "alter vpwr dc = $&supply", "alter vpwrn dc = 0",
               "op", "let balance = v(out) - v(outb)", "echo balance_v = $&balance",
               "noise v(out,outb) vwri dec 10 1e3 1e12", "setplot noise4",
               "let latch_noise = onoise_total", "echo latch_noise_v = $&latch_noise",
               ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def slice_deck(header, netlist, extracted):
    """Extracted column read from a weak word line, so a cell builds a split of a few tens of mV."""
    state = (lambda row: f"v(xcolumn.xcell{row}_q)") if extracted else (lambda row: f"v(xcolumn.xcell{row}.q)")
    cells = " ".join(f"{state(row)}={{{'0' if row % 2 == 0 else 'vdd'}}}" for row in range(16))
    words = " ".join(f"wl{row}" for row in range(16))
    lines = ["extracted column: resolution time from a cell's split",
             f".include {header}", f".include {netlist}", f".include {KIT_CELLS}", "",
             ".param vwl=0.6", "vdd vdd 0 {vdd}", "vwordline vwl 0 {vwl}", "",
             f"xcolumn {words} pchi_n wri 0 eq smp_n pwr pwr_n ole q vdd 0 lyssram_column",
             "xflop flop_q flop_qn 0 q vdd vdd 0 sg13g2_dfrbp_1", "cq q 0 5f", "",
             "* cell 0 holds zero and is read through a word line that an inverter on a low supply",
             "* drives, which sets the cell current. The word line is up before the precharge lets",
             "* go and closes, from a full-swing input, before the sample ends, as in the macro.",
             "* The other word lines are held low",
             "vword wl_in 0 pwl(0 {vdd} 3.95n {vdd} 4n 0 4.35n 0 4.4n {vdd})",
             "xbword wl_drive wl_in vdd 0 sg13g2_buf_2", "xiword wl0 wl_drive vwl 0 sg13g2_inv_2",
             "vidle idle 0 0"]
    lines += [f"xbidle{row} wl{row} idle vdd 0 sg13g2_buf_1" for row in range(1, 16)]
    lines += ["", "* the previous decision, erased by the equalizer before the read",
              ".ic v(xcolumn.out)=0 v(xcolumn.outb)={vdd}", f".ic {cells}", "", PHASES]
    control = [".control", "set num_threads=1",
               "save v(xcolumn.out) v(xcolumn.outb) v(xcolumn.bl) v(xcolumn.blb) v(smp_n) v(pwr) v(wl0)",
               "let supply = @vdd[dc]", "let half = supply / 2", "let level = 0.9 * supply",
               "tran 10p 7n 0 10p",
               "let split = v(xcolumn.bl) - v(xcolumn.blb)", "let diff = v(xcolumn.out) - v(xcolumn.outb)",
               "let separation = abs(diff)",
               "meas tran slice_split find split when v(smp_n)=$&half rise=1",
               "meas tran slice_tres trig v(pwr) val=$&half rise=1 targ separation val=$&level rise=1",
               "meas tran slice_latch find diff when v(pwr)=$&half rise=1",
               "meas tran slice_wl_end find v(wl0) when v(smp_n)=$&half rise=1",
               "let slice_final = diff[length(time) - 1]", "echo slice_final = $&slice_final",
               ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(os.path.expandvars(text))
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or FAILURE.search(text):
        raise BenchError(f"{name}: ngspice failed, see {log}")
    return read_figures(text)


def regeneration(figures, vdd):
    """Split, its net input after the systematic offset, and resolution time of each fit run."""
    offset = systematic_offset(figures)
    points = []
    for index in range(len(FIT_SPLITS)):
        split = need(figures, f"fit{index}_split")
        time = need(figures, f"fit{index}_tres")
        if need(figures, f"fit{index}_final") * (split - offset) <= 0:
            raise BenchError(f"fit run {index}: the latch decided against its input")
        points.append((split, abs(split - offset), time))
    return points


def slope(figures):
    """Latch difference at the probe time per volt of split, from the runs at plus and minus 1 mV."""
    plus, minus = need(figures, "plus_probe"), need(figures, "minus_probe")
    gain = (plus - minus) / (need(figures, "plus_split") - need(figures, "minus_split"))
    if gain <= 0:
        raise BenchError("the latch difference does not follow the split")
    return gain


def systematic_offset(figures):
    """Split at which the nominal latch balances; zero for a symmetric design."""
    return need(figures, "zero_split") - need(figures, "zero_probe") / slope(figures)


def sensitivities(figures, params):
    """Input-referred shift per unit of each device parameter, in volts of split."""
    gain = slope(figures)
    zero = need(figures, "zero_probe")
    table = {}
    for name, geometry in params.items():
        table[name] = {}
        for kind, step in STEPS.items():
            change = step if kind == "vt" else geometry[kind] * step
            shift = -(need(figures, f"{kind}_{name}_probe") - zero) / gain
            table[name][kind] = shift / change
    return table


def latch_gain(figures):
    """Latch difference at PWR per volt of bitline split at the sample end, over the fit runs."""
    splits = [need(figures, f"fit{index}_split") for index in range(len(FIT_SPLITS))]
    latches = [need(figures, f"fit{index}_latch") for index in range(len(FIT_SPLITS))]
    gain = float(np.polyfit(splits, latches, 1)[0])
    if not 0.5 < gain < 2:
        raise BenchError(f"latch gain {gain:.3f} is not near one")
    return gain


def input_noise(figures, gain):
    """Input-referred noise estimate: kT/C of the sampling network and the latch's own noise
    at its balance point, both referred to the bitline split through the latch gain."""
    if abs(need(figures, "balance_v")) > 1e-3:
        raise BenchError("the noise run did not hold the latch at its balance point")
    sample = need(figures, "sample_noise_v")
    latch = need(figures, "latch_noise_v")
    return math.hypot(sample, latch) / gain, sample / gain, latch / gain


def search_slice(folder, header, netlist, extracted, vdd):
    """Word-line level that gives a 20 mV split, by Brent's method on the log of the split."""
    template = slice_deck(header, netlist, extracted)
    tried = []

    def attempt(level):
        text = template.replace(".param vwl=0.6", f".param vwl={level:.5f}")
        figures = run_deck(folder, f"slice{len(tried)}", text)
        split = abs(need(figures, "slice_split"))
        tried.append((level, split, figures))
        return split

    class Found(Exception):
        pass

    def error(level):
        split = attempt(level)
        if abs(split - REFERENCE_SPLIT) < SPLIT_TOLERANCE:
            raise Found
        return math.log(split / REFERENCE_SPLIT)

    low, high = 0.3 * vdd, vdd
    try:
        brentq(error, low, high, xtol=1e-4, maxiter=10)
    except (Found, RuntimeError):
        pass
    except ValueError as failure:
        splits = ", ".join(f"{split * 1e3:.1f}" for _, split, _ in tried)
        raise BenchError(f"word-line levels {low:.2f} to {high:.2f} V do not give the split ({splits} mV)") from failure
    level, split, figures = min(tried, key=lambda entry: abs(entry[1] - REFERENCE_SPLIT))
    if abs(split - REFERENCE_SPLIT) >= SPLIT_TOLERANCE:
        raise BenchError(f"the slice split came no closer than {split * 1e3:.2f} mV")
    signed = need(figures, "slice_split")
    if need(figures, "slice_final") * signed <= 0:
        raise BenchError("the slice decided against its split")
    if need(figures, "slice_wl_end") > WORD_LINE_CLOSED:
        raise BenchError("the word line was still open at the sample end")
    return signed, need(figures, "slice_tres"), level, need(figures, "slice_latch")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist_text = pathlib.Path(netlist).read_text()

    parts = Block(netlist_text)
    params, loads, extracted = parts.params, parts.loads, parts.extracted
    mismatch = kit_mismatch(KIT_MISMATCH)

    # sense amplifier with the column's loads
    block = run_deck(folder, "block", block_deck(header, netlist, parts))
    noise = run_deck(folder, "noise", noise_deck(header, netlist, parts))

    points = regeneration(block, vdd)
    tau, t0 = model.fit_regeneration([net for _, net, _ in points], [time for _, _, time in points], vdd)
    offset = systematic_offset(block)
    table = sensitivities(block, params)
    terms = [term for name in params for term in device_terms(table[name], params[name], mismatch)]
    sigma = model.offset_sigma(terms)
    gain = latch_gain(block)
    noise_total, noise_sample, noise_latch = input_noise(noise, gain)

    # extracted column from a 20 mV split
    slice_split, slice_time, word_level, slice_latch = search_slice(folder, header, netlist, extracted, vdd)
    predicted = float(model.resolution_time(abs(slice_split - offset), vdd, tau, t0))
    error = abs(predicted - slice_time) / slice_time * 100

    # one column at 60 mV, the offset's mean against the worse of the two data values
    misread = model.misread_probability(MISREAD_SPLIT - abs(offset), sigma, noise_total, vdd, tau, t0, T_AVAILABLE)

    record = {"corner": corner, "vdd": vdd, "extracted": extracted, "tau": tau, "t0": t0,
              "offset_mean": offset, "offset_sigma": sigma, "noise_estimate": noise_total,
              "fit": [{"split": split, "net": net, "time": time} for split, net, time in points],
              "slice": {"split": slice_split, "time": slice_time, "word_line_v": word_level, "latch": slice_latch},
              "t_res_model": predicted, "t_available": T_AVAILABLE,
              "sensitivity": table, "loads": {f"{a}-{b}": value for (a, b), value in loads.items()}}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"extracted_loads = {int(extracted)}")
    print(f"tau_ps = {tau * 1e12:.2f}")
    print(f"t0_ps = {t0 * 1e12:.2f}")
    for name in params:
        for kind in STEPS:
            unit = "mv_per_mv" if kind == "vt" else "mv_per_nm"
            scale = 1.0 if kind == "vt" else 1e-6
            print(f"sens_{name}_{kind}_{unit} = {table[name][kind] * scale:.4g}")
    print(f"offset_mean_mv = {offset * 1e3:.4f}")
    print(f"offset_sigma_mv = {sigma * 1e3:.3f}")
    print(f"latch_gain = {gain:.4f}")
    print(f"noise_sample_mv_estimate = {noise_sample * 1e3:.4f}")
    print(f"noise_latch_mv_estimate = {noise_latch * 1e3:.4f}")
    print(f"noise_mv_estimate = {noise_total * 1e3:.4f}")
    print(f"word_line_v = {word_level:.4f}")
    print(f"slice_split_mv = {slice_split * 1e3:.3f}")
    print(f"slice_latch_mv = {slice_latch * 1e3:.3f}")
    print(f"t_res_slice_ps = {slice_time * 1e12:.2f}")
    print(f"t_res_model_ps = {predicted * 1e12:.2f}")
    print(f"t_available_ps = {T_AVAILABLE * 1e12:.0f}")
    print(f"t_res_error_pct = {error:.3f}")
    print(f"p_misread_ppb = {misread * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
