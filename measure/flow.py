"""Run the controller through the kit's stock OpenROAD flow and print its figures."""

import os
import pathlib
import re
import subprocess
import sys

PLATFORM = "ihp-sg13g2"
DESIGN = "lyssram_ctrl"
THREADS = 2
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TIMING_FIGURES = ("setup_slack_ns", "hold_slack_ns", "matched_slack_ns")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def last_count(text, pattern, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise ValueError(f"no {what} in the route log")
    return int(counts[-1])


def route_violations(route_log, drc_report):
    """Violations left after detailed routing: design rules and antenna nets.

    The router's last count and the entries of its final report must both be
    read; the larger of the two is taken.
    """
    drc = last_count(route_log, r"Number of violations = (\d+)\.", "violation count")
    listed = len(re.findall(r"^\s*violation type:", drc_report, flags=re.MULTILINE))
    antenna = last_count(route_log, r"ANT-0002\] Found (\d+) net violations", "antenna count")
    return max(drc, listed) + antenna


def timing_figures(text):
    figures = {}
    for name in TIMING_FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
            raise ValueError(f"{name}: expected one number, found {found}")
        figures[name] = float(found[0])
    return figures


def worst(per_corner):
    """Smallest value of each figure over the corners, with the corner that gave it."""
    if not per_corner:
        raise ValueError("no corner timed")
    result = {}
    for name in TIMING_FIGURES:
        corner = min(per_corner, key=lambda c: per_corner[c][name])
        result[name] = (per_corner[corner][name], corner)
    return result


def run(command, log, env):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        sys.stdout.write(pathlib.Path(log).read_text()[-3000:])
        raise RuntimeError(f"{command[0]} exited with {status}, see {log}")


def collect(work):
    """Route violations and each corner's timing figures from a finished run."""
    route_log = (work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log").read_text()
    drc_report = (work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt").read_text()
    violations = route_violations(route_log, drc_report)
    per_corner = {corner: timing_figures((work / f"timing_{corner}.log").read_text()) for corner in CORNERS}
    return violations, per_corner


def main(argv):
    root = pathlib.Path.cwd()
    flow_home = pathlib.Path(os.environ["FLOW_HOME"])
    liberty = pathlib.Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref/sg13g2_stdcell/lib"
    base = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "build/flow"))
    work = (base / "orfs").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # a fresh run, so the RTL is read as it is now
    env = dict(os.environ, LYSSRAM_ROOT=str(root))
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={root}/flow/config.mk",
            f"WORK_HOME={work}", f"LYSSRAM_ROOT={root}", f"NUM_CORES={THREADS}"]
    run(make + ["clean_all"], work / "clean.log", env)
    for corner in CORNERS:
        (work / f"timing_{corner}.log").unlink(missing_ok=True)
    run(make, work / "make.log", env)

    results = work / "results" / PLATFORM / DESIGN / "base"
    for corner, library in CORNERS.items():
        timing_env = dict(env, FLOW_CORNER=corner, FLOW_LIBERTY=str(liberty / library),
                          FLOW_RESULTS=str(results), FLOW_SDC=str(root / "flow/constraint.sdc"))
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS),
             str(root / "flow/timing.tcl")], work / f"timing_{corner}.log", timing_env)

    violations, per_corner = collect(work)
    for corner, figures in per_corner.items():
        for name, value in figures.items():
            print(f"{corner}_{name} = {value:.4f}")
    print(f"route_violations = {violations}")
    for name, (value, corner) in worst(per_corner).items():
        print(f"{name} = {value:.4f}")
        print(f"worst {name} at the {corner} corner")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
