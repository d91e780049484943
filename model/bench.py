#!/usr/bin/env python3
"""Model bench: block runs, fit, agreement with one whole-circuit impulse pair, SFDR at fs/8"""

import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import stimulus  # noqa: E402
import weights  # noqa: E402
import baytap_model as model  # noqa: E402
from fit import fit, FitError, read_figures  # noqa: E402

PATH_SETS = [(8, 4, 2, 1), (4, 2, 1, 8)]
PAIR_SET = (15, -8, 4, -2)
SFDR_SEED = 1
FAILED_RUN = re.compile(r"^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|Cannot open|failed to load|"
                        r"no such vector|is not a valid", re.MULTILINE)

WORKERS = 3

# Block runs, the longest first; each deck lies in tb/ or tb/model/ and runs in a folder of its own
RUNS = (
    ("path", "tb/model/path.sp"),
    ("pair", "tb/model/pair.sp"),
    ("comparator", "tb/comparator.sp"),
    ("trimdac", "tb/model/trimdac.sp"),
    ("follower", "tb/model/follower.sp"),
    ("noise", "tb/noise.sp"),
    ("units", "tb/model/units.sp"),
)


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run through signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def inline(path, folder, seen=()):
    """Deck text with its .include lines replaced by the files, leaf-cell netlists dropped."""
    lines = []
    for line in Path(path).read_text().split("\n"):
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        name = match.group(1).strip("'\"")
        if name.startswith("build/cells/"):
            continue
        candidates = [Path(path).parent / name, ROOT / name, ROOT / "tb" / name, ROOT / "spice" / name, folder / name]
        found = next((candidate.resolve() for candidate in candidates if candidate.is_file()), None)
        if found is None:
            raise BenchError(f"{path}: cannot find include {name}")
        if found in seen:
            continue
        lines.append(inline(found, folder, seen + (found,)))
    return "\n".join(lines)


def write_spiceinit(folder):
    """The kit's device libraries by absolute path, so the runs do not depend on PDK."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    libraries = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
    missing = [name for name in libraries if not (osdi / name).is_file()]
    if missing:
        raise BenchError(f"{osdi}: {', '.join(missing)} missing")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi '{osdi / name}'" for name in libraries]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(name, deck, env, folder):
    """One block run, one ngspice thread in its own folder; a failed simulation stops the bench."""
    folder = folder / name
    folder.mkdir(exist_ok=True)
    write_spiceinit(folder)
    if name == "path":
        (folder / "path_stim.inc").write_text(path_stimulus())
    if name == "pair":
        (folder / "pair_stim.inc").write_text(stimulus.stimulus([[PAIR_SET]]))
    title = (ROOT / deck).read_text().split("\n", 1)[0]
    body = inline(ROOT / deck, folder).split("\n", 1)[1]
    text = f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n{body}\n.end\n"
    run = folder / f"{name}.sp"
    run.write_text(text)
    begin = time.monotonic()
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or FAILED_RUN.search(text):
        tail = "\n".join(text.strip().split("\n")[-15:])
        raise BenchError(f"{name} run failed (exit {result.returncode}):\n{tail}")
    print(f"* {name}: ran in {time.monotonic() - begin:.0f} s", flush=True)
    return text


def path_stimulus():
    """The path run's schedule, one period longer for the residue after the last tap."""
    text = stimulus.stimulus([PATH_SETS])
    stop = stimulus.stop_ns(len(PATH_SETS))
    line = f".param tstop={stimulus._time(stop)}"
    if line not in text:
        raise BenchError("the stimulus gives no tstop line")
    return text.replace(line, f".param tstop={stimulus._time(stop + stimulus.PERIOD_NS)}")


def transistor_taps(table, codes):
    """Weights of one impulse pair of the whole circuit."""
    found = weights.weights(table, [codes])
    return np.array([weight for index, tap, code, weight in found])


def agreement(params, measured, codes):
    """Largest tap difference between model and transistors, in % of the model's full-scale tap."""
    predicted = model.impulse_response(params, codes)[:model.TAPS]
    scale = model.full_scale(params)
    if not scale > 0.05:
        raise BenchError(f"model full-scale tap {scale:.4g} V/V is not a circuit gain")
    return predicted, float(np.max(np.abs(predicted - measured)) / scale * 100)


def evaluate(env, folder, logs):
    """Fit the model from the block runs' records and compare it with the pair."""
    tables = {
        "follower": weights.read_wrdata(folder / "follower" / "follower.dat", ("time", "vind", "voutd", "vcm")),
        "path": weights.read_wrdata(folder / "path" / "path.dat", weights.COLUMNS + ("bufd",)),
    }
    figures = {name: read_figures(text) for name, text in logs.items() if name not in ("path", "pair")}
    params = fit(env["SIGNOFF_CORNER"], float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"]),
                 figures, tables, PATH_SETS)
    measured = transistor_taps(weights.read_wrdata(folder / "pair" / "pair.dat"), PAIR_SET)
    predicted, difference = agreement(params, measured, PAIR_SET)
    sample = model.draw(params, np.random.default_rng(SFDR_SEED))
    codes = model.calibrate(params, sample, np.random.default_rng(SFDR_SEED))
    sample.offset_v = model.residual_offsets(params, sample, codes[:2])
    freq, dbc, carrier = model.spectrum(params, PAIR_SET, sample)
    return params, measured, predicted, difference, codes, (freq, dbc, carrier)


def report(folder, params, measured, predicted, difference, codes, spectrum):
    """Keep the fit and the curves for make model and the datasheet, and print the figures."""
    freq, dbc, carrier = spectrum
    (folder / "fit.json").write_text(json.dumps(params.to_dict(), indent=1) + "\n")
    with open(folder / "spectrum.csv", "w") as out:
        out.write("freq_mhz,dbc\n")
        for f, level in zip(freq, dbc):
            out.write(f"{f / 1e6:.4f},{level:.2f}\n")
    ideal = np.array(PAIR_SET) * model.full_scale(params) / 15
    for tap, code in enumerate(PAIR_SET):
        print(f"* tap {tap} code {code:+d} transistor {measured[tap]:+.5f} model {predicted[tap]:+.5f} ideal {ideal[tap]:+.5f}")
    print(f"* calibration of the SFDR draw: codes {codes[0]} and {codes[1]} after {codes[2]} cycles")
    print(f"full_scale = {model.full_scale(params):.5g}")
    print(f"tap_error_pct = {model.tap_errors(params):.4g}")
    print(f"trim_lsb_mv = {1e3 * model.trim_lsb(params):.4g}")
    print(f"noise_uvrms = {1e6 * model.output_noise_v(params):.4g}")
    print(f"agreement_pct = {difference:.4g}")
    print(f"sfdr_db = {model.sfdr_db(dbc, carrier):.4g}")


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = {name: pool.submit(simulate, name, deck, env, folder) for name, deck in RUNS}
            logs = {name: job.result() for name, job in jobs.items()}
        results = evaluate(env, folder, logs)
    except (BenchError, FitError, model.ModelError, weights.MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    report(folder, *results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
