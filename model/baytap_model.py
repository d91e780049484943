"""Error and noise model of baytap"""

from dataclasses import dataclass, field, asdict

import numpy as np

PERIOD_S = 5e-9
TAPS = 4
SLOTS = 5
BITS = (8, 4, 2, 1)                 # tap unit sizes of magnitude bits m3..m0, in Cu
TRIM_BITS = 6
MID_CODE = 32
WAIT_CYCLES = 12
CHANGE_RESULTS = 2
DRAIN_CYCLES = 6
BOLTZMANN = 1.380649e-23
FULL_SCALE_PEAK_V = 0.2             # 400 mVpp differential output
MIM_SIGMA_UM = 0.01                 # kit cap_cmim mismatch: 1 % over sqrt(area in um2), one draw an instance
TAP_UNIT_UM = 1.8
TRIM_UNIT_UM = 1.23


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    """Fitted parameters of one corner; every figure comes from the model bench's block runs."""
    corner: str
    temp_c: float
    vdd: float
    follower_gain: float            # a1, BUFP - BUFN over INP - INN
    follower_cubic: float           # a3 in 1/V2, out = a1 x + a3 x^3
    follower_cm_v: float
    bit_gain: list                  # u_b: output per volt of BUF difference for each bit, taps averaged
    tap_factor: list                # h_r: relative gain of tap position r (hold time and read order)
    residue: float                  # rho: share of the previous output left on the bus
    offset_v: list                  # systematic output offset of OTA A and OTA B at mid-code
    tap_unit_f: float
    trim_unit_f: float
    feedback_f: float
    trim_level_v: float             # VTRH - VTRL seen by the arrays as they switch
    trim_charge_lsb_c: float        # differential charge of one code step, from both arrays
    amplify_noise_v: float          # output noise of the amplify phase from .noise
    comparator_noise_v: float
    comparator_offset_v: float = 0.0
    offset_sigma_v: float = 0.017   # plan's spread of each OTA's output offset before calibration
    checks: dict = field(default_factory=dict)

    def to_dict(self):
        return asdict(self)


# Follower

def follower(params, x):
    """BUFP - BUFN for a differential input x."""
    return params.follower_gain * x + params.follower_cubic * np.asarray(x) ** 3


# Delay line and summer

def code_bits(code):
    """Sign and magnitude bits (m3..m0) of a 5-bit sign-magnitude code; '-0' is negative zero."""
    negative = code == "-0" or (code != "-0" and int(code) < 0)
    magnitude = 0 if code == "-0" else abs(int(code))
    if magnitude > 15:
        raise ModelError(f"code {code} is outside -15..15")
    return (-1 if negative else 1), tuple((magnitude >> shift) & 1 for shift in (3, 2, 1, 0))


def charge_gain(params):
    """Summer gain of one Cu of charge per volt on the bit plates: (Cu/Cf) G(1 - eps), from the bit fit."""
    return float(np.sum(params.bit_gain) / np.sum(BITS))


def tap_weight(params, tap, code, bit_error=None):
    """Weight of one tap, output over the input difference: s a1 h_r sum_b bit_b u_b (1 + d_b)."""
    sign, bits = code_bits(code)
    errors = np.zeros(4) if bit_error is None else np.asarray(bit_error)
    units = np.asarray(params.bit_gain) * (1 + errors)
    return sign * params.follower_gain * params.tap_factor[tap] * float(np.dot(bits, units))


def tap_vector(params, codes):
    """Weights of the four taps with no mismatch."""
    return np.array([tap_weight(params, tap, code) for tap, code in enumerate(codes)])


def impulse_response(params, codes, length=TAPS + 2):
    """Output after an impulse of 1 V: the taps and the bus residue, y[n] = w[n] + rho y[n-1]."""
    weights = np.zeros(length)
    weights[:TAPS] = tap_vector(params, codes)
    response = np.zeros(length)
    for index in range(length):
        response[index] = weights[index] + (params.residue * response[index - 1] if index else 0.0)
    return response


def full_scale(params):
    """Mean weight of the four taps at code 15."""
    return float(np.mean(tap_vector(params, (15,) * TAPS)))


def tap_errors(params):
    """Largest error in %FS over every code of every tap, each tap normalized to the full-scale taps."""
    scale = full_scale(params)
    worst = 0.0
    for tap in range(TAPS):
        for code in range(-15, 16):
            weight = tap_weight(params, tap, code)
            worst = max(worst, 100 * abs(weight / scale * 15 - code) / 15)
    return worst


# Mismatch

@dataclass
class Draw:
    """One mismatch draw: relative errors of every capacitor instance and each OTA's offset."""
    bit_error: np.ndarray           # [slot, tap, bit]
    feedback_error: np.ndarray      # [ota]
    trim_error: np.ndarray          # [ota, side, bit]
    offset_v: np.ndarray            # [ota]
    comparator_offset_v: float


def mim_sigma(side_um):
    return MIM_SIGMA_UM / side_um


def draw(params, rng):
    """Instances with m copies share one draw, as in the kit's models, so sigma is that of one unit."""
    unit = mim_sigma(TAP_UNIT_UM)
    plates = rng.normal(0, unit, size=(SLOTS, TAPS, 4, 2))
    return Draw(
        bit_error=plates.mean(axis=3),
        feedback_error=rng.normal(0, unit, size=(2, 2)).mean(axis=1),
        trim_error=rng.normal(0, mim_sigma(TRIM_UNIT_UM), size=(2, 2, TRIM_BITS)),
        offset_v=np.asarray(params.offset_v) + rng.normal(0, params.offset_sigma_v, size=2),
        comparator_offset_v=params.comparator_offset_v,
    )


def nominal_draw(params):
    return Draw(np.zeros((SLOTS, TAPS, 4)), np.zeros(2), np.zeros((2, 2, TRIM_BITS)),
                np.asarray(params.offset_v, dtype=float), params.comparator_offset_v)


# Offset trim

def trim_output(params, code, ota=0, sample=None):
    """Output shift of a trim code: G (VTRH - VTRL) sum_i C_i (2 t_i - 1) / Cf, so code 32 is +1/2 LSB."""
    if not 0 <= code < 2 ** TRIM_BITS:
        raise ModelError(f"trim code {code} is outside 0..63")
    errors = np.zeros((2, TRIM_BITS)) if sample is None else sample.trim_error[ota]
    lsb = trim_lsb(params)
    total = 0.0
    for bit in range(TRIM_BITS):
        weight = 2 ** bit
        high = (code >> bit) & 1
        positive = weight * (1 + errors[0, bit]) * high
        negative = weight * (1 + errors[1, bit]) * (1 - high)
        total += positive - negative
    return lsb * total / 2


def trim_lsb(params):
    """Output step of one code, from the arrays' measured charge and the summer's charge gain."""
    return params.trim_charge_lsb_c / params.feedback_f * summer_factor(params)


def summer_factor(params):
    """G(1 - eps) of the summer: the bit fit's charge gain over Cu/Cf."""
    return charge_gain(params) * params.feedback_f / params.tap_unit_f


# Noise

def sampled_noise_v(params, read_units=60):
    """kT/C of the read units referred to the output: 2 kT Cs / Cf^2 for the differential pair."""
    kelvin = params.temp_c + 273.15
    return np.sqrt(2 * BOLTZMANN * kelvin * read_units * params.tap_unit_f) / params.feedback_f


def reset_noise_v(params, node_f):
    kelvin = params.temp_c + 273.15
    return np.sqrt(2 * BOLTZMANN * kelvin * node_f) / params.feedback_f


def output_noise_v(params):
    """Integrated output noise: amplify phase from .noise, plus kT/C of the read units and the reset node."""
    node = params.feedback_f + (2 ** TRIM_BITS - 1) * params.trim_unit_f + 55e-15
    return float(np.sqrt(params.amplify_noise_v ** 2 + sampled_noise_v(params) ** 2
                         + reset_noise_v(params, node) ** 2))


# Calibration search, cycle by cycle as rtl/cal_sar.sv

def calibrate(params, sample, rng=None, noise=True, first_pp=1, trace=None):
    """Final trim codes of OTA A and B, and the cycles from reset release to DONE.

    Period n starts at rising edge n of LCLK, and edge 0 releases the reset. PP is high in the
    periods where OTA A amplifies, and first_pp is its level in period 0. The trim latches are
    open while LCLK is low, so the codes in effect for a period are those latched at the edge
    that starts it. A list passed as trace receives those codes (A, B) for every period."""
    sigma = np.hypot(output_noise_v(params), params.comparator_noise_v) if noise else 0.0
    state, count, bit_index, strobes, votes, sel, window = "WAIT", 0, 5, 0, 0, 0, False
    codes = [MID_CODE, MID_CODE]
    trims = in_effect = (MID_CODE, MID_CODE)
    comp_held = phase_held = 0
    decide, next_code = False, MID_CODE
    for cycle in range(400):

        # Strobe the OTA that amplified in the period before, when the mux holds it
        # Other strobes read an OTA in reset, and the window keeps them out of the search.
        comp = 0
        amplified = 0 if (first_pp + cycle - 1) % 2 else 1
        if cycle > 0 and amplified == sel:
            level = (sample.offset_v[sel] + trim_output(params, in_effect[sel], sel, sample)
                     - sample.comparator_offset_v)
            if noise:
                level += rng.normal(0, sigma)
            comp = int(level > 0)

        # Close the latches
        in_effect = trims
        if trace is not None:
            trace.append(in_effect)

        # Step the search registers and the window
        # Edge 0 is the release itself, which the registers still see in reset.
        if cycle > 0:
            sel_next = 1 if sel or (decide and bit_index == 0) else 0
            window_next = (1 - phase_held) == sel_next
            if state == "WAIT":
                count += 1
                if count == WAIT_CYCLES:
                    count, state = 0, "SEARCH"
            elif state == "SEARCH":
                if decide:
                    strobes, votes = 0, 0
                    codes[sel] = next_code
                    if bit_index:
                        bit_index -= 1
                    elif sel == 0:
                        bit_index, sel, state = 5, 1, "CHANGE"
                    else:
                        state = "DRAIN"
                elif window:
                    strobes += 1
                    votes += comp_held
            elif state == "CHANGE":
                if window:
                    count += 1
                    if count == CHANGE_RESULTS:
                        count, state = 0, "SEARCH"
            elif state == "DRAIN":
                count += 1
                if count == DRAIN_CYCLES:
                    count, state = 0, "READY"
            window = window_next

        # Take COMP and PP on the falling edge, and raise DONE
        comp_held, phase_held = comp, (first_pp + cycle) % 2
        if state == "READY":
            return codes[0], codes[1], cycle + 0.5

        # Settle the decision and pass it through the open latches
        majority = bit_index <= 1
        last_strobe = strobes == 2 if majority else True
        comp_high = votes + comp_held >= 2 if majority else comp_held == 1
        decide = state == "SEARCH" and window and last_strobe
        trial = 1 << bit_index
        next_code = ((codes[sel] & ~trial) if comp_high else codes[sel]) | ((trial >> 1) if bit_index else 0)
        trims = tuple(next_code if decide and ota == sel else codes[ota] for ota in (0, 1))
    raise ModelError("the search did not reach READY in 400 cycles")


def residual_offsets(params, sample, codes):
    return np.array([sample.offset_v[ota] + trim_output(params, codes[ota], ota, sample) for ota in (0, 1)])


def spur_dbc(difference_v):
    """fs/2 tone of an offset difference between the OTAs, against the 200 mV peak of full scale."""
    half = abs(difference_v) / 2
    return float(20 * np.log10(max(half, 1e-12) / FULL_SCALE_PEAK_V))


# Long records

def run_record(params, codes, samples, sample=None):
    """Output sequence for an input sequence: OTA A in even periods, every slot and OTA with its draw."""
    sample = nominal_draw(params) if sample is None else sample
    held = follower(params, np.asarray(samples, dtype=float)) / params.follower_gain
    # Weight of each tap in each slot, with that slot's capacitor draw
    table = [[tap_weight(params, tap, codes[tap], sample.bit_error[slot, tap]) for tap in range(TAPS)]
             for slot in range(SLOTS)]
    output = np.zeros(len(held))
    previous = 0.0
    for n in range(len(held)):
        ota = n % 2
        gain = 1 / (1 + sample.feedback_error[ota])
        total = 0.0
        for tap in range(TAPS):
            m = n - 1 - tap
            if m < 0:
                continue
            total += table[m % SLOTS][tap] * held[m]
        output[n] = gain * total + params.residue * previous + sample.offset_v[ota]
        previous = output[n]
    return output


def fir_gain(params, codes, cycles_per_record, length):
    weights = tap_vector(params, codes)
    omega = 2 * np.pi * cycles_per_record / length
    return abs(sum(weight * np.exp(-1j * omega * (tap + 1)) for tap, weight in enumerate(weights)))


def spectrum(params, codes, sample, cycles=1001, length=8000, settle=40):
    """Output spectrum in dBc of a sine near fs/8 that gives 400 mVpp at the output."""
    amplitude = FULL_SCALE_PEAK_V / fir_gain(params, codes, cycles, length)
    n = np.arange(length + settle)
    x = amplitude * np.sin(2 * np.pi * cycles * n / length)
    y = run_record(params, codes, x, sample)[settle:]
    bins = np.abs(np.fft.rfft(y)) / (length / 2)

    # The fs/2 bin is not split between two frequencies
    if length % 2 == 0:
        bins[-1] /= 2
    carrier = bins[cycles]
    dbc = 20 * np.log10(np.maximum(bins, 1e-15) / carrier)
    return np.fft.rfftfreq(length, PERIOD_S), dbc, cycles


def sfdr_db(dbc, carrier_bin):
    spurs = np.delete(dbc[1:], carrier_bin - 1)
    return float(-np.max(spurs))
