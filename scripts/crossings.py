#!/usr/bin/env python3
"""Block benches at the crossings of the specification's ranges, and their table."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
CELLS = ("inbuf", "tapdac", "shunit", "ota", "cmfb", "trimdac", "comparator", "phasegen", "bias")

# name, process, supply, temperature, passives
CROSSINGS = (
    ("ss_cold", "ss", 1.08, -40, "wcs"),
    ("ff_hot_low_supply", "ff", 1.08, 85, "bcs"),
    ("ss_bcs_passives", "ss", 1.08, -40, "bcs"),
    ("ff_wcs_passives", "ff", 1.32, 85, "wcs"),
    ("ss_hot", "ss", 1.08, 85, "wcs"),
    ("ff_cold", "ff", 1.32, -40, "bcs"),
)
BENCHES = ("settle", "loop", "startup", "trim", "comparator", "phasegen", "inbuf")
# figures without a row that the table keeps beside the rows
SHOWN = {"settle.cm_error_mv", "settle.step_mv", "loop.dm_dc", "loop.cm_dc", "comparator.decision_ns",
         "phasegen.strobe_ps", "inbuf.gain", "startup.biasok_ns", "trim.lsb_mv", "trim.dnl_lsb"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILED = re.compile(r"^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|Cannot open|failed to load|failed!", re.M)


class CrossingError(Exception):
    pass


def figures(text):
    """Every 'name = number' line of a bench's output, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CrossingError(f"unreadable figure line: {line.strip()}") from None
    return found


def rows(config):
    """Limits by figure, from the locked limits and the project's own rows: {bench.figure: (min, max, name)}."""
    limits = {}
    for path in (ROOT / "signoff/baytap.limits.toml", ROOT / config):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            if spec.get("stretch"):
                continue
            limits[spec["figure"]] = (spec.get("min"), spec.get("max"), spec["name"])
    return limits


def verdict(value, low, high):
    if low is not None and value < low:
        return "miss"
    if high is not None and value > high:
        return "miss"
    return "met"


def deck_text(deck, process, supply, temperature, passives):
    """The bench's deck behind the kit's models at one crossing, as signoff would run it."""
    lines = deck.read_text().splitlines()
    head = [lines[0]]
    for section, corner in (("MOSlv", f"mos_{process}"), ("MOShv", f"mos_{process}"), ("CAP", f"cap_{passives}"), ("RES", f"res_{passives}")):
        head.append(f".lib {MODELS}/models/corner{section}.lib {corner}")
    head += [f".temp {temperature}", f".param vdd={supply}", ".option seed=1 method=gear reltol=1e-4"]
    head += [f".include {ROOT}/build/cells/{cell}.spice" for cell in CELLS]
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    return "\n".join(head + body) + "\n"


def run(bench, crossing, config, out, reuse=False):
    name, process, supply, temperature, passives = crossing
    folder = out / name / bench["name"]
    if reuse and (folder / "run.log").is_file():
        log = (folder / "run.log").read_text()
        if FAILED.search(log):
            return None, f"{bench['name']} at {name}: ngspice failed, see {folder}/run.log"
        if "post" in bench:
            if not (folder / "post.log").is_file():
                return None, f"{bench['name']} at {name}: no post.log to reuse in {folder}"
            log += "\n" + (folder / "post.log").read_text()
        return figures(log), None
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((MODELS / ".spiceinit").read_text() + f"\nset num_threads=1\nsetcs sourcepath = ( $sourcepath {ROOT} {ROOT}/tb {ROOT}/spice )\n")
    (folder / "run.sp").write_text(deck_text(ROOT / bench["deck"], process, supply, temperature, passives))
    environment = dict(os.environ, PDK="ihp-sg13g2", SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=name, SIGNOFF_PROCESS=process,
                       SIGNOFF_VDD=str(supply), SIGNOFF_TEMP=str(temperature), SIGNOFF_SEED="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode or FAILED.search(log):
        return None, f"{bench['name']} at {name}: ngspice failed, see {folder}/run.log"
    if "post" in bench:
        post = subprocess.run(bench["post"], shell=True, cwd=ROOT, env=environment, capture_output=True, text=True)
        (folder / "post.log").write_text(post.stdout + post.stderr)
        if post.returncode:
            return None, f"{bench['name']} at {name}: {bench['post']} failed, see {folder}/post.log"
        log += "\n" + post.stdout
    return figures(log), None


def table(results, limits):
    """Markdown table, a row a figure and a column a crossing, with each row's verdict."""
    names = [crossing[0] for crossing in CROSSINGS]
    lines = ["# Block benches at the crossings", "",
             "Generated by scripts/crossings.py from the runs of `make crossings`; do not edit. Every figure comes from the schematic.", "",
             "| Crossing | Process | Supply | Temperature | Passives |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {process} | {supply} V | {temperature} C | {passives} |" for name, process, supply, temperature, passives in CROSSINGS]
    run_benches = [bench for bench in BENCHES if any(who == bench for (name, who) in results)]
    skipped = [bench for bench in BENCHES if bench not in run_benches]
    lines += ["", f"Benches run: {', '.join(run_benches)}. Not run: {', '.join(skipped) or 'none'}.",
              "Each row's figures and a few more figures of each bench are shown; a miss is marked.", "",
              "| Figure | Row | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    misses = []
    for bench in BENCHES:
        found = sorted({figure for (name, who), values in results.items() if who == bench and values for figure in values})
        for figure in found:
            key = f"{bench}.{figure}"
            if key not in limits and key not in SHOWN:
                continue
            low, high, row = limits.get(key, (None, None, ""))
            cells = []
            for name in names:
                values = results.get((name, bench))
                if values is None:
                    cells.append("run failed")
                    continue
                if figure not in values:
                    cells.append("not printed")
                    continue
                value = values[figure]
                text = f"{value:.4g}"
                if row and verdict(value, low, high) == "miss":
                    text += " (miss)"
                    misses.append(f"{key} at {name}: {value:.4g}")
                cells.append(text)
            lines.append(f"| {key} | {row} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/baytap.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--table", default="doc/crossings.md")
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--reuse", action="store_true", help="read the logs of earlier runs instead of simulating")
    parser.add_argument("--benches", default=",".join(BENCHES), help="comma-separated subset of the block benches")
    args = parser.parse_args(argv)

    config = tomllib.loads((ROOT / args.config).read_text())
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    chosen = [name for name in args.benches.split(",") if name]
    unknown = [name for name in chosen if name not in BENCHES]
    if unknown or not chosen:
        raise CrossingError(f"unknown bench in --benches: {', '.join(unknown) or 'none given'}")
    missing = [name for name in chosen if name not in benches or "deck" not in benches[name]]
    if missing:
        raise CrossingError(f"no deck for {', '.join(missing)} in {args.config}")
    limits = rows(args.config)
    out = ROOT / args.out

    jobs = [(benches[name], crossing) for crossing in CROSSINGS for name in chosen]
    print(f"running {len(jobs)} block runs on {args.jobs} workers", flush=True)
    results, errors = {}, []
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {pool.submit(run, bench, crossing, args.config, out, args.reuse): (crossing[0], bench["name"]) for bench, crossing in jobs}
        for future, key in futures.items():
            values, error = future.result()
            results[key] = values
            print(f"{key[1]} at {key[0]}: {'failed' if error else 'done'}", flush=True)
            if error:
                errors.append(error)

    text, misses = table(results, limits)
    (ROOT / args.table).write_text(text)
    print(f"wrote {args.table}")
    for miss in misses:
        print(f"miss: {miss}")
    for error in errors:
        print(f"error: {error}")
    return 1 if errors else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
