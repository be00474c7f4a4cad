#!/usr/bin/env python3
"""Tests of the model bench's extraction (bench/model/extract.py) and of the model (model/cirtri.sv)
in Icarus, on the inputs in tests/cases/model/ (tests/model/make_cases.py made the synthetic ones;
params_tt.txt is a model bench run's parameter file). Run by `make model-test`.

Each known answer is derived here, not by the code under test; each tolerance is far inside a factor
of two or a swapped sign. A missing or garbled input must fail."""
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases", "model")
sys.path.insert(0, os.path.join(ROOT, "bench", "model"))
import extract as ex  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def butter_fc(f0, f_ref=1e3):
    """fc of a Butterworth low-pass, 3 dB below its gain at f_ref: |H|^2 = 1/(1 + (f/f0)^4)."""
    return f0 * ((10 ** 0.3) * (1 + (f_ref / f0) ** 4) - 1) ** 0.25


def ideal_fc(f0, fhp=1e-3, flp=1e6):
    """The same behind the ideal parameter file's preamplifier s/(s + wh)/(1 + s/wl):
    |H|^2 = (f/fhp)^2/(1 + (f/fhp)^2)/(1 + (f/flp)^2)/(1 + (f/f0)^4), 3 dB below 1 kHz (bisection)."""
    def power(f):
        return (f / fhp) ** 2 / (1 + (f / fhp) ** 2) / (1 + (f / flp) ** 2) / (1 + (f / f0) ** 4)
    target, lo, hi = power(1e3) / 10 ** 0.3, 1e3, 1e6
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if power(mid) > target else (lo, mid)
    return math.sqrt(lo * hi)


class Extraction(unittest.TestCase):
    def test_fc_of_a_known_biquad(self):
        fc = ex.fc_from_ac(ex.read_table(case("ac_butter_8k.txt"), 3, 50))
        self.assertAlmostEqual(fc / butter_fc(8000.0), 1, delta=2e-4)

    def test_garbled_ac_table_fails(self):
        with self.assertRaises(ex.ExtractError):
            ex.read_table(case("ac_garbled.txt"), 3, 50)

    def test_missing_ac_table_fails(self):
        with self.assertRaises(ex.ExtractError):
            ex.read_table(case("no_such_table.txt"), 3, 50)

    def test_flat_ac_table_has_no_fc(self):
        with self.assertRaises(ex.ExtractError):
            ex.fc_from_ac(ex.read_table(case("ac_flat.txt"), 3, 50))

    def test_preamp_corners(self):
        # a0 s/(s + wh)/(1 + s/wl) with a0 = 100, fhp = 0.2 Hz, flp = 150 kHz, 40 points a decade
        rows = []
        for k in range(0, 401):
            f = 1e-3 * 10 ** (k / 40)
            s = 2j * math.pi * f
            h = 100 * s / (s + 2 * math.pi * 0.2) / (1 + s / (2 * math.pi * 150e3))
            rows.append([f, h.real, h.imag])
        a0, fhp, flp = ex.preamp_from_ac(rows)
        self.assertAlmostEqual(a0, 100, delta=1e-3)
        self.assertAlmostEqual(fhp / 0.2, 1, delta=2e-3)
        self.assertAlmostEqual(flp / 150e3, 1, delta=2e-3)

    def test_theta_of_a_mobility_curve(self):
        # y = g [f(V0 + K x/2) - f(V0 - K x/2)]/2, f(u) = (u - c)/(1 + theta u): theta 0.8, K 0.3, V0 0.38.
        # Its odd part is g' x/(1 - alpha^2 x^2), alpha = theta K/(2 (1 + theta V0)): the cubic's share
        # at 0.25 V holds theta to a few parts in a thousand.
        c3, _ = ex.harmonic_c3(ex.read_table(case("curve_theta_0p8.txt"), 2, 25), 0.25)
        alpha = 0.8 * 0.3 / (2 * (1 + 0.8 * 0.38))
        self.assertAlmostEqual(c3 / alpha ** 2, 1, delta=5e-3)
        self.assertAlmostEqual(ex.theta_from_c3(c3, 0.3, 0.38), 0.8, delta=0.8 * 5e-3)

    def test_compressive_curve_gives_negative_theta(self):
        c3, hd3 = ex.harmonic_c3(ex.read_table(case("curve_c3_m0p1.txt"), 2, 25), 0.25)
        self.assertAlmostEqual(c3, -0.1, delta=1e-9)
        # HD3 of x - 0.1 x^3 at 0.25 V: (0.1 A^2/4)/(1 - 3 0.1 A^2/4)
        self.assertAlmostEqual(hd3, (0.1 * 0.0625 / 4) / (1 - 0.3 * 0.0625 / 4), delta=1e-9)
        theta = ex.theta_from_c3(c3, 0.3, 0.38)
        self.assertLess(theta, 0)
        self.assertAlmostEqual(ex.a3_of(theta, 0.3, 0.38), -0.1, delta=1e-9)

    def test_cm_gain_slope(self):
        # curves gm (1 + kc xc) f(x) at xc = +-20 mV and 0, kc = -0.9: the fundamental scales with
        # (1 + kc xc) exactly, whatever f is
        kc = ex.cm_gain_slope(ex.read_table(case("curve_cm_p.txt"), 2, 25), ex.read_table(case("curve_cm_m.txt"), 2, 25),
                              ex.read_table(case("curve_cm_0.txt"), 2, 25), 0.02, 0.25)
        self.assertAlmostEqual(kc, -0.9, delta=1e-6)

    def test_cmfb_square(self):
        # v(cmo) = 0.6 - 0.45 kq vdo^2 with slope 0.45: e = kq vdo^2, kq = 0.16, which the least squares
        # over +-0.2 V return exactly
        kq = ex.cmfb_square(ex.read_table(case("cmo_kq_0p16.txt"), 2, 25), 0.6, 0.45, 0.2)
        self.assertAlmostEqual(kq, 0.16, delta=1e-9)
        with self.assertRaises(ex.ExtractError):
            ex.cmfb_square(ex.read_table(case("cmo_kq_0p16.txt"), 2, 25), 0.6, 0.0, 0.2)
        with self.assertRaises(ex.ExtractError):  # two points a side within +-0.05 V
            ex.cmfb_square(ex.read_table(case("cmo_kq_0p16.txt"), 2, 25), 0.6, 0.45, 0.05)

    def test_short_curve_fails(self):
        with self.assertRaises(ex.ExtractError):
            ex.harmonic_c3(ex.read_table(case("curve_short.txt"), 2, 10), 0.25)

    def test_noise_fit(self):
        sw, kf, worst = ex.fit_noise(ex.read_table(case("noise_known.txt"), 2, 20))
        self.assertAlmostEqual(sw / 9e-16, 1, delta=1e-6)
        self.assertAlmostEqual(kf / 5e-13, 1, delta=1e-6)
        self.assertLess(worst, 1e-6)

    def test_garbled_noise_table_fails(self):
        with self.assertRaises(ex.ExtractError):
            ex.read_table(case("noise_garbled.txt"), 2, 20)

    def test_two_port_and_own_fc(self):
        at = ex.two_port(ex.read_table(case("yin_flat.txt"), 6, 40), ex.read_table(case("yout_flat.txt"), 6, 40))
        p = at(5e3)
        for name, value in (("gm", 1.8e-6), ("cgm", -0.5e-12), ("cin", 7e-15), ("go", 6e-9), ("cout", 0.2e-12),
                            ("c12", -3e-15)):
            self.assertAlmostEqual(p[name] / value, 1, delta=1e-9, msg=name)
        # ideal scalars: C1 = 20 pF, C2 = 40 pF; with this two-port the equations' fc is its own fixed point
        scalars = dict(a0=100, fhp=1e-3, flp=1e6, n_c1=1, c1_unit=20e-12, cw_n1=0, n_c2=1, c2_unit=38e-12,
                       c_adc=2e-12, cw_out=0)
        values, fc = ex.at_own_fc(at, scalars)
        self.assertAlmostEqual(fc / ex.fc_equations(dict(scalars, **values)), 1, delta=1e-6)

    def test_equations_of_an_ideal_biquad(self):
        p = ex.read_params(case("params_ideal.txt"))
        for k, gm in ((1, 0.89e-6), (2, 1.78e-6), (3, 2.67e-6)):
            values = {name: p[f"{name}_{k}"] for name in ("gm", "cgm", "go", "cin", "cout", "c12")}
            f0 = gm / (2 * math.pi * math.sqrt(20e-12 * 40e-12))
            fc = ex.fc_equations(dict({n: p[n] for n in ex.NAMES1}, **values))
            self.assertAlmostEqual(fc / ideal_fc(f0), 1, delta=1e-6)

    def test_garbled_parameter_file_fails(self):
        with self.assertRaises(ex.ExtractError):
            ex.read_params(case("params_garbled.txt"))


class Model(unittest.TestCase):
    """The model in Icarus (iverilog -g2012), through model/tb_cirtri.sv."""

    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.TemporaryDirectory()
        cls.vvp = os.path.join(cls.tmp.name, "tb_cirtri.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", cls.vvp, os.path.join(ROOT, "model", "tb_cirtri.sv"),
                        os.path.join(ROOT, "model", "cirtri.sv")], check=True)

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def run_tb(self, params, mode):
        return subprocess.run(["vvp", "-n", self.vvp, f"+cirtri_params={params}", f"+mode={mode}"],
                              capture_output=True, text=True, cwd=self.tmp.name)

    def test_fc_of_an_ideal_biquad(self):
        # Butterworth, f0 = gm/(2 pi sqrt(C1 C2)), behind the preamplifier's 1 mHz and 1 MHz corners; the
        # discretisation (1 us step) moves fc by (pi fc T)^2/3, under 4e-4 here.
        done = self.run_tb(case("params_ideal.txt"), "fc")
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        for k, gm in ((1, 0.89e-6), (2, 1.78e-6), (3, 2.67e-6)):
            got = float(re.search(rf"(?m)^model_fc_hz_{k} = (\S+)$", done.stdout)[1])
            expected = ideal_fc(gm / (2 * math.pi * math.sqrt(20e-12 * 40e-12)))
            self.assertAlmostEqual(got / expected, 1, delta=1e-3, msg=f"vt_{k}")

    def test_self_check_on_a_bench_parameter_file(self):
        done = self.run_tb(case("params_tt.txt"), "check")
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        self.assertNotIn("FAIL", done.stdout)
        self.assertRegex(done.stdout, r"all \d+ checks passed")
        sys.stdout.write("\n" + "".join(line + "\n" for line in done.stdout.splitlines() if line.startswith("PASS")))

    def test_garbled_parameter_file_fails(self):
        done = self.run_tb(case("params_garbled.txt"), "fc")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not a line 'name = number'", done.stdout + done.stderr)

    def test_missing_parameter_fails(self):
        done = self.run_tb(case("params_missing.txt"), "fc")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("c12_3 is missing", done.stdout + done.stderr)

    def test_missing_parameter_file_fails(self):
        done = self.run_tb(case("no_such_file.txt"), "fc")
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
