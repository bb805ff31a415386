"""Read static noise margin from the two half-cell transfer curves."""

import os
import sys

import numpy as np


def load_curve(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or data.shape[0] < 10:
        raise ValueError(f"{path}: expected two columns of at least 10 points")
    if not np.all(np.isfinite(data[:, :2])):
        raise ValueError(f"{path}: non-finite values")
    return data[:, 0], data[:, 1]


def rotate(x, y):
    u = (x - y) / np.sqrt(2.0)
    v = (x + y) / np.sqrt(2.0)
    order = np.argsort(u)
    return u[order], v[order]


def snm(q_in, qb_out, qb_in, q_out):
    """Side of the largest square in the smaller lobe of the butterfly.

    The first curve is QB against a forced Q, the second Q against a forced QB.
    Both are rotated by 45 degrees; the largest vertical gap between them in each
    lobe is the diagonal of that lobe's square.
    """
    u_a, v_a = rotate(np.asarray(q_in), np.asarray(qb_out))
    u_b, v_b = rotate(np.asarray(q_out), np.asarray(qb_in))
    low = max(u_a[0], u_b[0])
    high = min(u_a[-1], u_b[-1])
    if high <= low:
        raise ValueError("the two curves do not overlap")
    grid = np.linspace(low, high, 4001)
    gap = np.interp(grid, u_a, v_a) - np.interp(grid, u_b, v_b)
    upper, lower = gap.max(), (-gap).max()
    if upper <= 0 or lower <= 0:
        return 0.0
    return min(upper, lower) / np.sqrt(2.0)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    q_in, qb_out = load_curve(os.path.join(folder, "vtc_right.txt"))
    qb_in, q_out = load_curve(os.path.join(folder, "vtc_left.txt"))
    print(f"snm_mv = {1000.0 * snm(q_in, qb_out, qb_in, q_out):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
