import importlib.util
import pathlib
import subprocess

import pytest

from measure import trim

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "benches.py"
spec = importlib.util.spec_from_file_location("benches", SCRIPT)
benches = importlib.util.module_from_spec(spec)
spec.loader.exec_module(benches)

VDD = 1.2
BASE = 0.2
# times in ns; PWR rises through half the supply at 2.05 and OLE at 2.35
PWR_UP = 2.0
OLE_UP = 2.3


def pwl(points):
    return "pwl(" + " ".join(f"{time}n {value:.6f}" for time, value in points) + ")"


def step(start, low, high, edge=0.1):
    return [(0, low), (start, low), (start + edge, high)]


def column(bit, sign, bump, bump_at, collapse_at):
    """A stand-in column: the split rises during the sample, moves by bump at bump_at and collapses to zero."""
    split = [(0, 0.0), (1.0, 0.0), (1.8, BASE), (bump_at - 0.5, BASE), (bump_at, BASE + bump),
             (bump_at + 0.5, BASE), (collapse_at, BASE), (collapse_at + 0.3, 0.0)]
    split = [(time, sign * value) for time, value in split]
    out = step(PWR_UP + 0.1, VDD, VDD if sign > 0 else 0.0, 0.4)
    outb = step(PWR_UP + 0.1, VDD, 0.0 if sign > 0 else VDD, 0.4)
    return [
        f".subckt stand_in_column{bit}",
        f"vbl BL 0 {pwl([(time, 1.0 + value / 2) for time, value in split])}",
        f"vblb BLB 0 {pwl([(time, 1.0 - value / 2) for time, value in split])}",
        f"vout OUT 0 {pwl(out)}",
        f"voutb OUTB 0 {pwl(outb)}",
        f".ends stand_in_column{bit}",
    ]


def deck(bumps, pwr_down, precharge_at, collapse_at):
    lines = ["kickback measures on a stand-in core", f".param vdd={VDD}", f"vsupply VDD 0 {VDD}"]
    for bit in range(benches.BITS):
        sign, bump, bump_at = bumps.get(bit, (1, 0.01, 4.0))
        lines += column(bit, sign, bump, bump_at, collapse_at)
    lines += [
        ".subckt stand_in_core",
        f"vpwr PWR 0 {pwl(step(PWR_UP, 0, VDD) + [(pwr_down, VDD), (pwr_down + 0.1, 0)])}",
        f"vole OLE 0 {pwl(step(OLE_UP, 0, VDD))}",
        f"vprecharge PCHI_N 0 {pwl([(0, VDD), (precharge_at, VDD), (precharge_at + 0.5, 0)])}",
    ]
    lines += [f"xcolumn{bit} stand_in_column{bit}" for bit in range(benches.BITS)]
    lines += [".ends stand_in_core", "xcore stand_in_core", ""]
    lines += benches.split_probes() + benches.kick_measures(1e-9, 12e-9)
    lines += [".tran 10p 12n 0 10p", ".control", "set num_threads=1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    path = tmp_path / "kick.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    return trim.read_figures(result.stdout)


def test_peak_inside_the_window_in_both_directions(tmp_path):
    # 30 mV away from zero on a positive and a negative split, 40 mV towards zero on another;
    # the ramp of the sample and the collapse at the precharge stay outside the window
    bumps = {0: (1, 0.03, 4.0), 1: (-1, 0.03, 4.0), 2: (1, -0.04, 5.0)}
    figures = run(tmp_path, deck(bumps, pwr_down=9.0, precharge_at=8.0, collapse_at=8.2))
    assert figures["kick0"] == pytest.approx(0.03, abs=1e-4)
    assert figures["kick1"] == pytest.approx(0.03, abs=1e-4)
    assert figures["kick2"] == pytest.approx(0.04, abs=1e-4)
    assert figures["kick3"] == pytest.approx(0.01, abs=1e-4)
    assert figures["kick_mv"] == pytest.approx(40.0, abs=0.1)
    # both instants, at OLE and with the latch resolved, miss the bump
    assert figures["kick_instant_mv"] < 1.0
    assert figures["regeneration_ns"] == pytest.approx(6.0, abs=0.02)


def test_window_ends_where_pwr_falls_first(tmp_path):
    # the precharge turns on late, and a bump after PWR has fallen is no kickback
    bumps = {0: (1, 0.05, 7.5), 5: (-1, 0.02, 4.0)}
    figures = run(tmp_path, deck(bumps, pwr_down=6.5, precharge_at=10.0, collapse_at=10.2))
    assert figures["kick0"] < 1e-4
    assert figures["kick5"] == pytest.approx(0.02, abs=1e-4)
    assert figures["kick_mv"] == pytest.approx(20.0, abs=0.1)
    assert figures["regeneration_ns"] == pytest.approx(4.5, abs=0.02)


def test_precharge_that_starts_inside_pwr_is_left_out(tmp_path):
    # the collapse begins once PCHI_N is below 90% of the supply, with PWR still high
    figures = run(tmp_path, deck({}, pwr_down=9.0, precharge_at=6.0, collapse_at=6.1))
    assert figures["kick_mv"] == pytest.approx(10.0, abs=0.2)
