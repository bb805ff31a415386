import numpy as np
import pytest

from measure import snm as snm_module

VDD = 1.2


def inverter(x, threshold, gain=2000.0):
    return VDD / 2 * (1 - np.tanh(gain * (x - threshold)))


def curves(threshold_right, threshold_left):
    sweep = np.linspace(0, VDD, 4801)
    return sweep, inverter(sweep, threshold_right), sweep, inverter(sweep, threshold_left)


def test_symmetric_cell_is_half_supply():
    assert snm_module.snm(*curves(0.6, 0.6)) == pytest.approx(0.6, rel=0.02)


def test_smaller_lobe_wins_in_both_orders():
    # thresholds 0.4 and 0.8 give lobes of 0.4 and 0.8
    assert snm_module.snm(*curves(0.4, 0.8)) == pytest.approx(0.4, rel=0.02)
    assert snm_module.snm(*curves(0.8, 0.4)) == pytest.approx(0.4, rel=0.02)


def test_soft_inverters_shrink_the_margin():
    sweep = np.linspace(0, VDD, 4801)
    soft = inverter(sweep, 0.6, gain=4.0)
    value = snm_module.snm(sweep, soft, sweep, soft)
    assert 0.05 < value < 0.5


def test_monostable_cell_has_no_margin():
    sweep = np.linspace(0, VDD, 4801)
    # a curve that sits above the mirror everywhere leaves one lobe empty
    assert snm_module.snm(sweep, inverter(sweep, 1.0), sweep, inverter(sweep, 1.0) * 0 + 1.1) == 0.0


def test_reads_bench_files(tmp_path, capsys):
    q, qb, qb_in, q_out = curves(0.5, 0.7)
    np.savetxt(tmp_path / "vtc_right.txt", np.column_stack([q, qb]))
    np.savetxt(tmp_path / "vtc_left.txt", np.column_stack([qb_in, q_out]))
    assert snm_module.main(["snm", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.strip()
    assert printed.startswith("snm_mv = ")
    assert float(printed.split("=")[1]) == pytest.approx(500.0, rel=0.02)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        snm_module.main(["snm", str(tmp_path)])


def test_garbled_file_fails(tmp_path):
    (tmp_path / "vtc_right.txt").write_text("0 1.2\nnot a number\n")
    (tmp_path / "vtc_left.txt").write_text("0 1.2\n")
    with pytest.raises(ValueError):
        snm_module.main(["snm", str(tmp_path)])
