# ---------------------------------------------------------------------------
# test_noise.py: noise estimate arithmetic on spectra with known answers
# ---------------------------------------------------------------------------
import io
import math
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import noise  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
GAIN = 48.0
DIVIDER = 0.49
LOOP_HZ = 4e6
SWITCH_HZ = 100e6
PREAMP_HZ = 5e6


def sweep(start=1.0, stop=1e10, per_decade=50):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def one_pole(freq, corner):
    return 1 / (1 + 1j * freq / corner)


# ---------------------------------------------------------------------------
# synthetic run folder
# ---------------------------------------------------------------------------
def model_transfers(freqs, decision_sign=1, az_sign=1):
    """Comparator transfers with the shapes of the bench's circuits."""
    out = {}
    for name in ("col", "ramp"):
        out[f"dec_{name}"] = [-decision_sign * GAIN * DIVIDER * one_pole(f, PREAMP_HZ)
                              for f in freqs]
        # The output cap holds X through the switch above the loop's band,
        # so the charge on X follows COL and RAMP up to the switch's band.
        out[f"az_{name}"] = [az_sign * DIVIDER * (1 - one_pole(f, SWITCH_HZ)) for f in freqs]
    out["dec_ref"] = [decision_sign * GAIN * one_pole(f, PREAMP_HZ) for f in freqs]
    out["az_ref"] = [one_pole(f, LOOP_HZ) for f in freqs]
    out["az_tail"] = [0.03 * one_pole(f, LOOP_HZ) for f in freqs]
    out["az_cs"] = [1e-5 * one_pole(f, LOOP_HZ) for f in freqs]
    out["ramp_zi"] = [1 / (2j * math.pi * f * 20e-12) for f in freqs]
    for gate, gain in (("vbn", -2.5), ("vcas", -0.02)):
        out[f"hold_{gate}_gate"] = [1 / (2j * math.pi * f * 1e-12) for f in freqs]
        out[f"hold_{gate}_col"] = [gain * g * one_pole(f, 1 / (2 * math.pi * 0.4e-6))
                                   for f, g in zip(freqs, out[f"hold_{gate}_gate"])]
    return out


def model_spectra(freqs):
    return {
        "az_x": [50e-9 * abs(one_pole(f, LOOP_HZ)) for f in freqs],
        "cmp_out": [2e-6 * abs(one_pole(f, PREAMP_HZ)) for f in freqs],
        "ramp_run": [30e-9 * abs(one_pole(f, 2e6)) for f in freqs],
        "ramp_reset": [30e-9 * abs(one_pole(f, 2e6)) for f in freqs],
        "iramp": [2e-12 for _ in freqs],
        "col": [10e-9 * abs(one_pole(f, 50e6)) for f in freqs],
        "hold_vbn_sample": [100e-9 * abs(one_pole(f, 1e5)) for f in freqs],
        "hold_vcas_sample": [100e-9 * abs(one_pole(f, 1e5)) for f in freqs],
        "ktc": [1e-9 * abs(one_pole(f, 1e8)) for f in freqs],
    }


def write_table(folder, name, freqs, values):
    complex_values = isinstance(values[0], complex)
    with open(os.path.join(folder, f"{name}.txt"), "w", encoding="utf-8") as handle:
        if complex_values:
            handle.write(f" frequency  {name}  {name}\n")
            for f, v in zip(freqs, values):
                handle.write(f" {f:.10e} {v.real:.10e} {v.imag:.10e}\n")
        else:
            handle.write(f" frequency  onoise_spectrum\n")
            for f, v in zip(freqs, values):
                handle.write(f" {f:.10e} {v:.10e}\n")


def write_run(folder, **options):
    freqs = sweep()
    for name, values in model_transfers(freqs, **options).items():
        write_table(folder, name, freqs, values)
    for name, values in model_spectra(freqs).items():
        write_table(folder, name, freqs, values)


class RunFolder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)


# ---------------------------------------------------------------------------
# integrals with closed forms
# ---------------------------------------------------------------------------
class IntegralTest(unittest.TestCase):
    def test_white_through_one_pole(self):
        freqs = sweep()
        density, corner = 10e-9, 1e6
        single = [density * one_pole(f, corner) for f in freqs]
        variance = noise.pair_power(freqs, [0j] * len(freqs), single, 1e-6)
        self.assertAlmostEqual(math.sqrt(variance) / (density * math.sqrt(math.pi * corner / 2)),
                               1.0, delta=0.005)

    def test_double_sampling_of_flat_noise(self):
        freqs = sweep(10, 1e8, 50)
        interval = 3e-6
        flat = [1.0 + 0j] * len(freqs)
        variance = noise.pair_power(freqs, flat, flat, interval)
        f1, f2 = freqs[0], freqs[-1]
        expected = 2 * (f2 - f1) - (math.sin(2 * math.pi * f2 * interval)
                                    - math.sin(2 * math.pi * f1 * interval)) / (math.pi * interval)
        self.assertAlmostEqual(variance / expected, 1.0, delta=1e-3)

    def test_slow_noise_cancels_between_samples(self):
        freqs = sweep(1, 1e3, 50)
        interval = 1e-6
        flat = [1.0 + 0j] * len(freqs)
        cubic = 4 * math.pi ** 2 * interval ** 2 * (freqs[-1] ** 3 - freqs[0] ** 3) / 3
        self.assertAlmostEqual(noise.pair_power(freqs, flat, flat, interval) / cubic, 1.0,
                               delta=1e-3)
        opposite = [-1.0 + 0j] * len(freqs)
        self.assertAlmostEqual(noise.pair_power(freqs, opposite, flat, interval) / (4 * 999), 1.0,
                               delta=1e-3)

    def test_window_over_flat_current(self):
        density, c_int = 20e-15, 20e-12
        freqs = sweep()
        for window in (0.15e-6, 6.54e-6):
            variance = noise.window_power(freqs, [density] * len(freqs), window, c_int)
            closed = density ** 2 * window / (2 * c_int ** 2)
            self.assertAlmostEqual(variance / closed, 1.0, delta=2e-3)

    def test_window_does_not_depend_on_sweep_start(self):
        density, c_int, window = 20e-15, 20e-12, 6.54e-6
        low = noise.window_power(sweep(0.01), [density] * len(sweep(0.01)), window, c_int)
        high = noise.window_power(sweep(1), [density] * len(sweep(1)), window, c_int)
        self.assertAlmostEqual(low / high, 1.0, delta=1e-4)

    def test_sine_integral(self):
        for x, value in ((0.5, 0.4931074180), (2.0, 1.6054129768), (10.0, 1.6583475942),
                         (16.0, 1.6313022683), (40.0, 1.5869851194)):
            self.assertAlmostEqual(noise.sine_integral(x), value, places=6)


# ---------------------------------------------------------------------------
# the whole estimate on a synthetic run
# ---------------------------------------------------------------------------
class FiguresTest(RunFolder):
    def test_known_terms(self):
        write_run(self.folder)
        result = noise.figures(noise.read_run(self.folder))
        self.assertAlmostEqual(result["cx_over_cs"], 1 / DIVIDER, delta=1e-3)
        self.assertAlmostEqual(result["c_int_pf"], 20.0, delta=0.01)
        az = 50e-9 * math.sqrt(math.pi * LOOP_HZ / 2) / DIVIDER
        self.assertAlmostEqual(result["az_uv"] / (1e6 * az), 1.0, delta=0.01)
        cmp_term = 2e-6 * math.sqrt(math.pi * PREAMP_HZ / 2) / (GAIN * DIVIDER)
        self.assertAlmostEqual(result["cmp_uv"] / (1e6 * cmp_term), 1.0, delta=0.01)
        window = (704 + 1023 - 680) * 6.25e-9
        current = math.sqrt((2e-12) ** 2 * window / (2 * (20e-12) ** 2))
        self.assertEqual(result["worst_code"], 1023)
        self.assertAlmostEqual(result["ramp_current_uv"] / (1e6 * current), 1.0, delta=0.01)
        self.assertAlmostEqual(result["sink_vbn_tau_us"], 0.4, delta=0.01)
        self.assertAlmostEqual(result["sink_vbn_gain"], 2.5, delta=1e-3)
        sample = 100e-9 * math.sqrt(math.pi * 1e5 / 2)
        residual = sample * math.hypot(2.5, 0.02) * (math.exp(-304 / 64) - math.exp(-1527 / 64))
        self.assertAlmostEqual(result["held_sink_uv"] / (1e6 * residual), 1.0, delta=0.02)
        total = math.sqrt(sum(result[name] ** 2 for name in
                              ("az_uv", "cmp_uv", "bias_uv", "line_uv", "ramp_uv",
                               "held_sink_uv")))
        self.assertAlmostEqual(result["input_noise_uv"], total, delta=1e-6 * total)

    def test_line_between_the_two_bands(self):
        # The AZ sample follows COL up to the switch's band, not the loop's:
        # against a sample cut at the loop band the line term must differ.
        write_run(self.folder)
        data = noise.read_run(self.folder)
        switch_band = noise.figures(data)["line_full_uv"]
        freqs = data["az_col"][0]
        data["az_col"] = (freqs, [DIVIDER * (1 - one_pole(f, LOOP_HZ)) for f in freqs])
        loop_band = noise.figures(data)["line_full_uv"]
        self.assertGreater(switch_band / loop_band, 1.2)

    def test_decision_of_wrong_sign(self):
        write_run(self.folder)
        data = noise.read_run(self.folder)
        freqs, values = data["dec_col"]
        data["dec_col"] = (freqs, [-value for value in values])
        with self.assertRaisesRegex(noise.NoiseInputError, "wrong sign"):
            noise.figures(data)

    def test_auto_zero_sample_of_wrong_sign(self):
        write_run(self.folder, az_sign=-1)
        with self.assertRaisesRegex(noise.NoiseInputError, "wrong sign"):
            noise.figures(noise.read_run(self.folder))

    def test_swapped_samples(self):
        write_run(self.folder)
        for name in ("col", "ramp"):
            os.rename(os.path.join(self.folder, f"dec_{name}.txt"),
                      os.path.join(self.folder, "swap.txt"))
            os.rename(os.path.join(self.folder, f"az_{name}.txt"),
                      os.path.join(self.folder, f"dec_{name}.txt"))
            os.rename(os.path.join(self.folder, "swap.txt"),
                      os.path.join(self.folder, f"az_{name}.txt"))
        with self.assertRaisesRegex(noise.NoiseInputError, "swapped"):
            noise.figures(noise.read_run(self.folder))

    def test_samples_out_of_order(self):
        with self.assertRaises(noise.NoiseInputError):
            noise.pair_power(sweep(1, 10), [1j] * 51, [1j] * 51, -1e-6)

    def test_worst_code_in_either_order(self):
        fixed = {"az_uv": 200.0, "cmp_uv": 100.0, "bias_uv": 10.0}
        low = {"line_uv": 50.0, "ramp_uv": 80.0, "held_sink_uv": 1.0}
        high = {"line_uv": 60.0, "ramp_uv": 150.0, "held_sink_uv": 1.0}
        for order in ((low, high), (high, low)):
            per_code = {"dark": order[0], "full": order[1]}
            label, total = noise.worst_code(fixed, per_code)
            self.assertEqual(per_code[label], high)
            self.assertAlmostEqual(total, math.sqrt(200 ** 2 + 100 ** 2 + 10 ** 2 + 60 ** 2
                                                    + 150 ** 2 + 1))


# ---------------------------------------------------------------------------
# inputs that must fail
# ---------------------------------------------------------------------------
class InputTest(RunFolder):
    def run_main(self):
        stderr = io.StringIO()
        with redirect_stderr(stderr):
            status = noise.main(["noise.py", self.folder])
        return status, stderr.getvalue()

    def test_complete_run_passes(self):
        write_run(self.folder)
        status, message = self.run_main()
        self.assertEqual(status, 0, message)

    def test_missing_spectrum(self):
        write_run(self.folder)
        os.remove(os.path.join(self.folder, "iramp.txt"))
        status, message = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("iramp", message)

    def test_garbled_spectra(self):
        for case in ("noise_garbled_number.txt", "noise_truncated_row.txt",
                     "noise_falling_frequency.txt", "noise_wrong_header.txt",
                     "noise_nan.txt", "noise_empty.txt"):
            write_run(self.folder)
            shutil.copy(os.path.join(CASES, case), os.path.join(self.folder, "col.txt"))
            status, message = self.run_main()
            self.assertEqual(status, 1, case)
            self.assertIn("col", message, case)

    def test_transfer_written_as_spectrum(self):
        write_run(self.folder)
        shutil.copy(os.path.join(self.folder, "col.txt"), os.path.join(self.folder, "az_col.txt"))
        status, message = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("az_col", message)


if __name__ == "__main__":
    unittest.main()
