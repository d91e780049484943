"""Model parameters from the block runs of one corner"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import stimulus  # noqa: E402
import weights  # noqa: E402
from baytap_model import Parameters, TAPS  # noqa: E402

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FOLLOWER_LEVELS_NS = [247.5 + 8 * step for step in range(9)]
OFFSET_PERIODS = range(30, 40)      # zero input, codes of the first set not yet applied

NEEDED = {
    "units": ("tap_unit_ff", "trim_unit_ff", "feedback_ff"),
    "trimdac": ("charge_a63_fc", "charge_b0_fc", "vtrh_v", "vtrl_v"),
    "noise": ("amplify_uvrms",),
    "comparator": ("noise_uv", "wrong_decisions"),
}


class FitError(Exception):
    pass


def read_figures(text):
    """'name = number' lines of an ngspice log; the last value of a name counts."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FitError(f"unreadable figure line '{line.strip()}'") from None
    return found


def figure(figures, run, name):
    try:
        value = figures[run][name]
    except KeyError:
        raise FitError(f"the {run} run printed no {name}") from None
    if not np.isfinite(value):
        raise FitError(f"the {run} run printed {name} = {value}")
    return value


def follower_fit(table):
    """a1 and a3 of the followers from the staircase, with even terms to take up any offset."""
    times = np.array(FOLLOWER_LEVELS_NS) * 1e-9
    if table[-1, 0] < times[-1] - 1e-12:
        raise FitError(f"the follower record ends at {table[-1, 0] * 1e9:.1f} ns, before the last level")
    x = np.interp(times, table[:, 0], table[:, 1])
    y = np.interp(times, table[:, 0], table[:, 2])
    cm = float(np.interp(times[4], table[:, 0], table[:, 3]))
    if np.ptp(x) < 0.3 or not np.all(np.diff(x) > 0):
        raise FitError("the follower staircase does not rise through +-0.2 V")
    coefficients = np.polyfit(x, y, 3)
    a3, a2, a1, a0 = coefficients
    if not 0.3 < a1 < 1.2:
        raise FitError(f"follower gain {a1:.4g} is not that of a source follower")
    return float(a1), float(a3), cm


def buffer_height(table, period):
    """Follower output difference at the end of a period, where the slot stops acquiring."""
    time = (period + 1) * stimulus.PERIOD_NS * 1e-9 - 0.2e-9
    return float(np.interp(time, table[:, 0], table[:, 5]))


def path_fit(table, sets):
    """Bit gains, tap factors, residue and offsets from the path run through the delay line and summers.

    Each response y[p+1+r] of a pair is w_r + rho y[p+r]; rho comes from the period after the
    last tap, where no tap is read."""
    count = len(sets)
    responses = []
    heights = []
    tails = []
    for index in range(count):
        plus = stimulus.impulse_period(index)
        minus = plus + stimulus.PAIR_GAP
        pair = [(weights.output(table, plus + 1 + k) - weights.output(table, minus + 1 + k)) / 2 for k in range(-1, TAPS + 1)]
        height = (buffer_height(table, plus) - buffer_height(table, minus)) / 2
        if not height > 0.05:
            raise FitError(f"set {index}: the impulse reached the followers' output at {height:.4g} V")
        heights.append(height)
        responses.append(np.array(pair) / height)
        tails.append(pair[TAPS + 1] / pair[TAPS])
    residue = float(np.mean(tails))
    if abs(residue) > 0.1:
        raise FitError(f"residue {residue:.3g} of the output is left on the bus; no charge amplifier does that")

    # Per-bit unit gains and tap factors from log w_rb = log h_r + log u_b
    rows, values = [], []
    for index, codes in enumerate(sets):
        response = responses[index]
        for tap, code in enumerate(codes):
            weight = response[tap + 1] - residue * response[tap]
            bits = [int(code) >> shift & 1 for shift in (3, 2, 1, 0)]
            if sum(bits) != 1 or weight <= 0:
                raise FitError(f"set {index} tap {tap}: code {code} is not one bit, or its weight {weight:.4g} is not positive")
            row = np.zeros(TAPS + 4)
            row[tap] = 1
            row[TAPS + bits.index(1)] = 1
            rows.append(row)
            values.append(np.log(weight))
    constraint = np.concatenate([np.ones(TAPS), np.zeros(4)])
    matrix = np.vstack(rows + [constraint])
    solution, *_ = np.linalg.lstsq(matrix, np.array(values + [0.0]), rcond=None)
    if np.linalg.matrix_rank(matrix) < TAPS + 4:
        raise FitError("the path sets do not separate every tap factor from every bit gain")
    tap_factor = np.exp(solution[:TAPS])
    bit_gain = np.exp(solution[TAPS:])

    offsets = []
    for ota in (0, 1):
        held = [weights.output(table, period) for period in OFFSET_PERIODS if period % 2 == ota]
        offsets.append(float(np.mean(held)))
    buffer_gain = float(np.mean(heights)) / stimulus.IMPULSE_V
    return list(map(float, bit_gain)), list(map(float, tap_factor)), residue, offsets, buffer_gain


def fit(corner, temp_c, vdd, figures, tables, path_sets):
    a1, a3, cm = follower_fit(tables["follower"])
    for run, names in NEEDED.items():
        for name in names:
            figure(figures, run, name)
    bit_gain, tap_factor, residue, offsets, buffer_gain = path_fit(tables["path"], path_sets)
    tap_unit = figure(figures, "units", "tap_unit_ff") * 1e-15
    trim_unit = figure(figures, "units", "trim_unit_ff") * 1e-15
    feedback = figure(figures, "units", "feedback_ff") * 1e-15
    high = figure(figures, "trimdac", "charge_a63_fc")
    low = figure(figures, "trimdac", "charge_b0_fc")
    if high * low >= 0:
        raise FitError(f"the trim arrays at codes 63 and 0 sent {high:.4g} and {low:.4g} fC, not of opposite sign")
    lsb_charge = abs(high - low) / 63 * 1e-15
    level = figure(figures, "trimdac", "vtrh_v") - figure(figures, "trimdac", "vtrl_v")
    if figure(figures, "comparator", "wrong_decisions") > 0:
        raise FitError("the comparator run made wrong decisions, so its noise figure does not hold")
    params = Parameters(
        corner=corner, temp_c=temp_c, vdd=vdd,
        follower_gain=a1, follower_cubic=a3, follower_cm_v=cm,
        bit_gain=bit_gain, tap_factor=tap_factor, residue=residue, offset_v=offsets,
        tap_unit_f=tap_unit, trim_unit_f=trim_unit, feedback_f=feedback,
        trim_level_v=level, trim_charge_lsb_c=lsb_charge,
        amplify_noise_v=figure(figures, "noise", "amplify_uvrms") * 1e-6,
        comparator_noise_v=figure(figures, "comparator", "noise_uv") * 1e-6,
    )
    params.checks = {"path_buffer_gain": buffer_gain}
    return params
