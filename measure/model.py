"""Model bench: regeneration, offset and noise of the sense amplifier at the corner, the
extracted column's resolution time, and the model's agreement and misread probability."""

import json
import math
import os
import pathlib
import re
import subprocess
import sys

import model

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_MISMATCH = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"

# the 20 mV of the agreement row is left out of the fit, so the model predicts it
FIT_SPLITS = (0.005, 0.01, 0.04, 0.08)
REFERENCE_SPLIT = 0.02
MISREAD_SPLIT = 0.06
SPLIT_TOLERANCE = 0.0005

# sensitivity runs: a 1 mV input and small steps keep the latch in its linear range
PROBE_SPLIT = 0.001
PROBE_LEVEL = 0.05
STEPS = {"vt": 1e-3, "w": 0.01, "l": 0.01}
PAIRS = (("XMN1", "XMN2"), ("XMP1", "XMP2"), ("XMPS1", "XMPS2"))

# the latch must have resolved before Q is due: the 5 ns access limit less the access
# budget's 1.85 ns from the clock to PWR and its 0.40 ns for the output latch and Q
T_AVAILABLE = 2.75e-9

# wire loads of the schematic benches, used when the column is not extracted
ESTIMATED_LOADS = {("bl", "0"): 8e-15, ("blb", "0"): 8e-15, ("out", "0"): 0.5e-15, ("outb", "0"): 0.5e-15}
LOAD_NETS = ("bl", "blb", "out", "outb")

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command",
                     re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+)([afpnu]?)$")


class BenchError(RuntimeError):
    pass


def read_figures(text):
    """Every `name = number` line of a log; a later line replaces an earlier one."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                figures[match.group(1).lower()] = None
    return figures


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


def column_loads(netlist_text):
    """Wire capacitance of the column's bitlines and latch nodes, from its extraction.

    Capacitors between two of these nets stay couplings; the rest go to ground.
    """
    body = subckt(netlist_text, "lyssram_column")
    loads = {}
    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        ends = [node.lower() for node in fields[1:3]]
        inside = [node for node in ends if node in LOAD_NETS]
        if not inside:
            continue
        key = tuple(sorted(inside)) if len(inside) == 2 else (inside[0], "0")
        loads[key] = loads.get(key, 0.0) + spice_value(fields[3])
    if not loads:
        return dict(ESTIMATED_LOADS), False
    return loads, True


def load_lines(loads):
    lines = []
    for index, ((first, second), value) in enumerate(sorted(loads.items())):
        lines.append(f"cload{index} {first} {second} {value:.4e}")
    return lines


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
        if fields and fields[0].lower() == ".subckt":
            fields[1] = "lyssram_sense_amp_probe"
            lines.append(" ".join(fields))
            continue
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
    return "\n".join(lines), params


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

LATCH_LOAD = """\
* output latch and the flop that takes q
xlatch out outb ole q vdd 0 lyssram_output_latch
xflop flop_q flop_qn 0 q vdd vdd 0 sg13g2_dfrbp_1
cq q 0 5f
"""


def column_block(loads, previous_ic=True):
    lines = ["* column bitlines: 16 idle cells, precharge and equalizer, write driver, extracted wire"]
    lines += [f"xcell{row} bl blb 0 vdd 0 lyssram_bitcell" for row in range(16)]
    lines += ["xprecharge bl blb pchi_n vdd lyssram_precharge", "xwrite bl blb 0 wri vdd 0 lyssram_write_driver"]
    lines += load_lines(loads)
    if previous_ic:
        states = " ".join(f"v(xcell{row}.q)={{{'vdd' if row % 2 == 0 else 0}}}" for row in range(16))
        lines += ["* the previous decision, erased by the equalizer before the read",
                  ".ic v(out)=0 v(outb)={vdd} v(xlatch.state)=0", f".ic {states}"]
    return lines


def parameter_lines(params):
    lines = []
    for name, geometry in params.items():
        lines.append(f".param vt_{name}=0 w_{name}={geometry['w']:.4e} l_{name}={geometry['l']:.4e}")
    return lines


def block_deck(header, netlist, probe, params, loads):
    """Regeneration and sensitivity runs of the sense amplifier with the column's loads."""
    lines = ["sense amplifier regeneration and offset sensitivity with the column's loads",
             f".include {header}", f".include {netlist}", f".include {KIT_CELLS}", "",
             probe, ""] + parameter_lines(params) + ["", "vdd vdd 0 {vdd}", ""]
    lines += column_block(loads)
    lines += ["", "xsense bl blb eq smp_n pwr pwr_n out outb vdd 0 lyssram_sense_amp_probe", "",
              LATCH_LOAD,
              "* input: a falling edge coupled onto one bitline, as a cell pulls it during the word line",
              "vinject inject_in 0 pwl(0 {vdd} 4.35n {vdd} 4.4n 0)",
              "xbinject inject inject_in vdd 0 sg13g2_buf_1",
              "cinjtrue inject bl 0", "cinjcomp inject blb 0", "", PHASES]

    control = [".control", "set num_threads=1", "save v(out) v(outb) v(bl) v(blb) v(smp_n) v(pwr)",
               "let supply = @vdd[dc]", "let half = supply / 2", "let level = 0.9 * supply",
               f"let probe_level = {PROBE_LEVEL}",
               "* kept in the constant plot, which outlives each run's destroy",
               "let gain = 0", "let obs_time = 0"]

    def run(name, coupling, settings=None, probe_at=False):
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
                  f"meas tran {name}_latch find diff when v(pwr)=$&half rise=1",
                  f"meas tran {name}_tres trig v(pwr) val=$&half rise=1 targ separation val=$&level rise=1"]
        if probe_at:
            block.append(f"meas tran {name}_probe find diff at=$&obs_time")
        block.append(f"let {name}_final = diff[length(time) - 1]")
        block.append(f"echo {name}_final = $&{name}_final")
        return block

    # coupling per volt of split, from a 1 fF step
    control += run("gain", "1f")
    control += ["let gain = gain_split / 1f", "echo gain_v_per_f = $&gain", "destroy all"]
    for index, split in enumerate(FIT_SPLITS):
        control += run(f"fit{index}", f"{split} / gain")
        control += ["destroy all"]

    # linear range: the time at which a 1 mV input has grown to the probe level
    control += run("plus", f"{PROBE_SPLIT} / gain")
    control += ["meas tran t_pwr when v(pwr)=$&half rise=1",
                "meas tran t_obs when separation=$&probe_level rise=1 from=$&t_pwr",
                "let obs_time = t_obs", "meas tran plus_probe find diff at=$&obs_time", "destroy all"]
    control += run("minus", f"-{PROBE_SPLIT} / gain", probe_at=True) + ["destroy all"]
    control += run("zero", "0", probe_at=True) + ["destroy all"]
    for name in params:
        for kind, step in STEPS.items():
            if kind == "vt":
                settings = {f"vt_{name}": step}
                restore = {f"vt_{name}": 0.0}
            else:
                base = params[name][kind]
                settings = {f"{kind}_{name}": base * (1 + step)}
                restore = {f"{kind}_{name}": base}
            control += run(f"{kind}_{name}", "0", settings, probe_at=True) + ["destroy all"]
            for parameter, value in restore.items():
                control.append(f"alterparam {parameter} = {value:.6e}")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def noise_deck(header, netlist, probe, params, loads):
    """Two .noise runs: the sampling network with the pass gates on, and the powered latch
    at its balance point."""
    lines = ["sense amplifier noise estimate: sampling network and latch at balance",
             f".include {header}", f".include {netlist}", f".include {KIT_CELLS}", "",
             probe, ""] + parameter_lines(params) + ["", "vdd vdd 0 {vdd}", ""]
    lines += column_block(loads, previous_ic=False)
    lines += ["", "xsense bl blb eq smp_n pwr pwr_n out outb vdd 0 lyssram_sense_amp_probe", "", LATCH_LOAD,
              "* phases held through kit buffers; the levels are set in the control block",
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
             "* cell 0 holds zero and is read through a word line from a buffer on a low supply,",
             "* which sets the split; the other word lines are held low",
             "vword wl_in 0 pwl(0 0 4.35n 0 4.4n {vdd} 4.42n {vdd} 4.47n 0)",
             "xbword wl0 wl_in vwl 0 sg13g2_buf_2", "vidle idle 0 0"]
    lines += [f"xbidle{row} wl{row} idle vdd 0 sg13g2_buf_1" for row in range(1, 16)]
    lines += ["", "* the previous decision, erased by the equalizer before the read",
              ".ic v(xcolumn.out)=0 v(xcolumn.outb)={vdd}", f".ic {cells}", "", PHASES]
    control = [".control", "set num_threads=1",
               "save v(xcolumn.out) v(xcolumn.outb) v(xcolumn.bl) v(xcolumn.blb) v(smp_n) v(pwr)",
               "let supply = @vdd[dc]", "let half = supply / 2", "let level = 0.9 * supply",
               "tran 10p 7n 0 10p",
               "let split = v(xcolumn.bl) - v(xcolumn.blb)", "let diff = v(xcolumn.out) - v(xcolumn.outb)",
               "let separation = abs(diff)",
               "meas tran slice_split find split when v(smp_n)=$&half rise=1",
               "meas tran slice_tres trig v(pwr) val=$&half rise=1 targ separation val=$&level rise=1",
               "let slice_final = diff[length(time) - 1]", "echo slice_final = $&slice_final",
               ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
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
    return -(need(figures, "zero_probe") - 0.0) / slope(figures) + need(figures, "zero_split")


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
    """Latch difference at PWR per volt of bitline split at the sample end."""
    ratios = [need(figures, f"fit{index}_latch") / need(figures, f"fit{index}_split")
              for index in range(len(FIT_SPLITS))]
    return sum(ratios) / len(ratios)


def input_noise(figures, gain):
    """Input-referred noise estimate: kT/C of the sampling network and the latch's own noise
    at its balance point, both referred to the bitline split through the latch gain."""
    if abs(need(figures, "balance_v")) > 1e-3:
        raise BenchError("the noise run did not hold the latch at its balance point")
    sample = need(figures, "sample_noise_v")
    latch = need(figures, "latch_noise_v")
    return math.hypot(sample, latch) / gain, sample / gain, latch / gain


def search_slice(folder, header, netlist, extracted, vdd):
    """Word-line level that gives a 20 mV split, by regula falsi on the split."""
    template = slice_deck(header, netlist, extracted)
    tried = []

    def attempt(level):
        text = template.replace(".param vwl=0.6", f".param vwl={level:.5f}")
        figures = run_deck(folder, f"slice{len(tried)}", text)
        split = abs(need(figures, "slice_split"))
        tried.append((level, split, figures))
        return split

    low, high = 0.3 * vdd, 0.75 * vdd
    split_low, split_high = attempt(low), attempt(high)
    if not split_low < REFERENCE_SPLIT < split_high:
        raise BenchError(f"word-line levels {low:.2f} and {high:.2f} V do not bracket the split "
                         f"({split_low * 1e3:.1f} and {split_high * 1e3:.1f} mV)")
    for _ in range(8):
        # the cell current is near exponential in the word-line level, so interpolate in log
        weight = (math.log(REFERENCE_SPLIT) - math.log(split_low)) / (math.log(split_high) - math.log(split_low))
        level = low + weight * (high - low)
        split = attempt(level)
        if abs(split - REFERENCE_SPLIT) < SPLIT_TOLERANCE:
            break
        if split < REFERENCE_SPLIT:
            low, split_low = level, split
        else:
            high, split_high = level, split
    level, split, figures = min(tried, key=lambda entry: abs(entry[1] - REFERENCE_SPLIT))
    if abs(split - REFERENCE_SPLIT) >= SPLIT_TOLERANCE:
        raise BenchError(f"the slice split came no closer than {split * 1e3:.2f} mV")
    signed = need(figures, "slice_split")
    if need(figures, "slice_final") * signed <= 0:
        raise BenchError("the slice decided against its split")
    return signed, need(figures, "slice_tres"), level


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist_text = pathlib.Path(netlist).read_text()

    loads, extracted = column_loads(netlist_text)
    probe, params = probe_subckt(netlist_text)
    mismatch = kit_mismatch(KIT_MISMATCH)

    # sense amplifier with the column's loads
    block = run_deck(folder, "block", block_deck(header, netlist, probe, params, loads))
    noise = run_deck(folder, "noise", noise_deck(header, netlist, probe, params, loads))

    points = regeneration(block, vdd)
    tau, t0 = model.fit_regeneration([net for _, net, _ in points], [time for _, _, time in points], vdd)
    offset = systematic_offset(block)
    table = sensitivities(block, params)
    terms = [term for name in params for term in device_terms(table[name], params[name], mismatch)]
    sigma = model.offset_sigma(terms)
    gain = latch_gain(block)
    noise_total, noise_sample, noise_latch = input_noise(noise, gain)

    # extracted column from a 20 mV split
    slice_split, slice_time, word_level = search_slice(folder, header, netlist, extracted, vdd)
    predicted = float(model.resolution_time(abs(slice_split - offset), vdd, tau, t0))
    error = abs(predicted - slice_time) / slice_time * 100

    # one column at 60 mV, the offset's mean against the worse of the two data values
    misread = model.misread_probability(MISREAD_SPLIT - abs(offset), sigma, noise_total, vdd, tau, t0, T_AVAILABLE)

    record = {"corner": corner, "vdd": vdd, "extracted": extracted, "tau": tau, "t0": t0,
              "offset_mean": offset, "offset_sigma": sigma, "noise_estimate": noise_total,
              "fit": [{"split": split, "net": net, "time": time} for split, net, time in points],
              "slice": {"split": slice_split, "time": slice_time, "word_line_v": word_level},
              "t_res_model": predicted, "t_available": T_AVAILABLE,
              "sensitivity": table, "loads": {f"{a}-{b}": value for (a, b), value in loads.items()}}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"loads = {'extracted' if extracted else 'estimated'}")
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
