#!/usr/bin/env python3
"""Impulse-pair schedule of the tap benches, and the stimulus files made from it."""

import sys
from pathlib import Path

PERIOD_NS = 5.0
HOLD_NS = 2.5               # into the next period, where the ADC capacitor holds the output
FIRST_IMPULSE = 44          # periods: bias start-up and the output common mode settle first
PAIR_GAP = 10               # both halves of a pair use the same slot and the same OTA
PAIR_OFFSET = 5             # the second set of a block starts between the halves of the first
BLOCK_PERIODS = 22          # two sets; 22 is 2 modulo 10, so five blocks visit every slot with both OTAs
IMPULSE_V = 0.2             # differential, so a pair spans 400 mVpp at the input
INPUT_CM = 0.85
TAPS = 4
EDGE_PS = 100
CODE_EDGE_NS = 1.0          # into a period whose sample is zero


def rotation(index):
    """Set index of the full sweep: tap r takes code ((index + 8 r) mod 31) - 15."""
    return tuple((index + 8 * tap) % 31 - 15 for tap in range(TAPS))


def full_sets(half):
    """Code sets of one half of the full sweep, a full-scale set first."""
    if half == 0:
        return [(15,) * TAPS] + [rotation(index) for index in range(16)]
    return [(-15,) * TAPS] + [rotation(index) for index in range(16, 31)] + [("-0",) * TAPS]


CORNER_SETS = [
    (15, 15, 15, 15),
    (8, -4, 2, -1),
    (-8, 4, -2, 1),
    (1, 2, 4, 8),
    (-1, -2, -4, -8),
    (7, -11, 13, -14),
    (-7, 11, -13, 14),
    (5, 10, -5, -10),
    (-15, 15, -15, 15),
    (3, 6, 12, 9),
]


def value(code):
    """Signed value of a code, where '-0' is negative zero."""
    return 0 if code == "-0" else int(code)


def bits(code):
    """Sign-magnitude bits (sign, m3, m2, m1, m0) of a code."""
    negative = code == "-0" or value(code) < 0
    magnitude = abs(value(code))
    if magnitude > 15:
        raise ValueError(f"code {code} is outside -15..15")
    return (int(negative),) + tuple((magnitude >> bit) & 1 for bit in (3, 2, 1, 0))


def impulse_period(index):
    """Period of the + impulse of a set; the - impulse follows PAIR_GAP periods later."""
    return FIRST_IMPULSE + BLOCK_PERIODS * (index // 2) + PAIR_OFFSET * (index % 2)


def code_set(sample, count):
    """Set whose codes the slot acquiring in this period is given.

    The four responses of an impulse also read the three samples on either side
    of it. Their codes repeat PAIR_GAP periods later, so a code-dependent
    baseline cancels in every pair."""
    block = min(max((sample - FIRST_IMPULSE + 3) // BLOCK_PERIODS, 0), (count - 1) // 2)
    base = FIRST_IMPULSE + BLOCK_PERIODS * block
    first, second = 2 * block, min(2 * block + 1, count - 1)
    sample = min(max(sample, base - 3), base + BLOCK_PERIODS - 4)
    return first if (sample - base + 2) % PAIR_GAP < PAIR_OFFSET else second


def samples(sets):
    """For each set and tap: (set index, tap, code, period of the + response, period of the - response)."""
    rows = []
    for index, codes in enumerate(sets):
        start = impulse_period(index)
        for tap, code in enumerate(codes):
            rows.append((index, tap, value(code), start + 1 + tap, start + 1 + tap + PAIR_GAP))
    return rows


def last_period(count):
    return max(impulse_period(index) + PAIR_GAP + TAPS for index in range(count))


def stop_ns(count):
    """End of the record: the held output of the last period read."""
    return (last_period(count) + 1) * PERIOD_NS + HOLD_NS


def _time(ns):
    return f"{round(ns, 6):.10g}n"


def _pwl(points):
    return " ".join(f"{_time(time)} {level}" for time, level in points)


def _code_lines(sets_by_half):
    """One source a code bit; with two halves, each level picks its half by code_half."""
    count = len(sets_by_half[0])
    periods = range(FIRST_IMPULSE - 3, last_period(count) + 1)
    lines = []
    for tap in range(TAPS):
        for position, name in enumerate(("s", "m3", "m2", "m1", "m0")):
            points = []
            previous = None
            for period in periods:
                index = code_set(period, count)
                levels = [bits(sets[index][tap])[position] for sets in sets_by_half]
                if len(levels) == 1:
                    level = "{vdd}" if levels[0] else "0"
                else:
                    level = "{vdd*(%d*(1-code_half)+%d*code_half)}" % tuple(levels)
                if previous is None:
                    points.append((0.0, level))
                elif level != previous:
                    change = period * PERIOD_NS + CODE_EDGE_NS
                    points += [(change, previous), (change + EDGE_PS / 1000, level)]
                previous = level
            lines.append(f"vc{tap}{name} c{tap}{name}s 0 pwl({_pwl(points)})")
            lines.append(f"rc{tap}{name} c{tap}{name}s c{tap}{name} 1k")
    return lines


def _input_lines(count):
    """INP and INN about the 0.85 V common mode, each behind 50 Ohm."""
    edge = EDGE_PS / 1000
    pulses = sorted((period, level) for index in range(count)
                    for period, level in ((impulse_period(index), IMPULSE_V), (impulse_period(index) + PAIR_GAP, -IMPULSE_V)))
    points = [(0.0, 0)]
    for period, level in pulses:
        begin = period * PERIOD_NS + 0.5
        points += [(begin, 0), (begin + edge, level), (begin + PERIOD_NS, level), (begin + PERIOD_NS + edge, 0)]
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        levels = [(time, f"{INPUT_CM + sign * level / 2:.6g}") for time, level in points]
        lines += [f"vin{side} in{side}s 0 pwl({_pwl(levels)})", f"rin{side} in{side}s in{side} 50"]
    return lines


def stimulus(sets_by_half):
    count = len(sets_by_half[0])
    if any(len(sets) != count for sets in sets_by_half):
        raise ValueError("both halves must hold the same number of sets")
    head = ["* Generated by scripts/stimulus.py from its schedule; do not edit.", ""]
    body = ["* tap codes, 1 kOhm a line", *_code_lines(sets_by_half), "", "* differential impulse pairs", *_input_lines(count)]
    body += ["", f".param tstop={_time(stop_ns(count))}"]
    return "\n".join(head + body) + "\n"


def sim_sets(codes):
    """A full-scale set for the common gain, then the codes asked for."""
    return [(15,) * TAPS, tuple(codes)]


def main(argv):
    # Write the make sim stimulus for four codes
    if len(argv) == 7 and argv[1] == "--sim":
        codes = tuple(code if code == "-0" else int(code) for code in argv[2:6])
        for code in codes:
            bits(code)
        path = Path(argv[6])
        path.write_text(stimulus([sim_sets(codes)]))
        print(f"wrote {path}")
        return 0

    # Write the committed stimulus of the tap benches
    if len(argv) > 2:
        print("usage: stimulus.py [FOLDER] | stimulus.py --sim C0 C1 C2 C3 FILE", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else "tb")
    (folder / "taps_full_stim.inc").write_text(stimulus([full_sets(0), full_sets(1)]))
    (folder / "taps_stim.inc").write_text(stimulus([CORNER_SETS]))
    print(f"wrote {folder}/taps_full_stim.inc and {folder}/taps_stim.inc")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
