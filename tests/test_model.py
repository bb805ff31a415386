import math
import pathlib
import re

import pytest

import model
from measure import model as bench

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 1.2
TAU = 50e-12
T0 = 200e-12


def block_figures(text=None):
    return bench.read_figures(text if text is not None else (CASES / "model_block.log").read_text())


def replace_figure(text, name, value):
    return re.sub(rf"^{name}\s*=.*$", f"{name} = {value}", text, flags=re.MULTILINE)


# resolution time

def test_ln_law_at_two_splits():
    assert model.resolution_time(0.01, VDD, TAU, T0) == pytest.approx(200e-12 + 50e-12 * math.log(60))
    assert model.resolution_time(0.04, VDD, TAU, T0) == pytest.approx(200e-12 + 50e-12 * math.log(15))


def test_fit_recovers_tau_and_t0_from_two_splits():
    splits = [0.01, 0.04]
    times = [model.resolution_time(split, VDD, TAU, T0) for split in splits]
    tau, t0 = model.fit_regeneration(splits, times, VDD)
    assert tau == pytest.approx(TAU, rel=1e-9)
    assert t0 == pytest.approx(T0, rel=1e-9)


def test_doubled_tau_misses_the_agreement_row():
    right = model.resolution_time(0.02, VDD, TAU, T0)
    wrong = model.resolution_time(0.02, VDD, 2 * TAU, T0)
    assert abs(wrong - right) / right * 100 > 15


def test_fit_refuses_a_time_that_falls_with_the_split():
    with pytest.raises(ValueError):
        model.fit_regeneration([0.01, 0.04], [300e-12, 400e-12], VDD)


def test_split_must_be_positive():
    with pytest.raises(ValueError):
        model.resolution_time(-0.02, VDD, TAU, T0)


# split that a cell builds

def test_cell_split_from_current_and_capacitance():
    # 20 uA for 100 ps into 20 fF of bitline and 5 fF of latch node
    assert model.cell_split(20e-6, 1.1e-9, 1.0e-9, 20e-15, 5e-15) == pytest.approx(0.08)


def test_doubled_capacitance_halves_the_split():
    once = model.cell_split(20e-6, 1.1e-9, 1.0e-9, 20e-15, 5e-15)
    twice = model.cell_split(20e-6, 1.1e-9, 1.0e-9, 40e-15, 10e-15)
    assert twice == pytest.approx(once / 2)


def test_latch_trails_the_bitline_by_the_pass_gate_lag():
    # 5 kohm into 10 fF in series with 20 fF is a 33.3 ps lag, short against the 200 ps window
    split = model.latch_split(20e-6, 1.2e-9, 1.0e-9, 20e-15, 10e-15, 5e3)
    slope = 20e-6 / 30e-15
    lag = 5e3 * 10e-15 * 20e-15 / 30e-15
    assert split == pytest.approx(slope * (200e-12 - lag * (1 - math.exp(-200e-12 / lag))))
    assert split == pytest.approx(slope * (200e-12 - lag), rel=1e-3)


def test_sample_ending_before_the_word_line_fails():
    with pytest.raises(ValueError):
        model.cell_split(20e-6, 1.0e-9, 1.1e-9, 20e-15, 5e-15)


# misread probability

def test_offset_and_noise_add_in_quadrature():
    assert model.total_sigma(0.008, 0.006) == pytest.approx(0.010)


def test_misread_at_six_sigma():
    probability = model.misread_probability(0.06, 0.008, 0.006, VDD, TAU, T0, 3e-9)
    assert probability == pytest.approx(9.866e-10, rel=1e-3)


def test_latch_that_has_not_resolved_counts_as_a_misread():
    # time available leaves 10 mV unresolved, so the margin is 50 mV, five sigma
    t_available = T0 + TAU * math.log(VDD / 2 / 0.01)
    assert model.unresolved_split(VDD, TAU, T0, t_available) == pytest.approx(0.01)
    probability = model.misread_probability(0.06, 0.008, 0.006, VDD, TAU, T0, t_available)
    assert probability == pytest.approx(2.8665e-7, rel=1e-3)


def test_no_time_to_resolve_always_misreads():
    assert model.misread_probability(0.06, 0.008, 0.006, VDD, TAU, T0, T0) == 1.0


def test_offset_sigma_of_independent_terms():
    assert model.offset_sigma([(1.0, 0.003), (-1.0, 0.004)]) == pytest.approx(0.005)


def test_worst_corner_in_both_orders():
    assert model.worst_corner({"tt": 3.0, "ss_cold": 9.0}) == "ss_cold"
    assert model.worst_corner({"ss_cold": 9.0, "tt": 3.0}) == "ss_cold"
    assert model.worst_corner({"ff_hot": 1.0, "fs_hot": 0.5}) == "ff_hot"
    assert model.worst_corner({"fs_hot": 0.5, "ff_hot": 1.0}) == "ff_hot"


def test_worst_corner_refuses_a_missing_figure():
    with pytest.raises(ValueError):
        model.worst_corner({"tt": 3.0, "ss_cold": float("nan")})


# bench output

def test_case_gives_unit_threshold_sensitivity_of_the_nmos_pair():
    params = {"xmn1": {"w": 1.4e-6, "l": 0.3e-6}, "xmn2": {"w": 1.4e-6, "l": 0.3e-6}}
    table = bench.sensitivities(block_figures(), params)
    assert table["xmn1"]["vt"] == pytest.approx(1.0, abs=0.02)
    assert table["xmn2"]["vt"] == pytest.approx(-1.0, abs=0.02)


def test_case_fit_is_a_rising_ln_law():
    points = bench.regeneration(block_figures(), VDD)
    tau, t0 = model.fit_regeneration([net for _, net, _ in points], [time for _, _, time in points], VDD)
    assert 60e-12 < tau < 100e-12
    assert 250e-12 < t0 < 350e-12


def test_systematic_offset_sign_follows_the_balance():
    figures = block_figures()
    offset = bench.systematic_offset(figures)
    # the unbalanced latch difference at zero input is positive, so it balances at a negative split
    assert offset < 0
    figures["zero_probe"] = -figures["zero_probe"]
    assert bench.systematic_offset(figures) > 0


def test_swapped_probe_runs_fail():
    figures = block_figures()
    figures["plus_probe"], figures["minus_probe"] = figures["minus_probe"], figures["plus_probe"]
    with pytest.raises(bench.BenchError):
        bench.slope(figures)


def test_decision_against_the_input_fails():
    text = replace_figure((CASES / "model_block.log").read_text(), "fit2_final", "-1.19")
    with pytest.raises(bench.BenchError):
        bench.regeneration(block_figures(text), VDD)


def test_missing_output_fails():
    text = "\n".join(line for line in (CASES / "model_block.log").read_text().splitlines()
                     if not line.startswith("fit1_tres"))
    with pytest.raises(bench.BenchError):
        bench.regeneration(block_figures(text), VDD)


def test_garbled_output_fails():
    text = replace_figure((CASES / "model_block.log").read_text(), "vt_xmn1_probe", "-1.34e-0x")
    with pytest.raises(bench.BenchError):
        bench.sensitivities(block_figures(text), {"xmn1": {"w": 1.4e-6, "l": 0.3e-6}})


def test_noise_case_and_an_unbalanced_latch():
    figures = bench.read_figures((CASES / "model_noise.log").read_text())
    total, sample, latch = bench.input_noise(figures, 1.0)
    assert total == pytest.approx(math.hypot(1.17093e-3, 1.08244e-3))
    figures["balance_v"] = 0.3
    with pytest.raises(bench.BenchError):
        bench.input_noise(figures, 1.0)


def test_empty_noise_output_fails():
    figures = bench.read_figures("sample_noise_v =\nbalance_v = 0\nlatch_noise_v = 1e-3\n")
    with pytest.raises(bench.BenchError):
        bench.input_noise(figures, 1.0)


# netlist handling

COLUMN = """.subckt lyssram_column BL BLB VDD VSS
X1 out SMP_N bl VDD sg13_lv_pmos w=0.5u l=0.13u
Cw0 bl VSS 10f
Cw1 BL WL0 2.5f
Cw2 out outb 0.6f
Cw3 outb VDD 4e-15
Cw4 D VSS 1f
Cw5 out xsense_tail 0.5f
.ends
"""

SENSE = """.subckt lyssram_sense_amp BL BLB EQ SMP_N PWR PWR_N OUT OUTB VDD VSS
XMPH top PWR_N VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMP1 OUT OUTB top VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMP2 OUTB OUT top VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN1 OUT OUTB tail VSS sg13_lv_nmos w=1.4u l=0.3u ng=1 m=1
XMN2 OUTB OUT tail VSS sg13_lv_nmos w=1.4u l=0.3u ng=1 m=1
XMPS1 OUT SMP_N BL VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPS2 OUTB SMP_N BLB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
"""


def test_extracted_loads_of_the_column():
    loads, extracted = bench.column_loads(COLUMN, ["sense_tail"])
    assert extracted
    # the word line holds still during a read, so its coupling goes to ground
    assert loads[("0", "bl")] == pytest.approx(12.5e-15)
    assert loads[("out", "outb")] == pytest.approx(0.6e-15)
    assert loads[("outb", "vdd")] == pytest.approx(4e-15)
    assert loads[("out", "sense_tail")] == pytest.approx(0.5e-15)
    assert ("0", "d") not in loads


def test_schematic_column_takes_the_estimated_loads():
    loads, extracted = bench.column_loads(".subckt lyssram_column BL BLB\n.ends\n")
    assert not extracted
    assert loads == bench.ESTIMATED_LOADS


def test_probe_copy_moves_each_paired_gate_behind_a_source():
    text, params, inner = bench.probe_subckt(SENSE)
    assert text.startswith(".subckt lyssram_sense_amp_probe BL BLB EQ SMP_N PWR PWR_N OUT OUTB VDD VSS top tail")
    assert "vxmn1 gate_xmn1 OUTB {vt_xmn1}" in text
    assert "XMN1 OUT gate_xmn1 tail VSS sg13_lv_nmos w={w_xmn1} l={l_xmn1}" in text
    assert inner == ["sense_top", "sense_tail"]
    assert params["xmn2"]["w"] == pytest.approx(1.4e-6)
    assert params["xmps1"]["type"] == "sg13_lv_pmos"


def test_drawn_diffusions_follow_a_swapped_drain():
    text, _, inner = bench.probe_subckt(SENSE)
    nets = "bl blb eq smp_n pwr pwr_n out outb vdd 0".split() + inner
    devices = bench.extracted_devices(COLUMN.replace(
        "X1 out SMP_N bl VDD sg13_lv_pmos w=0.5u l=0.13u",
        "X1 bl SMP_N out VDD sg13_lv_pmos ad=0.2p as=0.1p pd=1.7u ps=0.9u w=0.5u l=0.13u pre_layout=0"), inner)
    drawn = bench.as_drawn(text, nets, devices)
    line = next(line for line in drawn.splitlines() if line.startswith("XMPS1"))
    assert "as=0.2p ad=0.1p ps=1.7u pd=0.9u pre_layout=0" in line
    untouched = next(line for line in drawn.splitlines() if line.startswith("XMPS2"))
    assert "pre_layout" not in untouched


def test_probe_copy_fails_without_a_paired_device():
    with pytest.raises(bench.BenchError):
        bench.probe_subckt(SENSE.replace("XMPS2", "XMPS3"))


def test_kit_sigma_terms_scale_with_area():
    mismatch = {"sg13_lv_nmos": {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}}
    terms = bench.device_terms({"vt": 1.0, "w": 0.0, "l": 0.0},
                               {"w": 1.4e-6, "l": 0.3e-6, "type": "sg13_lv_nmos"}, mismatch)
    assert model.offset_sigma(terms) == pytest.approx(0.0039 / math.sqrt(0.42))
