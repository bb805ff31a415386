import pathlib
import re

import pytest

from measure import trim

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "trim_run.log"


def case_text():
    return CASE.read_text()


def replace_figure(text, name, value):
    return re.sub(rf"^{name}\s*=.*$", f"{name} = {value}", text, flags=re.MULTILINE)


def test_case_log_gives_weakest_split_and_largest_kick():
    split, kick = trim.column_figures(trim.read_figures(case_text()))
    assert split == pytest.approx(123.4)
    assert kick == pytest.approx(2.5)


def test_weakest_column_wins_in_both_orders():
    text = replace_figure(case_text(), "latch9", "2.09e-01")
    text = replace_figure(text, "latch0", "-1.111e-01")
    text = replace_figure(text, "kick4", "5e-05")
    text = replace_figure(text, "kick15", "-3.3e-03")
    split, kick = trim.column_figures(trim.read_figures(text))
    assert split == pytest.approx(111.1)
    assert kick == pytest.approx(3.3)


def test_missing_column_fails():
    text = "\n".join(line for line in case_text().splitlines() if not line.startswith("latch3 "))
    with pytest.raises(ValueError):
        trim.column_figures(trim.read_figures(text))


def test_garbled_column_fails():
    text = replace_figure(case_text(), "kick7", "8.0e-0x")
    with pytest.raises(ValueError):
        trim.column_figures(trim.read_figures(text))


def test_required_split_counts_offset_and_kickback():
    # six sigmas of 12 mV and 10 mV of kickback, over a corner ratio of 0.8
    assert trim.required_split(10.0, 12.0, 6, 0.8) == pytest.approx(102.5)


def test_shortest_code_that_meets_the_rule():
    code, margin = trim.choose([50.0, 100.0, 150.0, 200.0], [10.0] * 4, 12.0, 6, 0.8)
    assert code == 2
    assert margin == pytest.approx(47.5)


def test_code_one_when_it_meets_the_rule():
    code, margin = trim.choose([50.0, 110.0, 150.0, 200.0], [10.0] * 4, 12.0, 6, 0.8)
    assert code == 1
    assert margin == pytest.approx(7.5)


def test_each_code_uses_its_own_kickback():
    code, _ = trim.choose([50.0, 110.0, 150.0, 200.0], [10.0, 20.0, 10.0, 10.0], 12.0, 6, 0.8)
    assert code == 2


def test_end_codes_are_never_chosen():
    code, margin = trim.choose([120.0, 150.0, 180.0, 210.0], [5.0] * 4, 12.0, 6, 0.8)
    assert code == 1
    assert margin == pytest.approx(150.0 - 96.25)
    assert trim.choose([20.0, 40.0, 60.0, 200.0], [5.0] * 4, 12.0, 6, 0.8) == (None, None)


def test_codes_that_do_not_add_split_fail():
    assert trim.choose([50.0, 120.0, 110.0, 200.0], [5.0] * 4, 12.0, 6, 0.8) == (None, None)


def test_wrong_number_of_codes_fails():
    with pytest.raises(ValueError):
        trim.choose([50.0, 100.0, 150.0], [5.0] * 3, 12.0, 6, 0.8)


def fake_ngspice(splits_mv, kick_mv, returncode=0):
    def run(arguments, cwd, stdout, stderr):
        code = int(re.search(r"trim(\d)\.sp$", arguments[-1]).group(1))
        text = case_text()
        for bit in range(trim.COLUMNS):
            sign = -1 if bit % 3 == 0 else 1
            text = replace_figure(text, f"latch{bit}", f"{sign * splits_mv[code] / 1000:.6e}")
            text = replace_figure(text, f"kick{bit}", f"{kick_mv / 1000:.6e}")
        stdout.write(text)

        class Result:
            pass

        result = Result()
        result.returncode = returncode
        return result

    return run


def search_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def test_search_prints_code_and_margin(monkeypatch, tmp_path, capsys):
    search_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(trim.subprocess, "run", fake_ngspice([40.0, 115.0, 160.0, 210.0], 5.0))
    assert trim.main() == 0
    figures = trim.read_figures(capsys.readouterr().out)
    assert figures["chosen_code"] == 1
    assert figures["margin_mv"] == pytest.approx(115.0 - 77.0 / trim.CORNER_RATIO, abs=0.01)
    assert figures["split_code2_mv"] == pytest.approx(160.0)
    assert figures["code_error"] == abs(1 - figures["held_code"])


def test_search_without_a_code_fails_the_row(monkeypatch, tmp_path, capsys):
    search_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(trim.subprocess, "run", fake_ngspice([10.0, 20.0, 30.0, 40.0], 5.0))
    assert trim.main() == 0
    figures = trim.read_figures(capsys.readouterr().out)
    assert figures["code_error"] >= 2


def test_failed_simulation_stops_the_search(monkeypatch, tmp_path):
    search_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(trim.subprocess, "run", fake_ngspice([40.0, 115.0, 160.0, 210.0], 5.0, returncode=1))
    with pytest.raises(RuntimeError):
        trim.main()


def test_missing_settings_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(KeyError):
        trim.main()
