#!/usr/bin/env python3
"""Plot of the measured tap weights of taps_full against their codes, from the weight extraction's listing."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROW = re.compile(r"^\* set +\d+ tap (\d) code +([+-]\d+) weight +([+-][\d.]+) error +([\d.]+) %FS$")


def read(paths):
    rows = []
    for path in paths:
        found = [tuple(float(x) for x in match.groups()) for match in map(ROW.match, Path(path).read_text().split("\n")) if match]
        if not found:
            raise SystemExit(f"plot_taps: {path} holds no weight rows")
        rows += found
    return rows


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: plot_taps.py OUT.png post.log [post.log ...]")
    rows = read(argv[2:])
    figure, (weights, errors) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for tap in range(4):
        mine = sorted((code, weight, error) for t, code, weight, error in rows if t == tap)
        weights.plot([r[0] for r in mine], [r[1] for r in mine], "o", ms=3, label=f"tap {tap}")
        errors.plot([r[0] for r in mine], [r[2] for r in mine], "o-", ms=3, lw=0.8, label=f"tap {tap}")
    weights.plot([-15, 15], [-15, 15], "k-", lw=0.5)
    weights.set(xlabel="code", ylabel="normalized weight", title="tap weights")
    errors.axhline(3, color="r", lw=0.8)
    errors.set(xlabel="code", ylabel="error (% of full scale)", title="error against the 3 % limit")
    errors.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(argv[1])
    print(f"wrote {argv[1]} from {len(rows)} weights")


if __name__ == "__main__":
    main(sys.argv)
