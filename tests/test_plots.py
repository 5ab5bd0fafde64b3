# Model bench plot tests

import contextlib
import io
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib"))
import plots  # noqa: E402

BANDS = [4.5e9 - 40e6 * code for code in range(16)]

LOG = """model bench: corner ss: band table, 16 oscillator runs
model bench: landing on coarse 12, Kvco and fine step runs, and detector runs at tail codes 37, 50
kvco_mhz_v = 80
vctrl_lock_v = 0.95
lock_us = 3.5
model bench: finished in 6.1 minutes, 8.5 core-minutes of ngspice
"""


def deck_text(bands=BANDS, kvco="80000000.0", extra=""):
    first = " ".join(f"band{code}={value!r}" for code, value in enumerate(bands[:8]))
    second = " ".join(f"band{code + 8}={value!r}" for code, value in enumerate(bands[8:]))
    return (f"* Benco loop model, lock from reset\n.param {first}\n.param {second}\n"
            f".param fine_step=-11e6 kvco={kvco} vc0=0.9 tdiv=8e-10\n.param fref=125meg\n{extra}")


def lock_text(rows=400):
    names = ["time", "v(phase)", "v(lock)", "v(vctrl)", "v(cp_en)", "v(hold)", "v(ldo_en)",
             "v(c3)", "v(c2)", "v(c1)", "v(c0)", "v(f2)", "v(f1)", "v(f0)",
             "v(b5)", "v(b4)", "v(b3)", "v(b2)", "v(b1)", "v(b0)"]
    lines = [" ".join(names)]
    for row in range(rows):
        t = row * 1e-8
        hold = 1.8 if 1e-7 <= t < 2e-6 else 0.0
        late = 1.8 if t >= 2e-6 else 0.0
        values = [t, 0.0, late, 0.9 + 0.01 * late, late, hold, 1.8,
                  1.8, 1.8, 0.0, 0.0, 1.8, 0.0, 0.0,
                  0.0, 1.8, 1.8, 1.8, 0.0, 1.8]
        lines.append(" ".join(f"{value:.10e}" for value in values))
    return "\n".join(lines) + "\n"


class Folder(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.run = os.path.join(self.temporary.name, "signoff", "model_ss", "spec", "model", "ss")
        self.out = os.path.join(self.temporary.name, "doc")
        os.makedirs(self.run)
        os.makedirs(self.out)
        self.write("command.log", LOG)
        self.write("model_lock.sp", deck_text())
        self.write("model_lock.txt", lock_text())

    def tearDown(self):
        self.temporary.cleanup()

    def write(self, name, text):
        with open(os.path.join(self.run, name), "w") as handle:
            handle.write(text)

    def generate(self):
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()) as errors:
            status = plots.main([self.run, "--commit", "0123abc", "--out", self.out])
        return status, errors.getvalue()


class Log(Folder):
    def test_reads_corner_landing_and_figures(self):
        log = plots.read_log(os.path.join(self.run, "command.log"))
        self.assertEqual(log["corner"], "ss")
        self.assertEqual(log["landing"], 12)
        self.assertEqual(log["figures"], {"kvco_mhz_v": 80.0, "vctrl_lock_v": 0.95, "lock_us": 3.5})

    def test_missing_log_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_log(os.path.join(self.run, "nothing.log"))

    def assert_log_fails(self, old, new):
        self.write("command.log", LOG.replace(old, new))
        with self.assertRaises(plots.PlotError):
            plots.read_log(os.path.join(self.run, "command.log"))

    def test_garbled_figure_fails(self):
        self.assert_log_fails("kvco_mhz_v = 80", "kvco_mhz_v = 8O")

    def test_unfinished_run_fails(self):
        self.assert_log_fails("model bench: finished", "model bench failed")

    def test_log_without_corner_fails(self):
        self.assert_log_fails("corner ss:", "cornerless:")


class Deck(Folder):
    def test_reads_the_band_table(self):
        log = plots.read_log(os.path.join(self.run, "command.log"))
        fit = plots.read_fit(self.run, log)
        np.testing.assert_array_equal(fit["bands"], BANDS)
        self.assertEqual((fit["kvco"], fit["vc0"], fit["fine_step"]), (80e6, 0.9, -11e6))

    def test_missing_band_fails(self):
        self.write("model_lock.sp", deck_text().replace("band15=", "bandxv="))
        with self.assertRaises(plots.PlotError):
            plots.read_params(os.path.join(self.run, "model_lock.sp"), ["band15"])

    def test_value_with_suffix_fails(self):
        self.write("model_lock.sp", deck_text(kvco="80meg"))
        with self.assertRaises(plots.PlotError):
            plots.read_params(os.path.join(self.run, "model_lock.sp"), ["kvco"])

    def test_kvco_unlike_the_log_fails(self):
        # a deck from another run, with twice the log's Kvco
        self.write("model_lock.sp", deck_text(kvco="160000000.0"))
        log = plots.read_log(os.path.join(self.run, "command.log"))
        with self.assertRaises(plots.PlotError):
            plots.read_fit(self.run, log)

    def test_falling_kvco_fails(self):
        self.write("model_lock.sp", deck_text(kvco="-80000000.0"))
        log = plots.read_log(os.path.join(self.run, "command.log"))
        with self.assertRaises(plots.PlotError):
            plots.read_fit(self.run, log)

    def test_command_names_the_out_folder(self):
        self.assertEqual(plots.run_command(self.run, "ss"),
                         "signoff sim signoff/benco.toml model --corner ss --out build/signoff/model_ss")
        default = os.path.join(self.temporary.name, "signoff", "benco.sim.model", "spec", "model", "tt")
        self.assertEqual(plots.run_command(default, "tt"), "signoff sim signoff/benco.toml model --corner tt")


class Tuning(unittest.TestCase):
    def test_lines_pass_through_the_band_with_kvco(self):
        lines = plots.tuning_lines([4.0e9, 3.9e9], 100e6, 0.9, [0.4, 0.9, 1.4])
        np.testing.assert_allclose(lines, [[3.95e9, 4.0e9, 4.05e9], [3.85e9, 3.9e9, 3.95e9]])

    def test_landing_points_straddle_the_lock_voltage(self):
        # the target at 0.95 V with 80 MHz/V puts 0.8 V 12 MHz below and 1.0 V 4 MHz above it
        (v_low, f_low), (v_high, f_high) = plots.landing_points(80e6, 0.95, 0.9)
        self.assertAlmostEqual(v_low, 0.8)
        self.assertAlmostEqual(v_high, 1.0)
        self.assertAlmostEqual((f_low - 4e9) / 1e6, -12.0, places=6)
        self.assertAlmostEqual((f_high - 4e9) / 1e6, 4.0, places=6)


class Lock(Folder):
    def test_codes_read_most_significant_bit_first(self):
        data = plots.read_lock(os.path.join(self.run, "model_lock.txt"))
        self.assertEqual(plots.decode(data, plots.CODE_BITS["coarse"])[-1], 12)
        self.assertEqual(plots.decode(data, plots.CODE_BITS["fine"])[-1], 4)
        self.assertEqual(plots.decode(data, plots.CODE_BITS["bias"])[-1], 29)

    def test_hold_release(self):
        data = plots.read_lock(os.path.join(self.run, "model_lock.txt"))
        release = plots.hold_release(data["time"], data["v(hold)"])
        self.assertAlmostEqual(release * 1e6, 1.995, places=6)
        # a hold that starts high is released at its first fall as well
        t = np.array([0.0, 1.0, 2.0, 3.0])
        self.assertAlmostEqual(plots.hold_release(t, np.array([1.8, 1.8, 0.0, 0.0])), 1.5)

    def test_hold_that_never_falls(self):
        t = np.array([0.0, 1.0, 2.0])
        self.assertIsNone(plots.hold_release(t, np.array([0.0, 1.8, 1.8])))
        self.assertIsNone(plots.hold_release(t, np.zeros(3)))

    def test_missing_column_fails(self):
        self.write("model_lock.txt", lock_text().replace("v(hold)", "v(held)", 1))
        with self.assertRaises(plots.PlotError):
            plots.read_lock(os.path.join(self.run, "model_lock.txt"))

    def test_missing_code_bit_fails(self):
        self.write("model_lock.txt", lock_text().replace("v(c2)", "v(cx)", 1))
        data = plots.read_lock(os.path.join(self.run, "model_lock.txt"))
        with self.assertRaises(plots.PlotError):
            plots.decode(data, plots.CODE_BITS["coarse"])

    def assert_rows_fail(self, edit):
        lines = lock_text().split("\n")
        edit(lines)
        self.write("model_lock.txt", "\n".join(lines))
        with self.assertRaises(plots.PlotError):
            plots.read_lock(os.path.join(self.run, "model_lock.txt"))

    def test_garbled_row_fails(self):
        def garble(lines):
            lines[5] = lines[5].replace("e-08", "e-O8", 1)
        self.assert_rows_fail(garble)

    def test_short_row_fails(self):
        def shorten(lines):
            lines[7] = " ".join(lines[7].split()[:-1])
        self.assert_rows_fail(shorten)

    def test_time_out_of_order_fails(self):
        def swap(lines):
            lines[3], lines[4] = lines[4], lines[3]
        self.assert_rows_fail(swap)


class Generator(Folder):
    def test_writes_both_small_pngs(self):
        status, errors = self.generate()
        self.assertEqual(status, 0, errors)
        for name in ("tuning_curves.png", "lock_transient.png"):
            path = os.path.join(self.out, name)
            with open(path, "rb") as handle:
                self.assertEqual(handle.read(8), b"\x89PNG\r\n\x1a\n")
            self.assertLess(os.path.getsize(path), 100 * 1024)

    def assert_fails_without(self, name, message):
        os.remove(os.path.join(self.run, name))
        status, errors = self.generate()
        self.assertEqual(status, 1)
        self.assertIn(message, errors)

    def test_missing_lock_run_fails(self):
        self.assert_fails_without("model_lock.txt", "no data file")

    def test_missing_deck_fails(self):
        self.assert_fails_without("model_lock.sp", "no deck")

    def test_missing_log_fails(self):
        self.assert_fails_without("command.log", "no bench log")

    def test_folder_of_another_corner_fails(self):
        self.write("command.log", LOG.replace("corner ss:", "corner ff:"))
        self.assertEqual(self.generate()[0], 1)


if __name__ == "__main__":
    print("running the plot tests", flush=True)
    unittest.main(verbosity=2)
