#!/usr/bin/env python3
"""Calibration yield of the fs/2 spur over fixed-seed mismatch draws on the fitted model"""

import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import baytap_model as model  # noqa: E402
from report import load  # noqa: E402

LIMIT_DBC = -38.0
SEED = 1


def spur_distribution(params, draws, seed=SEED):
    """Spur after calibration of each draw, with comparator and OTA noise on every strobe."""
    rng = np.random.default_rng(seed)
    spurs = np.empty(draws)
    span = np.empty(draws, dtype=bool)
    for index in range(draws):
        sample = model.draw(params, rng)
        codes = model.calibrate(params, sample, rng)
        residual = model.residual_offsets(params, sample, codes[:2])
        spurs[index] = model.spur_dbc(residual[0] - residual[1])
        span[index] = all(0 < code < 63 for code in codes[:2])
    return spurs, span


def summary(spurs, span):
    return {
        "spur_dbc": {
            "median": float(np.median(spurs)),
            "p99": float(np.percentile(spurs, 99)),
            "p999": float(np.percentile(spurs, 99.9)),
            "worst": float(np.max(spurs)),
        },
        "share_pct": float(100 * np.mean(spurs <= LIMIT_DBC)),
        "in_span_pct": float(100 * np.mean(span)),
    }


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path)
    parser.add_argument("fits", nargs="+", type=Path, help="fit.json of each corner")
    parser.add_argument("--draws", type=int, default=10000)
    args = parser.parse_args(argv[1:])
    result = {"draws": args.draws, "seed": SEED, "limit_dbc": LIMIT_DBC, "corners": {},
              "run": f"make yield at commit {commit()}, model fitted from the block runs of each corner"}
    for path in args.fits:
        try:
            params = load(path)
        except (OSError, ValueError, KeyError, TypeError) as error:
            print(f"yield: {path}: {error}", file=sys.stderr)
            return 1
        print(f"yield: {params.corner}, {args.draws} draws from seed {SEED}", flush=True)
        spurs, span = spur_distribution(params, args.draws)
        corner = summary(spurs, span)
        result["corners"][params.corner] = corner
        levels = corner["spur_dbc"]
        print(f"  fs/2 spur after calibration: median {levels['median']:.1f}, 99 % {levels['p99']:.1f}, "
              f"99.9 % {levels['p999']:.1f}, worst {levels['worst']:.1f} dBc")
        print(f"  draws at {LIMIT_DBC:.0f} dBc or better: {corner['share_pct']:.2f} %; "
              f"codes inside the trim range: {corner['in_span_pct']:.2f} %")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(result, indent=1) + "\n")
    print(f"yield: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
