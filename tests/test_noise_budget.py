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
    period = 250e-12

    def crossings(self, kicks, shift_of, count=160):
        """Zero crossings of an oscillator whose phase steps by shift_of(phase) at each kick, and its rising ones."""
        delay = 0.0
        pending = list(kicks)
        times = []
        for n in range(count):
            nominal = n * self.period / 2
            while pending and pending[0] < nominal + delay:
                t_kick = pending.pop(0)
                phase = 2 * math.pi * ((t_kick % self.period) / self.period)
                delay -= shift_of(phase) * self.period / (2 * math.pi)
            times.append(nominal + delay)
        times = np.array(times)
        return times, times[::2]

    def schedule(self, count=40, first=3e-9, slot=0.4e-9):
        return first + slot * np.arange(count)

    def test_step_sign_and_size(self):
        kicks = self.schedule()
        step = 0.01
        kicked, _ = self.crossings(list(kicks), lambda phase: step * math.sin(phase))
        reference, rising = self.crossings([], lambda phase: 0.0)
        steps = nb.kick_steps(kicked, reference, rising, kicks, 0.1e-9, 0.01e-9)
        # an earlier crossing is a phase advance, so the sign must follow the kick
        expected = step * np.sin(steps[:, 0])
        self.assertLess(np.max(np.abs(steps[:, 1] - expected)), 0.02 * step)
        self.assertAlmostEqual(float(np.median(steps[:, 2])), self.period, delta=1e-15)

    def test_symmetric_case_has_no_dc_term(self):
        # a node kicked with +q at phase p acts as -q at p + pi, so only odd harmonics remain
        kicks = self.schedule()
        charges = 15e-15 * np.where(np.arange(len(kicks)) % 2 == 0, 1.0, -1.0)
        sign = iter(charges / 15e-15)
        kicked, _ = self.crossings(list(kicks), lambda phase: next(sign) * 15e-15 * 6e11 * math.cos(phase))
        reference, rising = self.crossings([], lambda phase: 0.0)
        steps = nb.kick_steps(kicked, reference, rising, kicks, 0.1e-9, 0.01e-9)
        coefficients = nb.fourier_fit(steps[:, 0], steps[:, 1], 2, charges)
        self.assertLess(abs(coefficients[0]), 0.01 * 6e11)
        self.assertAlmostEqual(math.hypot(coefficients[1], coefficients[2]) / 6e11, 1.0, delta=0.01)

    def test_known_dc_term(self):
        kicks = self.schedule()
        charges = 20e-15 * np.where(np.arange(len(kicks)) % 2 == 0, 1.0, -1.0)
        sign = iter(charges / 20e-15)
        kicked, _ = self.crossings(list(kicks), lambda phase: next(sign) * 20e-15 * (3e10 + 2e11 * math.sin(phase)))
        reference, rising = self.crossings([], lambda phase: 0.0)
        steps = nb.kick_steps(kicked, reference, rising, kicks, 0.1e-9, 0.01e-9)
        coefficients = nb.fourier_fit(steps[:, 0], steps[:, 1], 2, charges)
        self.assertAlmostEqual(coefficients[0] / 3e10, 1.0, delta=0.05)

    def test_runs_that_part_before_the_kicks_fail(self):
        kicks = self.schedule()
        reference, rising = self.crossings([], lambda phase: 0.0)
        with self.assertRaises(nb.BudgetError):
            nb.kick_steps(reference + 1e-12, reference, rising, kicks, 0.1e-9, 0.01e-9)

    def test_kick_without_settled_crossing_fails(self):
        kicks = self.schedule()
        reference, rising = self.crossings([], lambda phase: 0.0)
        with self.assertRaises(nb.BudgetError):
            nb.kick_steps(reference, reference, rising, kicks, 0.45e-9, 0.01e-9)

    def test_schedule(self):
        times, names = nb.kick_schedule({"kick_order": "tank pair tail pair", "kick_rounds": "2",
                                         "kick_first_s": "4e-9", "kick_slot_s": "0.4e-9"})
        self.assertEqual(names, ["tank", "pair", "tail", "pair"] * 2)
        self.assertAlmostEqual(times[-1], 4e-9 + 7 * 0.4e-9, delta=1e-18)

    def test_schedule_garbled(self):
        for order in ("tank pair", "tank drain tail", ""):
            with self.assertRaises(nb.BudgetError):
                nb.kick_schedule({"kick_order": order, "kick_rounds": "2", "kick_first_s": "4e-9", "kick_slot_s": "0.4e-9"})
        with self.assertRaises(nb.BudgetError):
            nb.kick_schedule({"kick_order": "tank pair tail", "kick_rounds": "2.5",
                              "kick_first_s": "4e-9", "kick_slot_s": "0.4e-9"})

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


class GatedNoise(unittest.TestCase):
    f_ref = 125e6
    f_noise = np.logspace(3, math.log10(2e10), 300)

    def test_white_noise_keeps_the_duty(self):
        f = nb.frequency_grid()
        for duty in (0.038, 0.5):
            folded = nb.gated_noise(f, self.f_noise, np.full_like(self.f_noise, 1e-22), duty, self.f_ref)
            np.testing.assert_allclose(folded / 1e-22, duty, rtol=0.01)

    def test_narrow_noise_keeps_the_duty_squared(self):
        # a pole at 1 MHz, far inside the reference, folds almost nothing down
        f = np.array([1e4, 1e5])
        s = 1e-22 / (1 + (self.f_noise / 1e6) ** 2)
        folded = nb.gated_noise(f, self.f_noise, s, 0.038, self.f_ref)
        expected = 0.038 ** 2 * 1e-22 / (1 + (f / 1e6) ** 2)
        np.testing.assert_allclose(folded / expected, 1.0, rtol=0.02)

    def test_noise_at_one_harmonic(self):
        # noise only near 2 f_ref lands at low offsets with the weight d^2 sinc^2(2 d), from both sides
        duty = 0.25
        f_noise = np.array([1e3, 2.4e8, 2.45e8, 2.55e8, 2.6e8, 5e9])
        s = np.array([1e-40, 1e-40, 1e-22, 1e-22, 1e-40, 1e-40])
        folded = nb.gated_noise(np.array([1e4]), f_noise, s, duty, self.f_ref)[0]
        expected = 2 * duty ** 2 * np.sinc(2 * duty) ** 2 * 1e-22
        self.assertAlmostEqual(folded / expected, 1.0, delta=0.01)

    def test_duty_outside_fails(self):
        for duty in (0.0, -0.1, 1.5):
            with self.assertRaises(nb.BudgetError):
                nb.gated_noise(np.array([1e4]), self.f_noise, np.ones_like(self.f_noise), duty, self.f_ref)

    def test_spectrum_short_of_the_reference_fails(self):
        f_noise = np.logspace(3, 8, 50)
        with self.assertRaises(nb.BudgetError):
            nb.gated_noise(nb.frequency_grid(), f_noise, np.ones_like(f_noise), 0.04, self.f_ref)


class HandEstimates(unittest.TestCase):
    @staticmethod
    def resonator(r, l, c, f):
        w = 2 * np.pi * f
        y = 1 / r + 1j * (w * c - 1 / (w * l))
        return {"frequency": f, "y_re": y.real, "y_im": y.imag}

    def test_tank_loss_of_known_resonator(self):
        l, c, r = 2e-9, 0.8e-12, 400.0
        f0 = 1 / (2 * math.pi * math.sqrt(l * c))
        data = self.resonator(r, l, c, np.linspace(0.9 * f0, 1.1 * f0, 401))
        resistance, q = nb.tank_loss(data, f0)
        self.assertAlmostEqual(resistance / r, 1.0, delta=1e-6)
        self.assertAlmostEqual(q / (r * 2 * math.pi * f0 * c), 1.0, delta=1e-3)

    def test_tank_loss_outside_the_sweep_fails(self):
        data = self.resonator(400.0, 2e-9, 0.8e-12, np.linspace(3e9, 3.5e9, 11))
        with self.assertRaises(nb.BudgetError):
            nb.tank_loss(data, 4e9)

    def test_tank_loss_missing_column_fails(self):
        with self.assertRaises(nb.BudgetError):
            nb.tank_loss({"frequency": np.array([1.0, 2.0]), "y_re": np.array([1.0, 1.0])}, 1.5)

    def test_leeson_known_value(self):
        # 4 k T R / V0^2 (f0 / 2 Q f)^2 with R 400, V0 1.6, Q 10 at 4 GHz, 1 MHz, 25 C: -129.9 dBc/Hz
        s_phi = nb.leeson_phase_noise(np.array([1e6]), 4e9, 10.0, 400.0, 1.6, 1.0)[0]
        self.assertAlmostEqual(10 * math.log10(s_phi / 2), -129.9, delta=0.1)
        twice = nb.leeson_phase_noise(np.array([1e6]), 4e9, 10.0, 400.0, 1.6, 2.0)[0]
        self.assertAlmostEqual(twice / s_phi, 2.0)

    def test_resistor_phase_noise_known_value(self):
        # 4 k T R (Kvco / f)^2 with 18.46 kOhm, 92 MHz/V at 1 MHz, 25 C: 2.573e-12 rad^2/Hz, -118.9 dBc/Hz
        s_phi = nb.resistor_phase_noise(np.array([1e6, 0.5e6]), 18.46e3, 92e6)
        self.assertAlmostEqual(s_phi[0] / 2.573e-12, 1.0, delta=0.005)
        self.assertAlmostEqual(s_phi[1] / s_phi[0], 4.0)
        self.assertAlmostEqual(nb.resistor_phase_noise(np.array([1e6]), 2 * 18.46e3, 92e6)[0] / s_phi[0], 2.0)

    def test_pair_excess_of_a_cross_coupled_pair(self):
        # in the current-limited case V0 = 4 I R / pi, and with kB = kC = 1 the factor is gamma
        excess = nb.pair_excess(10e-3, 400.0, 4 * 10e-3 * 400.0 / math.pi, 1.0, 1.0)
        self.assertAlmostEqual(excess, nb.CHANNEL_NOISE)
        self.assertAlmostEqual(nb.pair_excess(10e-3, 400.0, 1.6, 2.0, 2.0) / nb.pair_excess(10e-3, 400.0, 1.6, 1.0, 1.0), 0.5)


class HandSources(unittest.TestCase):
    # 4 k T gamma at 25 C with gamma 2/3
    FOUR_KT_GAMMA = 4 * 1.380649e-23 * 298.15 * 2 / 3

    def test_thermal_density_known_value(self):
        # 1 mS gives 1.098e-17 V^2/Hz, 3.31 nV/sqrt(Hz)
        self.assertAlmostEqual(nb.thermal_density(1e-3) / 1.0977e-17, 1.0, delta=1e-3)
        self.assertAlmostEqual(nb.thermal_density(2e-3) / nb.thermal_density(1e-3), 0.5)

    def test_pair_on_a_mirror(self):
        # both inputs count, and a load of half the input's gm adds half again
        self.assertAlmostEqual(nb.pair_density(1e-3, 0.5e-3) / 3.293e-17, 1.0, delta=1e-3)

    def test_regulator_density_known_value(self):
        # a gain of 1.5 multiplies the amplifier's density by 2.25
        self.assertAlmostEqual(nb.regulator_density(1.5, 1e-3, 0.5e-3) / 7.409e-17, 1.0, delta=1e-3)

    def test_regulator_below_unity_gain_fails(self):
        with self.assertRaises(nb.BudgetError):
            nb.regulator_density(0.67, 1e-3, 0.5e-3)

    def test_zero_transconductance_fails(self):
        for gm in (0.0, -1e-3):
            with self.assertRaises(nb.BudgetError):
                nb.thermal_density(gm)

    def test_gate_bias_known_value(self):
        # pair 25 uS on 25 uS, replica with gm R = 1, then 100 kOhm and 2 pF
        corner = 1 / (2 * math.pi * nb.GATE_FILTER_OHM * nb.GATE_FILTER_F)
        density = nb.gate_bias_density(np.array([1.0, corner]), 25e-6, 25e-6, 1e-3, 1e3)
        expected = 2 * self.FOUR_KT_GAMMA / 25e-6 * 2 * 4 + 4 * 1.380649e-23 * 298.15 * 1e5
        self.assertAlmostEqual(density[0] / expected, 1.0, delta=1e-6)
        self.assertAlmostEqual(density[0] / 8.672e-15, 1.0, delta=1e-3)
        self.assertAlmostEqual(density[1] / density[0], 0.5, delta=1e-6)

    def test_gate_bias_without_replica_fails(self):
        with self.assertRaises(nb.BudgetError):
            nb.gate_bias_density(np.array([1e6]), 25e-6, 25e-6, 0.0, 1e3)

    def test_tail_excess_known_value(self):
        # R / (pi^2 R_tail kC^2): 400 Ohm over 40 Ohm is 1.013, and kC = 2 quarters it
        self.assertAlmostEqual(nb.tail_excess(400.0, 40.0, 1.0), 1.0132, delta=1e-3)
        self.assertAlmostEqual(nb.tail_excess(400.0, 40.0, 2.0) / nb.tail_excess(400.0, 40.0, 1.0), 0.25)

    def test_tail_without_resistance_fails(self):
        with self.assertRaises(nb.BudgetError):
            nb.tail_excess(400.0, 0.0, 1.0)


class HandEdges(unittest.TestCase):
    @staticmethod
    def single_pole(gain, pole, f_top=1e13):
        f = np.logspace(3, math.log10(f_top), 201)
        inoise = np.full_like(f, 1e-8)
        return {"frequency": f, "inoise_spectrum": inoise, "onoise_spectrum": inoise * gain / np.sqrt(1 + (f / pole) ** 2)}

    def test_single_pole_bandwidth(self):
        # pi / 2 times the pole, whatever the gain
        for gain in (1.0, 12.0):
            bandwidth = nb.noise_bandwidth(self.single_pole(gain, 1e8))
            self.assertAlmostEqual(bandwidth / (math.pi / 2 * 1e8), 1.0, delta=0.01)

    def test_bandwidth_referred_to_the_signal(self):
        # at ten times the pole the gain is a tenth, so the bandwidth is about a hundred times larger
        stage = self.single_pole(12.0, 1e8)
        ratio = nb.noise_bandwidth(stage, 1e9) / nb.noise_bandwidth(stage)
        self.assertAlmostEqual(ratio, 101.0, delta=1.0)

    def test_bandwidth_outside_the_sweep_fails(self):
        with self.assertRaises(nb.BudgetError):
            nb.noise_bandwidth(self.single_pole(12.0, 1e8, f_top=1e9), 4e9)

    def test_bandwidth_without_gain_fails(self):
        stage = self.single_pole(12.0, 1e8)
        stage["inoise_spectrum"] = np.zeros_like(stage["frequency"])
        with self.assertRaises(nb.BudgetError):
            nb.noise_bandwidth(stage)

    def test_sampled_edge_known_value(self):
        # 1 mS over 100 MHz at 10 V/ns is 1.098e-29 s^2, white at 2 sigma^2 / 125 MHz
        density = nb.sampled_edge_density(1e-3, 1e8, 1e10, 125e6)
        self.assertAlmostEqual(density / 1.756e-37, 1.0, delta=1e-3)
        self.assertAlmostEqual(nb.sampled_edge_density(1e-3, 1e8, 2e10, 125e6) / density, 0.25)

    def test_flat_edge_fails(self):
        with self.assertRaises(nb.BudgetError):
            nb.sampled_edge_density(1e-3, 1e8, 0.0, 125e6)


class HandInputs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "hand_op.txt")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        with open(self.path, "w") as handle:
            handle.write(text)

    def test_values_read(self):
        self.write(" vdd ldo_gm_in tail_ohm\n 1.8 3.9e-4 30.7\n")
        values = nb.operating_values(self.path, ("ldo_gm_in", "tail_ohm"))
        self.assertEqual(values, {"ldo_gm_in": 3.9e-4, "tail_ohm": 30.7})

    def test_missing_value_fails(self):
        self.write(" vdd ldo_gm_in\n 1.8 3.9e-4\n")
        with self.assertRaises(nb.BudgetError):
            nb.operating_values(self.path, ("ldo_gm_in", "tail_ohm"))

    def test_negative_value_fails(self):
        self.write(" vdd tail_ohm\n 1.8 -30.7\n")
        with self.assertRaises(nb.BudgetError):
            nb.operating_values(self.path, ("tail_ohm",))

    def test_garbled_value_fails(self):
        self.write(" vdd tail_ohm\n 1.8 ohm\n")
        with self.assertRaises(nb.BudgetError):
            nb.operating_values(self.path, ("tail_ohm",))

    def test_missing_file_fails(self):
        with self.assertRaises(nb.BudgetError):
            nb.operating_values(self.path, ("tail_ohm",))

    def test_manifest_without_the_file_fails(self):
        with self.assertRaises(nb.BudgetError):
            nb.manifest_file(self.folder.name, {"edge_gm": "edge_gm.txt"}, "hand_op")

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
