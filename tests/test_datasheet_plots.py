import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"

spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_access_by_corner_and_temperature():
    access = plots.read_access(CASES / "values.csv")
    assert access == {("tt", -40.0): 2.5, ("tt", 105.0): 2.75, ("ss_cold", -40.0): 4.25, ("ss_cold", 105.0): 4.5}


def test_access_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        plots.read_access(tmp_path / "values.csv")


def test_access_without_rows_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nsa_offset,tt,8.5,mV,schematic\n")
    with pytest.raises(ValueError):
        plots.read_access(values)


def test_access_garbled_place_and_unit_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nread_access,tt at -40,2.5,ns,schematic\n")
    with pytest.raises(ValueError):
        plots.read_access(values)
    values.write_text("row,where,value,unit,netlist\nread_access,tt temp=-40,2500,ps,schematic\n")
    with pytest.raises(ValueError):
        plots.read_access(values)


def test_offsets_take_the_last_figure_of_each_sample():
    assert plots.read_offsets(CASES / "offset") == [-2.25, 4.0]


def test_offsets_missing_or_garbled_fail(tmp_path):
    with pytest.raises(ValueError):
        plots.read_offsets(tmp_path)
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_1" / "run.log").write_text("offset_mv = nan?\n")
    with pytest.raises(ValueError):
        plots.read_offsets(tmp_path)
    (tmp_path / "tt_sample_1" / "run.log").write_text("offset_mv = nan\n")
    with pytest.raises(ValueError):
        plots.read_offsets(tmp_path)
