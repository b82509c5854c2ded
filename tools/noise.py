#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise.py: column noise estimate from the noise bench's spectra
# ---------------------------------------------------------------------------
"""Weights the spectra of benches/noise.sp by the transfers of their phases.

Every term is referred to the input at the macro pin.  Noise present at the
auto-zero instant and at the decision counts as the difference of its two
samples, each taken through its own transfer.  The ramp current's noise
counts over the integration window from RRST off to the decision.
"""
import cmath
import math
import os
import sys

COUNT_S = 6.25e-9
SINK_HOLD_END = 200
SMP_OFF = 488
AZ_OPEN = 504
RAMP_START = 680
CODE_ZERO = 704
CODES = (("dark", 4), ("mid", 512), ("full", 1023))
LSB_V = 1e-3

FLOAT_HZ = 1e3
CANCEL_TOLERANCE = 1e-3
DIVIDER_RANGE = (0.2, 0.9)
HELD_X_TOLERANCE = 0.05
RELEASED_X_TOLERANCE = 0.1
MIN_ROWS = 20

HELD_GATES = ("vbn", "vcas")
SPECTRA = ("az_x", "cmp_out", "ramp_run", "ramp_reset", "iramp", "col", "ktc",
           "hold_vbn_sample", "hold_vcas_sample")
TRANSFERS = ("az_col", "az_ramp", "az_ref", "az_tail", "az_cs", "dec_col",
             "dec_ramp", "dec_ref", "ramp_zi", "hold_vbn_col", "hold_vbn_gate",
             "hold_vcas_col", "hold_vcas_gate")


class NoiseInputError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading the bench's files
# ---------------------------------------------------------------------------
def parse_table(text, name, complex_values):
    """Frequencies and values of one wrdata file; complex files hold re, im."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise NoiseInputError(f"{name}: empty")
    header = lines[0]
    columns = 3 if complex_values else 2
    if header[0] != "frequency" or len(header) != columns:
        raise NoiseInputError(f"{name}: unexpected header {' '.join(header)}")
    if complex_values and header[1] != header[2]:
        raise NoiseInputError(f"{name}: not one complex vector")
    if not complex_values and header[1] != "onoise_spectrum":
        raise NoiseInputError(f"{name}: {header[1]} in place of onoise_spectrum")

    freqs, values = [], []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != columns:
            raise NoiseInputError(f"{name}: line {number} has {len(row)} columns")
        try:
            numbers = [float(item) for item in row]
        except ValueError as error:
            raise NoiseInputError(f"{name}: line {number} unreadable") from error
        if not all(math.isfinite(item) for item in numbers):
            raise NoiseInputError(f"{name}: line {number} not finite")
        if freqs and numbers[0] <= freqs[-1]:
            raise NoiseInputError(f"{name}: frequencies do not rise at line {number}")
        if numbers[0] <= 0:
            raise NoiseInputError(f"{name}: frequency {numbers[0]} at line {number}")
        if not complex_values and numbers[1] < 0:
            raise NoiseInputError(f"{name}: negative density at line {number}")
        freqs.append(numbers[0])
        values.append(complex(numbers[1], numbers[2]) if complex_values else numbers[1])
    if len(freqs) < MIN_ROWS:
        raise NoiseInputError(f"{name}: only {len(freqs)} points")
    return freqs, values


def read_run(folder):
    """Every spectrum and transfer that the deck writes, by name."""
    data = {}
    for name, complex_values in ([(s, False) for s in SPECTRA]
                                 + [(t, True) for t in TRANSFERS]):
        path = os.path.join(folder, f"{name}.txt")
        try:
            with open(path, encoding="utf-8") as handle:
                text = handle.read()
        except OSError as error:
            raise NoiseInputError(f"{name}: {error.strerror}: {path}") from error
        data[name] = parse_table(text, name, complex_values)
    return data


# ---------------------------------------------------------------------------
# Interpolation and integrals
# ---------------------------------------------------------------------------
def resample(table, freqs):
    """Values of a table at the given frequencies, linear in log frequency."""
    source, values = table
    low, high = source[0], source[-1]
    result = []
    index = 0
    for freq in freqs:
        if freq < low * (1 - 1e-9) or freq > high * (1 + 1e-9):
            raise NoiseInputError(f"{freq:g} Hz lies outside {low:g} to {high:g} Hz")
        while index < len(source) - 2 and source[index + 1] < freq:
            index += 1
        f1, f2 = source[index], source[index + 1]
        share = (math.log(freq) - math.log(f1)) / (math.log(f2) - math.log(f1))
        share = min(max(share, 0.0), 1.0)
        result.append(values[index] + share * (values[index + 1] - values[index]))
    return result


def band_power(freqs, density):
    """Integral of density^2 over the sweep, trapezoidal."""
    return sum(0.5 * (density[k] ** 2 + density[k + 1] ** 2) * (freqs[k + 1] - freqs[k])
               for k in range(len(freqs) - 1))


def pair_power(freqs, first, second, interval):
    """Variance of second(t + interval) - first(t) for one noise source.

    first and second are the source's amplitude density times the complex
    transfer of each sample.  Within a bin both are taken as constant and the
    phase term exp(j 2 pi f interval) is integrated exactly.
    """
    if interval <= 0:
        raise NoiseInputError("the first sample must come before the second")
    total = 0.0
    for k in range(len(freqs) - 1):
        f1, f2 = freqs[k], freqs[k + 1]
        near = 0.5 * (second[k] + second[k + 1])
        early = 0.5 * (first[k] + first[k + 1])
        phase = (cmath.exp(2j * math.pi * f2 * interval)
                 - cmath.exp(2j * math.pi * f1 * interval)) / (2j * math.pi * interval)
        cross = (near * early.conjugate() * phase).real
        total += (abs(near) ** 2 + abs(early) ** 2) * (f2 - f1) - 2 * cross
    return max(total, 0.0)


def sine_integral(x):
    """Si(x) for x >= 0."""
    if x < 16:
        term, total, n = x, x, 0
        while abs(term) > 1e-17 * max(abs(total), 1e-300):
            n += 1
            term *= -x * x / ((2 * n) * (2 * n + 1))
            total += term / (2 * n + 1)
        return total
    aux_f, aux_g = 1.0, 1.0
    term_f, term_g = 1.0, 1.0
    for n in range(1, 12):
        next_f = -term_f * (2 * n - 1) * (2 * n) / (x * x)
        next_g = -term_g * (2 * n) * (2 * n + 1) / (x * x)
        if abs(next_f) > abs(term_f):
            break
        term_f, term_g = next_f, next_g
        aux_f += term_f
        aux_g += term_g
    return math.pi / 2 - aux_f / x * math.cos(x) - aux_g / (x * x) * math.sin(x)


def sinc_squared_integral(f1, f2, window):
    """Integral of sinc^2(f window) from f1 to f2, sinc(u) = sin(pi u)/(pi u)."""
    a = math.pi * window

    def antiderivative(freq):
        if freq == 0:
            return 0.0
        return (-math.sin(a * freq) ** 2 / freq + a * sine_integral(2 * a * freq)) / (a * a)

    return antiderivative(f2) - antiderivative(f1)


def window_power(freqs, current_density, window, c_int):
    """Variance of the charge of a noisy current over a window, in V on c_int."""
    total = 0.0
    for k in range(len(freqs) - 1):
        bin_power = 0.5 * (current_density[k] ** 2 + current_density[k + 1] ** 2)
        total += bin_power * sinc_squared_integral(freqs[k], freqs[k + 1], window)
    return total * (window / c_int) ** 2


# ---------------------------------------------------------------------------
# Phases
# ---------------------------------------------------------------------------
def low_value(table):
    return resample(table, [FLOAT_HZ])[0]


def decision_transfer(table, freqs):
    """A transfer of the ramp phase, held at its FLOAT_HZ value below that.

    X floats for less than 8 us in a row.  Below about 1 kHz the deck's X
    drifts on its junction leakage, a time constant near a second that no
    conversion sees.
    """
    floor = low_value(table)
    values = resample(table, freqs)
    return [floor if freq < FLOAT_HZ else value for freq, value in zip(freqs, values)]


def divider(data, name, gain_x):
    """Cs/C_X or Cr/C_X: decision gain from COL or RAMP over the gain from X."""
    ratio = low_value(data[f"dec_{name}"]) / gain_x
    if abs(ratio.imag) > 0.01 * abs(ratio) or not DIVIDER_RANGE[0] < ratio.real < DIVIDER_RANGE[1]:
        raise NoiseInputError(f"divider from {name.upper()} to X reads {ratio:.4g}: "
                              "a transfer of the wrong sign or swapped files")
    return ratio.real


def sample_transfers(data, name, gain_x, freqs):
    """Transfers of one source to the output: decision, and the frozen AZ sample."""
    ratio = divider(data, name, gain_x)
    held = low_value(data[f"az_{name}"])
    if abs(held) > HELD_X_TOLERANCE * ratio:
        raise NoiseInputError(f"auto-zero transfer from {name.upper()} reads {abs(held):.3g} "
                              "at the bottom of the sweep where the loop holds X: swapped files")
    released = data[f"az_{name}"][1][-1] - ratio
    if abs(released) > RELEASED_X_TOLERANCE * ratio:
        raise NoiseInputError(f"auto-zero sample of {name.upper()} keeps {abs(released):.3g} "
                              "above the switch's band: a transfer of the wrong sign")
    decision = decision_transfer(data[f"dec_{name}"], freqs)
    frozen = [-gain_x * (value - ratio) for value in resample(data[f"az_{name}"], freqs)]
    miss = abs(decision[0] - frozen[0]) / abs(decision[0])
    if miss > CANCEL_TOLERANCE:
        raise NoiseInputError(f"the two samples of {name.upper()} differ by {miss:.3g} "
                              "at the bottom of the sweep: a transfer of the wrong sign")
    return decision, frozen


def corner_fall(table, drop_db=3.0):
    """Frequency where a transfer's magnitude has fallen by drop_db."""
    freqs, values = table
    edge = abs(values[0]) * 10 ** (-drop_db / 20)
    for k in range(1, len(freqs)):
        if abs(values[k]) < edge:
            f1, f2 = freqs[k - 1], freqs[k]
            m1, m2 = abs(values[k - 1]), abs(values[k])
            share = (m1 - edge) / (m1 - m2)
            return math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))
    raise NoiseInputError("transfer never falls by 3 dB")


def capacitance_from(table, at=1e3):
    """Capacitance of a node from its impedance to an injected current."""
    freqs, _ = table
    impedance = resample(table, [max(at, freqs[0])])[0]
    return 1 / (2 * math.pi * max(at, freqs[0]) * abs(impedance))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def figures(data):
    freqs = data["col"][0]
    for name in ("ramp_run", "ramp_reset", "iramp"):
        if len(data[name][0]) != len(freqs) or abs(data[name][0][0] - freqs[0]) > 1e-9 * freqs[0]:
            raise NoiseInputError(f"{name}: sweep differs from that of col")

    gain_x = -low_value(data["dec_ref"])
    gain_col = abs(low_value(data["dec_col"]))
    to_input = 1 / gain_col
    result = {"gain": abs(gain_x)}
    result["cx_over_cs"] = 1 / divider(data, "col", gain_x)

    # comparator: each phase alone
    az_freqs, az_density = data["az_x"]
    result["az_uv"] = 1e6 * math.sqrt(band_power(az_freqs, az_density)) * abs(gain_x) * to_input
    cmp_freqs, cmp_density = data["cmp_out"]
    result["cmp_uv"] = 1e6 * math.sqrt(band_power(cmp_freqs, cmp_density)) * to_input

    # held comparator biases: the share that the loop has not followed
    ktc_v = math.sqrt(band_power(*data["ktc"]))
    f3db = corner_fall(data["az_ref"])
    unsettled = math.exp(-2 * math.pi * f3db * (AZ_OPEN - SMP_OFF) * COUNT_S)
    bias_gain = math.sqrt(sum(abs(low_value(data[name])) ** 2
                              for name in ("az_tail", "az_cs", "az_ref")))
    result["ktc_uv"] = 1e6 * ktc_v
    result["f3db_mhz"] = f3db / 1e6
    result["bias_uv"] = 1e6 * ktc_v * unsettled * bias_gain * abs(gain_x) * to_input

    # ramp and line: both samples
    col_decision, col_frozen = sample_transfers(data, "col", gain_x, freqs)
    ramp_decision, ramp_frozen = sample_transfers(data, "ramp", gain_x, freqs)
    col_density = data["col"][1]
    run_density = resample(data["ramp_run"], freqs)
    reset_density = resample(data["ramp_reset"], freqs)
    current_density = resample(data["iramp"], freqs)
    c_int = capacitance_from(data["ramp_zi"])
    ramp_to_input = divider(data, "ramp", gain_x) / divider(data, "col", gain_x)
    result["c_int_pf"] = c_int * 1e12

    # held sink gates: frozen at the end of their phase, followed by COL
    held_gates = {}
    for gate in HELD_GATES:
        sample = math.sqrt(band_power(*data[f"hold_{gate}_sample"]))
        ratio = [c / g for c, g in zip(data[f"hold_{gate}_col"][1], data[f"hold_{gate}_gate"][1])]
        tau = 1 / (2 * math.pi * corner_fall((data[f"hold_{gate}_col"][0], ratio)))
        held_gates[gate] = (sample, abs(ratio[0]), tau)
        result[f"hold_{gate}_uv"] = 1e6 * sample
        result[f"sink_{gate}_gain"] = abs(ratio[0])
        result[f"sink_{gate}_tau_us"] = tau * 1e6

    per_code = {}
    for label, code in CODES:
        interval = (CODE_ZERO + code - AZ_OPEN) * COUNT_S
        window = (CODE_ZERO + code - RAMP_START) * COUNT_S
        line = pair_power(freqs, [d * a for d, a in zip(col_density, col_frozen)],
                          [d * a for d, a in zip(col_density, col_decision)], interval)
        voltage = pair_power(freqs, [d * a for d, a in zip(reset_density, ramp_frozen)],
                             [d * a for d, a in zip(run_density, ramp_decision)], interval)
        current = window_power(freqs, current_density, window, c_int)
        since_hold_az = (AZ_OPEN - SINK_HOLD_END) * COUNT_S
        since_hold_decision = (CODE_ZERO + code - SINK_HOLD_END) * COUNT_S
        held = math.sqrt(sum((sample * gain * (math.exp(-since_hold_az / tau)
                                              - math.exp(-since_hold_decision / tau))) ** 2
                             for sample, gain, tau in held_gates.values()))
        terms = {
            "line_uv": 1e6 * math.sqrt(line) * to_input,
            "ramp_voltage_uv": 1e6 * math.sqrt(voltage) * to_input,
            "ramp_current_uv": 1e6 * math.sqrt(current) * ramp_to_input,
            "held_sink_uv": 1e6 * held,
        }
        terms["ramp_uv"] = math.hypot(terms["ramp_voltage_uv"], terms["ramp_current_uv"])
        per_code[label] = terms
        result[f"ramp_{label}_uv"] = terms["ramp_uv"]
        result[f"line_{label}_uv"] = terms["line_uv"]

    # flicker of the ramp current below the sweep, per decade, at full scale
    full_window = (CODE_ZERO + CODES[-1][1] - RAMP_START) * COUNT_S
    result["ramp_current_decade_uv"] = 1e6 * ramp_to_input * (full_window / c_int) * math.sqrt(
        current_density[0] ** 2 * freqs[0] * math.log(10))

    worst, worst_total = worst_code({name: result[name] for name in ("az_uv", "cmp_uv", "bias_uv")},
                                    per_code)
    result.update(per_code[worst])
    result["worst_code"] = dict(CODES)[worst]
    result["input_noise_uv"] = worst_total
    result["quant_uv"] = 1e6 * LSB_V / math.sqrt(12)
    return result


def worst_code(fixed, per_code):
    """Code label with the largest total, and that total."""
    worst, worst_total = None, -1.0
    for label, terms in per_code.items():
        total = math.sqrt(sum(value ** 2 for value in fixed.values())
                          + sum(terms[name] ** 2 for name in ("line_uv", "ramp_uv", "held_sink_uv")))
        if total > worst_total:
            worst, worst_total = label, total
    return worst, worst_total


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(read_run(folder))
    except NoiseInputError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
