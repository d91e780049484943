#!/usr/bin/env python3
"""Plot of the measured tap weights against their codes, from the weight extraction's listings."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROW = re.compile(r"^\* set +\d+ tap (\d) code +([+-]\d+) weight +([+-][\d.]+) error +([\d.]+) %FS$")
CORNERS = ("tt", "ss_cold", "ff_hot")
LIMIT_PCT = 3
MARKERS = {"tt": "o", "ss_cold": "v", "ff_hot": "^"}


def read(paths):
    rows = []
    for path in paths:
        found = [tuple(float(x) for x in match.groups()) for match in map(ROW.match, Path(path).read_text().split("\n")) if match]
        if not found:
            raise SystemExit(f"plot_taps: {path} holds no weight rows")
        rows += found
    return rows


def corner_of(path):
    """The corner of a signoff run folder (tt, tt_code_half_0, ss_cold), or the folder's name."""
    name = Path(path).parent.name
    return next((corner for corner in CORNERS if name == corner or name.startswith(corner + "_")), name)


def figure(corners, title):
    """Weights and errors against code, one colour for each corner. corners maps a label to its rows."""
    drawing, (weights, errors) = plt.subplots(1, 2, figsize=(8.6, 3.5), dpi=100)
    for index, (corner, rows) in enumerate(corners.items()):
        codes = [row[1] for row in rows]
        style = {"color": f"C{index}", "marker": MARKERS.get(corner, "o"), "ls": "none"}
        weights.plot(codes, [row[2] for row in rows], ms=3.5, mfc="none", label=corner, **style)
        errors.plot(codes, [row[3] for row in rows], ms=3.5, mfc="none", label=corner, **style)
    weights.plot([-15, 15], [-15, 15], "k-", lw=0.6, label="ideal")
    weights.set(xlabel="tap code", ylabel="weight (code units, full scale 15)", title="weight of each tap")
    weights.legend(fontsize=7, loc="upper left")
    errors.axhline(LIMIT_PCT, color="r", lw=0.8, label=f"limit {LIMIT_PCT} %FS")
    errors.set(xlabel="tap code", ylabel="error (% of full scale)", title="error of each tap, every tap overlaid",
               xlim=(-16, 16), ylim=(0, LIMIT_PCT * 1.15))
    errors.legend(fontsize=7, loc="upper left", ncol=2)
    drawing.suptitle(title, fontsize=10)
    drawing.tight_layout()
    return drawing


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: plot_taps.py OUT.png post.log [post.log ...]")
    corners = {}
    for path in argv[2:]:
        corners.setdefault(corner_of(path), []).extend(read([path]))
    drawing = figure(corners, "Tap weights at " + ", ".join(corners))
    drawing.savefig(argv[1])
    print(f"wrote {argv[1]} from {sum(map(len, corners.values()))} weights")


if __name__ == "__main__":
    main(sys.argv)
