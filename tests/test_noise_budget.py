# Jitter budget tests

import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib"))
import noise_budget as nb  # noqa: E402

F0 = 4.0e9


class Integration(unittest.TestCase):
    def test_flat_profile(self):
        f = nb.frequency_grid()
        s = np.full_like(f, 1e-15)
        expected = math.sqrt(1e-15 * (nb.F_HIGH - nb.F_LOW)) / (2 * math.pi * F0)
        self.assertAlmostEqual(nb.jitter_seconds(f, s, F0) / expected, 1.0, delta=0.01)

    def test_minus_twenty_db_per_decade(self):
        f = nb.frequency_grid(per_decade=5)
        s = 1e-3 / f ** 2
        expected = 1e-3 * (1 / nb.F_LOW - 1 / nb.F_HIGH)
        self.assertAlmostEqual(nb.integrate(f, s) / expected, 1.0, delta=1e-6)
        # twice the density is root two in jitter, never two
        ratio = nb.jitter_seconds(f, 2 * s, F0) / nb.jitter_seconds(f, s, F0)
        self.assertAlmostEqual(ratio, math.sqrt(2), delta=1e-9)

    def test_short_spectrum_fails(self):
        f = np.logspace(5, 8, 31)
        with self.assertRaises(nb.BudgetError):
            nb.integrate(f, np.ones_like(f))

    def test_negative_density_fails(self):
        f = nb.frequency_grid(per_decade=5)
        s = np.ones_like(f)
        s[3] = -1
        with self.assertRaises(nb.BudgetError):
            nb.integrate(f, s)


class Loop(unittest.TestCase):
    plan = {"icp": 200e-6, "kvco": 120e6, "divide": 32, "r": 13e3, "c1": 40e-12, "c2": 1.2e-12, "t_ref": 8e-9}

    def test_planned_bandwidth(self):
        # the plan's loop crosses unity near 1.52 MHz
        self.assertAlmostEqual(nb.unity_gain_frequency(self.plan) / 1e6, 1.52, delta=0.05)

    def test_planned_phase_margin(self):
        # the plan gives 68 degrees with half a period of sampling delay
        self.assertAlmostEqual(nb.phase_margin(self.plan), 68, delta=2)

    def test_no_zero_is_unstable(self):
        loop = dict(self.plan, r=1e-3)
        self.assertLess(nb.phase_margin(loop), 0)

    def test_high_pass_shapes_oscillator(self):
        transfer = nb.loop_transfers(np.array([1e4, 1e8]), self.plan)
        self.assertLess(transfer["vco"][0], 1e-4)
        self.assertAlmostEqual(transfer["vco"][1], 1.0, delta=0.05)

    def test_current_transfer_at_low_offset(self):
        # well inside the band a pump current i moves the output by 2 pi N i / Icp
        f = np.array([1e4])
        transfer = nb.loop_transfers(f, self.plan)
        expected = (2 * math.pi * 32 / 200e-6) ** 2
        self.assertAlmostEqual(transfer["current"][0] / expected, 1.0, delta=0.01)


class ImpulseSensitivity(unittest.TestCase):
    def make_edges(self, kicks, shift_of, period=250e-12, count=200):
        """Edge times of an oscillator whose phase jumps at each kick."""
        edges = []
        phase_time = 0.0
        for n in range(count):
            t = n * period - phase_time
            for t_kick in kicks:
                if edges and edges[-1] < t_kick <= t:
                    phase_time += shift_of(t_kick) * period / (2 * math.pi)
                    t = n * period - phase_time
            edges.append(t)
        return np.array(edges)

    def test_kick_sign_and_size(self):
        period = 250e-12
        kicks = [3e-9 + k * 1.0375e-9 for k in range(30)]
        step = 0.01
        edges = self.make_edges(kicks, lambda t: step * math.sin(2 * math.pi * (t % period) / period), period)
        steps = nb.phase_steps(edges, kicks, 0.3e-9, 0.01e-9)
        expected = step * np.sin(steps[:, 0])
        # an earlier edge is a phase advance, so the sign must follow the kick
        self.assertLess(np.max(np.abs(steps[:, 1] - expected)), 0.05 * step)

    def test_fourier_fit_of_sine(self):
        phases = 2 * np.pi * np.arange(8) / 8 + 0.1
        coefficients = nb.fourier_fit(phases, 3.0 * np.sin(phases), 3)
        self.assertAlmostEqual(coefficients[2], 3.0, places=9)
        self.assertAlmostEqual(nb.harmonic_powers(coefficients)[1], 4.5, places=9)

    def test_offset_that_ignores_sign_is_dropped(self):
        phases = 2 * np.pi * np.arange(8) * 3 / 8 + 0.2
        charges = 15e-15 * np.where(np.arange(8) % 2 == 0, 1.0, -1.0)
        shifts = charges * 7e11 * np.cos(phases) - 3e-3
        coefficients = nb.fourier_fit(phases, shifts, 2, charges)
        self.assertAlmostEqual(coefficients[1] / 7e11, 1.0, places=6)
        self.assertLess(abs(coefficients[0]), 1e6)

    def test_kicks_of_one_sign_fail(self):
        with self.assertRaises(nb.BudgetError):
            nb.fourier_fit(np.arange(8.0), np.zeros(8), 2, np.full(8, 15e-15))

    def test_too_few_kicks_fail(self):
        with self.assertRaises(nb.BudgetError):
            nb.fourier_fit(np.arange(4.0), np.zeros(4), 3)

    def test_white_noise_through_sine_isf(self):
        f = np.array([1e6])
        coefficients = np.array([0.0, 0.0, 2e12, 0.0, 0.0, 0.0, 0.0])
        s_noise = np.array([1e-22, 1e-22])
        result = nb.stationary_phase_noise(f, coefficients, np.array([1e3, 1e11]), s_noise, F0)
        expected = 0.5 * (2e12) ** 2 * 1e-22 / (2 * math.pi * 1e6) ** 2
        self.assertAlmostEqual(result[0] / expected, 1.0, delta=1e-6)

    def test_pushing(self):
        edges = np.concatenate([np.arange(0, 2e-9, 250e-12), 2e-9 + np.arange(1, 13) * 249e-12])
        value = nb.pushing(edges, 2e-9, 0.02, 0.2e-9, 1.0e-9)
        expected = (1 / 249e-12 - 1 / 250e-12) / 0.02
        self.assertAlmostEqual(value / expected, 1.0, delta=1e-6)


class Inputs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = self.folder.name

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        with open(os.path.join(self.path, name), "w") as handle:
            handle.write(text)

    def test_missing_manifest_fails(self):
        self.assertEqual(nb.main(["budget", self.path]), 1)

    def test_garbled_manifest_fails(self):
        self.write("budget.txt", "icp_a 200e-6\n")
        with self.assertRaises(nb.BudgetError):
            nb.read_manifest(os.path.join(self.path, "budget.txt"))

    def test_missing_key_fails(self):
        self.write("budget.txt", "icp_a = 200e-6\n")
        with self.assertRaises(nb.BudgetError):
            nb.budget(self.path)

    def test_garbled_spectrum_fails(self):
        self.write("pump.txt", " frequency onoise_spectrum\n 1e3 1e-12\n 1e4 nonsense\n")
        with self.assertRaises(nb.BudgetError):
            nb.read_columns(os.path.join(self.path, "pump.txt"))

    def test_short_row_fails(self):
        self.write("pump.txt", " frequency onoise_spectrum\n 1e3 1e-12\n 1e4\n")
        with self.assertRaises(nb.BudgetError):
            nb.read_columns(os.path.join(self.path, "pump.txt"))

    def test_headerless_file_fails(self):
        self.write("pump.txt", " 1e3 1e-12\n 1e4 1e-12\n 1e5 1e-12\n")
        with self.assertRaises(nb.BudgetError):
            nb.read_columns(os.path.join(self.path, "pump.txt"))


class Pushing(unittest.TestCase):
    def test_flat_density_falls_as_one_over_f_squared(self):
        # 1 uV/sqrt(Hz) through 1 MHz/V is 1 Hz/sqrt(Hz), so 1/f^2 rad^2/Hz
        f = np.array([1e3, 1e4, 1e5])
        s = nb.pushed_phase_noise(f, 1e6, np.array([1e2, 1e9]), np.array([1e-6, 1e-6]))
        np.testing.assert_allclose(s, 1 / f ** 2, rtol=1e-9)

    def test_sign_of_pushing_does_not_matter(self):
        f = np.array([1e4])
        source = (np.array([1e2, 1e9]), np.array([3e-7, 3e-7]))
        self.assertAlmostEqual(nb.pushed_phase_noise(f, -2e6, *source)[0], nb.pushed_phase_noise(f, 2e6, *source)[0])

    def test_twice_the_pushing_is_four_times_the_density(self):
        f = np.array([1e5])
        source = (np.array([1e2, 1e9]), np.array([1e-7, 1e-8]))
        ratio = nb.pushed_phase_noise(f, 2e6, *source)[0] / nb.pushed_phase_noise(f, 1e6, *source)[0]
        self.assertAlmostEqual(ratio, 4.0)


class Rejection(unittest.TestCase):
    def test_known_transfers(self):
        # 0.01 in phase and 0.1 in quadrature are 40 and 20 dB
        data = {"osc_re": np.array([0.01, 0.0]), "osc_im": np.array([0.0, -0.1])}
        np.testing.assert_allclose(nb.rejection_db(data, "osc"), [40.0, 20.0], atol=1e-9)

    def test_gain_is_negative_rejection(self):
        data = {"clk_re": np.array([2.0]), "clk_im": np.array([0.0])}
        self.assertAlmostEqual(nb.rejection_db(data, "clk")[0], -6.0206, places=3)

    def test_missing_column_fails(self):
        with self.assertRaises(nb.BudgetError):
            nb.rejection_db({"osc_re": np.array([0.1])}, "osc")

    def test_zero_transfer_fails(self):
        with self.assertRaises(nb.BudgetError):
            nb.rejection_db({"osc_re": np.array([0.0]), "osc_im": np.array([0.0])}, "osc")

    def test_corner_without_path_fails(self):
        self.assertEqual(nb.main(["rejection", "tt", "--png", os.devnull]), 1)


class EdgeNoise(unittest.TestCase):
    @staticmethod
    def triangle():
        # rises at 2 V/ns for 0.5 ns, falls at 1 V/ns for 1 ns, four times
        t = np.linspace(0, 6e-9, 6001)
        phase = np.mod(t, 1.5e-9)
        v = np.where(phase < 0.5e-9, 2e9 * phase, 1.0 - 1e9 * (phase - 0.5e-9))
        return t, v

    @staticmethod
    def white_stage(density, gain=1.0, f_top=1e10):
        f = np.logspace(3, math.log10(f_top), 141)
        out = np.full_like(f, math.sqrt(density))
        return {"frequency": f, "onoise_spectrum": out, "inoise_spectrum": out / gain}

    def test_slopes_of_each_edge(self):
        t, v = self.triangle()
        self.assertAlmostEqual(nb.edge_slope(t, v, 0.5, "rise", 0.0) / 2e9, 1.0, delta=1e-6)
        self.assertAlmostEqual(nb.edge_slope(t, v, 0.5, "fall", 0.0) / 1e9, 1.0, delta=1e-6)

    def test_too_few_edges_fail(self):
        t, v = self.triangle()
        with self.assertRaises(nb.BudgetError):
            nb.edge_slope(t, v, 0.5, "rise", 5e-9)

    def test_unknown_edge_fails(self):
        t, v = self.triangle()
        with self.assertRaises(nb.BudgetError):
            nb.edge_slope(t, v, 0.5, "both", 0.0)

    def test_white_noise_known_density(self):
        f_ref = 125e6
        stage = self.white_stage(1e-16)
        f = nb.frequency_grid()
        density = nb.edge_timing_noise(f, stage, 1e10, f_ref)
        folded = 1e-16 * (1e10 - f_ref / 2) * 2 / f_ref
        below = f < f_ref / 2
        self.assertAlmostEqual(density[below][0] / ((1e-16 + folded) / 1e20), 1.0, delta=0.02)
        self.assertAlmostEqual(density[~below][-1] / (folded / 1e20), 1.0, delta=0.02)

    def test_twice_the_slope_is_a_quarter(self):
        f = nb.frequency_grid()
        stage = self.white_stage(1e-16)
        ratio = nb.edge_timing_noise(f, stage, 1e10, 125e6) / nb.edge_timing_noise(f, stage, 2e10, 125e6)
        self.assertTrue(np.allclose(ratio, 4.0))

    def test_gain_at_the_signal(self):
        # a stage with ten times the gain at the signal refers its output noise a hundred times lower
        f = nb.frequency_grid()
        stage = self.white_stage(1e-16)
        stage["inoise_spectrum"] = np.where(stage["frequency"] > 1e9, stage["onoise_spectrum"] / 10,
                                            stage["onoise_spectrum"])
        plain = nb.edge_timing_noise(f, stage, 1e10, 125e6)
        referred = nb.edge_timing_noise(f, stage, 1e10, 125e6, f_signal=4e9)
        self.assertTrue(np.allclose(plain / referred, 100.0))

    def test_signal_outside_the_sweep_fails(self):
        with self.assertRaises(nb.BudgetError):
            nb.edge_timing_noise(nb.frequency_grid(), self.white_stage(1e-16, f_top=1e9), 1e10, 125e6, f_signal=4e9)

    def test_zero_input_noise_fails(self):
        stage = self.white_stage(1e-16)
        stage["inoise_spectrum"] = np.zeros_like(stage["frequency"])
        with self.assertRaises(nb.BudgetError):
            nb.edge_timing_noise(nb.frequency_grid(), stage, 1e10, 125e6)


if __name__ == "__main__":
    print("running the jitter budget tests", flush=True)
    unittest.main(verbosity=2)
