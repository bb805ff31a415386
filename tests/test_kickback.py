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


def resolve(settled_at):
    """Latch nodes that part over the 0.4 ns before settled_at, 98% apart 8 ps before it."""
    return [(0, 0.0), (settled_at - 0.4, 0.0), (settled_at, 1.0)]


def column(bit, sign, bump, bump_at, collapse_at, latch):
    """A stand-in column: the split rises during the sample, moves by bump at bump_at and collapses to zero.

    latch gives the latch nodes' distance as a fraction of the supply over time.
    """
    split = [(0, 0.0), (1.0, 0.0), (1.8, BASE), (bump_at - 0.5, BASE), (bump_at, BASE + bump),
             (bump_at + 0.5, BASE), (collapse_at, BASE), (collapse_at + 0.3, 0.0)]
    split = [(time, sign * value) for time, value in split]
    high = [(time, VDD) for time, _ in latch]
    low = [(time, VDD * (1 - part)) for time, part in latch]
    out, outb = (high, low) if sign > 0 else (low, high)
    return [
        f".subckt stand_in_column{bit}",
        f"vbl BL 0 {pwl([(time, 1.0 + value / 2) for time, value in split])}",
        f"vblb BLB 0 {pwl([(time, 1.0 - value / 2) for time, value in split])}",
        f"vout OUT 0 {pwl(out)}",
        f"voutb OUTB 0 {pwl(outb)}",
        f".ends stand_in_column{bit}",
    ]


def deck(columns, pwr_down, precharge_at, collapse_at):
    lines = ["kickback measures on a stand-in core", f".param vdd={VDD}", f"vsupply VDD 0 {VDD}"]
    for bit in range(benches.BITS):
        sign, bump, bump_at, latch = columns.get(bit, (1, 0.01, 4.0, resolve(6.0)))
        lines += column(bit, sign, bump, bump_at, collapse_at, latch)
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


def test_peak_before_the_latch_settles_in_both_directions(tmp_path):
    # 30 mV away from zero on a positive and a negative split, 40 mV towards zero on another;
    # the ramp of the sample and the collapse at the precharge stay outside the window
    columns = {0: (1, 0.03, 4.0, resolve(6.0)), 1: (-1, 0.03, 4.0, resolve(6.0)), 2: (1, -0.04, 5.0, resolve(6.0))}
    figures = run(tmp_path, deck(columns, pwr_down=9.0, precharge_at=8.0, collapse_at=8.2))
    assert figures["kick0"] == pytest.approx(0.03, abs=1e-4)
    assert figures["kick1"] == pytest.approx(0.03, abs=1e-4)
    assert figures["kick2"] == pytest.approx(0.04, abs=1e-4)
    assert figures["kick3"] == pytest.approx(0.01, abs=1e-4)
    assert figures["kick_mv"] == pytest.approx(40.0, abs=0.1)
    assert figures["kick_to_precharge_mv"] == pytest.approx(40.0, abs=0.1)
    # both instants, at OLE and with the latch resolved, miss the bump
    assert figures["kick_instant_mv"] < 1.0
    assert figures["settle_ns"] == pytest.approx(3.942, abs=0.02)
    assert figures["regeneration_ns"] == pytest.approx(6.0, abs=0.02)


def test_window_ends_where_the_latch_settles_first(tmp_path):
    # columns 0 and 2 settle at 3 ns and then drift 50 mV and 45 mV on splits of either sign;
    # column 1 moves 20 mV before it settles at 7 ns
    columns = {0: (1, 0.05, 5.0, resolve(3.0)), 1: (-1, 0.02, 5.0, resolve(7.0)), 2: (-1, 0.045, 5.0, resolve(3.0))}
    figures = run(tmp_path, deck(columns, pwr_down=9.0, precharge_at=8.0, collapse_at=8.2))
    assert figures["kick0"] < 1e-4
    assert figures["kick_to_precharge0"] == pytest.approx(0.05, abs=1e-4)
    assert figures["kick2"] < 1e-4
    assert figures["kick_to_precharge2"] == pytest.approx(0.045, abs=1e-4)
    assert figures["kick1"] == pytest.approx(0.02, abs=1e-4)
    assert figures["kick_to_precharge1"] == pytest.approx(0.02, abs=1e-4)
    assert figures["kick_mv"] == pytest.approx(20.0, abs=0.1)
    assert figures["kick_to_precharge_mv"] == pytest.approx(50.0, abs=0.1)
    assert figures["settle_ns"] == pytest.approx(4.942, abs=0.02)


def test_window_ends_at_the_precharge_when_the_latch_settles_later(tmp_path):
    # column 0 settles after the precharge has returned, column 1 stops at 95% of the supply;
    # both keep their bump, which a window closed at 90% would drop from column 1
    columns = {0: (1, 0.03, 5.0, resolve(9.0)),
               1: (-1, 0.025, 5.0, [(0, 0.0), (2.6, 0.0), (3.0, 0.95)])}
    figures = run(tmp_path, deck(columns, pwr_down=9.5, precharge_at=6.0, collapse_at=6.1))
    assert figures["kick0"] == pytest.approx(0.03, abs=1e-4)
    assert figures["kick1"] == pytest.approx(0.025, abs=1e-4)
    assert figures["kick_mv"] == pytest.approx(30.0, abs=0.1)
    assert figures["kick_to_precharge_mv"] == pytest.approx(30.0, abs=0.1)
    assert figures["regeneration_ns"] == pytest.approx(4.0, abs=0.02)


def test_latch_that_lets_go_stays_settled(tmp_path):
    # the latch nodes fall back to half the supply before PWR does, and a bump after that is leakage
    columns = {3: (1, 0.04, 6.5, [(0, 0.0), (2.6, 0.0), (3.0, 1.0), (5.0, 1.0), (5.2, 0.5)])}
    figures = run(tmp_path, deck(columns, pwr_down=9.0, precharge_at=8.0, collapse_at=8.2))
    assert figures["kick3"] < 1e-4
    assert figures["kick_to_precharge3"] == pytest.approx(0.04, abs=1e-4)
    assert figures["kick_mv"] == pytest.approx(10.0, abs=0.1)


def test_window_ends_where_pwr_falls_first(tmp_path):
    # the precharge and the latch come late, and a bump after PWR has fallen is no kickback
    columns = {0: (1, 0.05, 7.5, resolve(10.0)), 5: (-1, 0.02, 4.0, resolve(10.0))}
    figures = run(tmp_path, deck(columns, pwr_down=6.5, precharge_at=10.0, collapse_at=10.2))
    assert figures["kick0"] < 1e-4
    assert figures["kick_to_precharge0"] < 1e-4
    assert figures["kick5"] == pytest.approx(0.02, abs=1e-4)
    assert figures["kick_mv"] == pytest.approx(20.0, abs=0.1)
    assert figures["regeneration_ns"] == pytest.approx(4.5, abs=0.02)


def test_precharge_that_starts_inside_pwr_is_left_out(tmp_path):
    # the collapse begins once PCHI_N is below 90% of the supply, with PWR still high and the latch unsettled
    columns = {bit: (1, 0.01, 4.0, resolve(7.0)) for bit in range(benches.BITS)}
    figures = run(tmp_path, deck(columns, pwr_down=9.0, precharge_at=6.0, collapse_at=6.1))
    assert figures["kick_mv"] == pytest.approx(10.0, abs=0.2)
    assert figures["kick_to_precharge_mv"] == pytest.approx(10.0, abs=0.2)
