import pathlib

import pytest

from measure import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_clean_route_counts_the_last_iteration():
    assert flow.route_violations(case("flow_route.log"), "") == 0


def test_report_entries_count_when_the_log_says_less():
    assert flow.route_violations(case("flow_route.log"), case("flow_drc.rpt")) == 2


def test_antenna_nets_count():
    text = case("flow_route.log") + "[INFO ANT-0002] Found 3 net violations.\n"
    assert flow.route_violations(text, "") == 3


def test_route_log_without_a_count_fails():
    text = "\n".join(line for line in case("flow_route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(ValueError):
        flow.route_violations(text, "")


def test_timing_log_gives_its_figures():
    figures = flow.timing_figures(case("flow_timing.log"))
    assert figures == {"setup_slack_ns": 0.3276, "hold_slack_ns": 0.185, "matched_slack_ns": 0.3276}


def test_negative_slack_keeps_its_sign():
    text = case("flow_timing.log").replace("hold_slack_ns = 0.1850", "hold_slack_ns = -0.0420")
    assert flow.timing_figures(text)["hold_slack_ns"] == pytest.approx(-0.042)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("hold_slack_ns = 0.1850", "hold_slack_ns = nan"),
    lambda text: text.replace("hold_slack_ns = 0.1850", "hold_slack_ns = "),
    lambda text: text.replace("matched_slack_ns = 0.3276\n", ""),
    lambda text: text + "setup_slack_ns = 1.0\n",
    lambda text: "",
])
def test_garbled_timing_log_fails(damage):
    with pytest.raises(ValueError):
        flow.timing_figures(damage(case("flow_timing.log")))


def test_worst_corner_in_both_orders():
    slow = {"setup_slack_ns": 0.33, "hold_slack_ns": 0.19, "matched_slack_ns": 0.33}
    fast = {"setup_slack_ns": 0.15, "hold_slack_ns": 0.25, "matched_slack_ns": 0.41}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        result = flow.worst(corners)
        assert result["setup_slack_ns"] == (0.15, "fast")
        assert result["hold_slack_ns"] == (0.19, "slow")
        assert result["matched_slack_ns"] == (0.33, "slow")


def test_no_corner_fails():
    with pytest.raises(ValueError):
        flow.worst({})


def finished_run(folder):
    logs = folder / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    reports = folder / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(case("flow_route.log"))
    (reports / "5_route_drc.rpt").write_text("")
    for corner in flow.CORNERS:
        (folder / f"timing_{corner}.log").write_text(case("flow_timing.log"))
    return reports


def test_finished_run_is_read(tmp_path):
    finished_run(tmp_path)
    violations, per_corner = flow.collect(tmp_path)
    assert violations == 0
    assert set(per_corner) == {"slow", "fast"}
    assert per_corner["fast"]["setup_slack_ns"] == pytest.approx(0.3276)


def test_missing_report_fails(tmp_path):
    reports = finished_run(tmp_path)
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(FileNotFoundError):
        flow.collect(tmp_path)


def test_missing_corner_fails(tmp_path):
    finished_run(tmp_path)
    (tmp_path / "timing_fast.log").unlink()
    with pytest.raises(FileNotFoundError):
        flow.collect(tmp_path)
