#!/usr/bin/env python3
"""Span, step and DNL of the offset trim array, from the summer's output at each code."""

import os
import sys
from pathlib import Path

COLUMNS = ("code", "output")
MID_CODE = 32
TOP_CODE = 63
DNL_CODES = range(24, 41)      # DNL is held over the steps from code 24 to code 40
NEEDED = {0, MID_CODE, TOP_CODE, *DNL_CODES}


class MeasurementError(Exception):
    pass


def read_outputs(path):
    """Differential output in volts by code, from the trim bench's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise MeasurementError(f"{path}: expected the columns {' '.join(COLUMNS)}")
    outputs = {}
    for line in lines[1:]:
        words = line.split()
        try:
            code, output = (float(word) for word in words)
        except ValueError:
            raise MeasurementError(f"{path}: unreadable line '{line}'") from None
        if code != round(code) or not 0 <= code <= TOP_CODE or round(code) in outputs:
            raise MeasurementError(f"{path}: bad or repeated code {code:g}")
        if output != output or abs(output) > 2:
            raise MeasurementError(f"{path}: output {output:g} V at code {code:g} is not a circuit level")
        outputs[round(code)] = output
    missing = sorted(NEEDED - outputs.keys())
    if missing:
        raise MeasurementError(f"{path}: codes {missing} not measured")
    return outputs


def figures(outputs):
    """Span, LSB and largest step in volts, and the largest |DNL| in LSB over codes 24 to 40."""
    lsb = (outputs[TOP_CODE] - outputs[0]) / TOP_CODE
    # A higher code must raise OUTP - OUTN, or the calibration search runs away.
    if lsb <= 0:
        raise MeasurementError(f"the output falls from code 0 to code {TOP_CODE}")
    span = min(outputs[TOP_CODE] - outputs[MID_CODE], outputs[MID_CODE] - outputs[0])
    steps = [outputs[code + 1] - outputs[code] for code in DNL_CODES[:-1]]
    dnl = max(abs(step / lsb - 1) for step in steps)
    return span, lsb, max(steps), dnl


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "trim.dat"
    print(f"trim: reading {path}")
    try:
        span, lsb, step, dnl = figures(read_outputs(path))
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"span_mv = {1e3 * span:.4g}")
    print(f"lsb_mv = {1e3 * lsb:.4g}")
    print(f"step_max_mv = {1e3 * step:.4g}")
    print(f"dnl_lsb = {dnl:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
