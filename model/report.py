#!/usr/bin/env python3
"""Parameters of a fitted model"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import baytap_model as model  # noqa: E402


def load(path):
    data = json.loads(Path(path).read_text())
    return model.Parameters(**data)


def main(argv):
    if len(argv) != 2:
        print("usage: report.py fit.json", file=sys.stderr)
        return 2
    try:
        params = load(argv[1])
    except (OSError, ValueError, TypeError) as error:
        print(f"model: {argv[1]}: {error}", file=sys.stderr)
        return 1
    rows = [
        ("follower gain a1", f"{params.follower_gain:.5f}", "V/V", "follower"),
        ("follower cubic a3", f"{params.follower_cubic:.4f}", "1/V2", "follower"),
        ("follower output common mode", f"{params.follower_cm_v:.4f}", "V", "follower"),
        ("bit gains u3..u0", " ".join(f"{gain:.5f}" for gain in params.bit_gain), "V/V", "path"),
        ("tap factors h0..h3", " ".join(f"{factor:.5f}" for factor in params.tap_factor), "", "path"),
        ("bus residue", f"{params.residue:.5f}", "", "path"),
        ("OTA offsets A, B at mid-code", " ".join(f"{1e3 * offset:+.3f}" for offset in params.offset_v), "mV", "path"),
        ("summer factor G(1 - eps)", f"{model.summer_factor(params):.5f}", "", "path, units"),
        ("tap unit, trim unit, Cf", f"{1e15 * params.tap_unit_f:.3f} {1e15 * params.trim_unit_f:.3f} "
         f"{1e15 * params.feedback_f:.2f}", "fF", "units"),
        ("trim levels VTRH - VTRL", f"{1e3 * params.trim_level_v:.2f}", "mV", "trimdac"),
        ("trim step at the output", f"{1e3 * model.trim_lsb(params):.3f}", "mV", "trimdac, path, units"),
        ("amplify-phase noise", f"{1e6 * params.amplify_noise_v:.1f}", "uVrms", "noise"),
        ("integrated output noise", f"{1e6 * model.output_noise_v(params):.1f}", "uVrms", "noise, units"),
        ("comparator noise", f"{1e6 * params.comparator_noise_v:.1f}", "uVrms", "comparator"),
        ("OTA offset spread before calibration", f"{1e3 * params.offset_sigma_v:.1f}", "mV rms", "plan, not fitted"),
    ]
    print(f"model parameters at {params.corner} ({params.vdd} V, {params.temp_c:g} C)")
    print(f"{'parameter':38s} {'value':32s} {'unit':7s} block run")
    for name, value, unit, source in rows:
        print(f"{name:38s} {value:32s} {unit:7s} {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
