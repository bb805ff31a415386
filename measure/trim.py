"""Trim search: the latch split of each code at the end of the sample, and the code it chooses."""

import importlib.util
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CODES = range(4)
COLUMNS = 16

# The split at fs_hot, the worst corner, came to 0.77 of the split at tt for the held code
# (kickback bench), so the split asked for at tt is the one asked for there over 0.75.
CORNER_RATIO = 0.75

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.IGNORECASE)


def load_benches():
    spec = importlib.util.spec_from_file_location("benches", ROOT / "scripts" / "benches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_figures(text):
    """Every `name = number` line of an ngspice log; a later line replaces an earlier one."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                figures[match.group(1).lower()] = None
    return figures


def column_figures(figures):
    """Smallest latch split and largest kickback over the columns, both in mV."""
    splits = []
    kicks = []
    for bit in range(COLUMNS):
        split = figures.get(f"latch{bit}")
        kick = figures.get(f"kick{bit}")
        if split is None or kick is None:
            raise ValueError(f"column {bit}: split or kickback missing or not a number")
        splits.append(abs(split) * 1000.0)
        kicks.append(abs(kick) * 1000.0)
    return min(splits), max(kicks)


def required_split(kick_mv, sigma_mv, sigmas, ratio=CORNER_RATIO):
    return (sigmas * sigma_mv + kick_mv) / ratio


def choose(splits, kicks, sigma_mv, sigmas, ratio=CORNER_RATIO):
    """Shortest code with a shorter and a longer neighbour whose split meets the requirement.

    Each code must add split, or the codes are not a trim. Returns the code and its margin
    in mV, or (None, None) when no such code meets it.
    """
    if len(splits) != len(CODES) or len(kicks) != len(CODES):
        raise ValueError("one split and one kickback for each code")
    if any(later <= earlier for earlier, later in zip(splits, splits[1:])):
        return None, None
    for code in CODES[1:-1]:
        margin = splits[code] - required_split(kicks[code], sigma_mv, sigmas, ratio)
        if margin >= 0:
            return code, margin
    return None, None


def run_code(benches, code, folder, header, netlist):
    title, body = benches.kickback_deck(code).split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    deck = folder / f"trim{code}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    log = folder / f"trim{code}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or "simulation(s) aborted" in text:
        raise RuntimeError(f"code {code}: ngspice failed, see {log}")
    return column_figures(read_figures(text))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    benches = load_benches()

    splits = []
    kicks = []
    for code in CODES:
        split, kick = run_code(benches, code, folder, header, netlist)
        print(f"split_code{code}_mv = {split:.2f}")
        print(f"kick_code{code}_mv = {kick:.4f}")
        splits.append(split)
        kicks.append(kick)

    chosen, margin = choose(splits, kicks, benches.OFFSET_SIGMA_MV, benches.SIGMAS)
    held = benches.TRIM_CODE
    # no code meeting the rule counts as a miss of two codes, so the row fails
    print(f"chosen_code = {len(CODES) if chosen is None else chosen}")
    print(f"margin_mv = {-1.0 if margin is None else margin:.2f}")
    print(f"held_code = {held}")
    print(f"code_error = {2 if chosen is None else abs(chosen - held)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        sys.exit(1)
