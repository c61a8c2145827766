import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import plots  # noqa: E402


def case(name):
    return os.path.join(ROOT, "tests", "cases", name)


class Scratch(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="gailna_plots_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(text)
        return path


# S-PARAMETERS

class SParameters(Scratch):
    def test_rc_network_closed_form(self):
        # Series 100 ohm, shunt 1 pF, series 10 ohm between two 50 ohm ports
        frequency, parameters = plots.s_parameters(case("rc_sp.txt"))
        index = int(np.argmin(np.abs(frequency - 1e9)))
        shunt = 2j * np.pi * 1e9 * 1e-12
        a, b, c, d = 1 + 100 * shunt, 100 + 10 + 100 * 10 * shunt, shunt, 1 + 10 * shunt
        denominator = a + b / 50 + c * 50 + d
        s21 = 2 / denominator
        s11 = (a + b / 50 - c * 50 - d) / denominator
        self.assertAlmostEqual(plots.db20(parameters["s21"][index], "S21"), 20 * np.log10(abs(s21)), places=3)
        self.assertAlmostEqual(plots.db20(parameters["s11"][index], "S11"), 20 * np.log10(abs(s11)), places=3)

    def test_garbled_files_fail(self):
        for name in ("rc_sp_abc.txt", "rc_sp_nan.txt", "rc_sp_short.txt", "empty.txt", "no_such.txt"):
            with self.subTest(name=name), self.assertRaises(plots.InputError):
                plots.s_parameters(case(name))

    def test_frequency_columns_must_agree(self):
        with open(case("rc_sp.txt")) as handle:
            lines = handle.read().splitlines()
        tokens = lines[3].split()
        tokens[6] = "1.23e9"
        lines[3] = " ".join(tokens)
        with self.assertRaises(plots.InputError):
            plots.s_parameters(self.write("sp.txt", "\n".join(lines) + "\n"))


# NOISE FIGURE

class NoiseFigure(Scratch):
    def test_matched_pad_at_27_c(self):
        frequency, nf = plots.noise_figure(case("pad3db_27c_noise.txt"), case("pad3db_27c_ac.txt"))
        self.assertEqual(len(frequency), 3)
        for value in nf:
            self.assertAlmostEqual(value, 10 * np.log10(1 + 300.15 / 290), delta=0.005)

    def test_garbled_files_fail(self):
        pairs = [("pad3db_27c_noise_abc.txt", "pad3db_27c_ac.txt"),
                 ("pad3db_27c_noise.txt", "pad3db_27c_ac_short.txt"),
                 ("pad3db_27c_noise.txt", "no_such.txt")]
        for noise, ac in pairs:
            with self.subTest(noise=noise, ac=ac), self.assertRaises(plots.InputError):
                plots.noise_figure(case(noise), case(ac))

    def test_zero_gain_fails(self):
        noise = self.write("noise.txt", "1e9 1e-9\n")
        ac = self.write("ac.txt", "1e9 0 0\n")
        with self.assertRaises(plots.InputError):
            plots.noise_figure(noise, ac)


# DETECTOR

class Detector(Scratch):
    def test_points_by_band(self):
        points = plots.detector_points(case("plots_points.txt"))
        self.assertEqual(sorted(points), ["hi", "lo"])
        self.assertEqual(points["lo"][:, 2].tolist(), [0.0, 50e-6, 100e-6])
        self.assertAlmostEqual(points["hi"][2, 3], 0.298)

    def test_garbled_points_fail(self):
        texts = {
            "three_columns.txt": "freq_hz vdd power_w pad_v\n1.2 0 0.24\n1.2 5e-5 0.27\n1.2 1e-4 0.30\n",
            "negative.txt": "freq_hz vdd power_w pad_v\n0.95e9 1.2 0 0.24\n0.95e9 1.2 -5e-5 0.27\n2e9 1.2 0 0.24\n"
                            "2e9 1.2 5e-5 0.27\n",
            "other_frequency.txt": "freq_hz vdd power_w pad_v\n0.95e9 1.2 0 0.24\n0.95e9 1.2 5e-5 0.27\n2e9 1.2 0 0.24\n"
                                   "2e9 1.2 5e-5 0.27\n1.5e9 1.2 5e-5 0.27\n",
            "one_band.txt": "freq_hz vdd power_w pad_v\n0.95e9 1.2 0 0.24\n0.95e9 1.2 5e-5 0.27\n",
            "word.txt": "freq_hz vdd power_w pad_v\n0.95e9 1.2 0 0.24\n0.95e9 1.2 5e-5 abc\n2e9 1.2 0 0.24\n"
                        "2e9 1.2 5e-5 0.27\n",
            "untitled.txt": "0.95e9 1.2 0 0.24\n0.95e9 1.2 5e-5 0.27\n2e9 1.2 0 0.24\n2e9 1.2 5e-5 0.27\n",
            "title_only.txt": "freq_hz vdd power_w pad_v\n",
        }
        for name, text in texts.items():
            with self.subTest(name=name), self.assertRaises(plots.InputError):
                plots.detector_points(self.write(name, text))

    def test_slope_file(self):
        self.assertEqual(plots.read_slope(self.write("good.inc", "* generated\n.param det_slope=630.4 det_k=0.2\n")),
                         (630.4, 0.2))
        for name, text in (("negative.inc", ".param det_slope=-630.4 det_k=0.2\n"),
                           ("no_line.inc", ".param det_k=0.2\n")):
            with self.subTest(name=name), self.assertRaises(plots.InputError):
                plots.read_slope(self.write(name, text))
        with self.assertRaises(plots.InputError):
            plots.read_slope(case("no_such.inc"))


# TEST READ

class Read(Scratch):
    def test_corner_errors(self):
        errors = plots.corner_read_errors(case("plots_values.csv"))
        self.assertEqual(errors["lo"], {"tt": 0.4, "ss_hot": 0.9, "ss_cold": 0.7, "ff_cold": 0.2, "ff_hot": 0.8})
        self.assertEqual(plots.worst_corner(errors["lo"]), ("ss_hot", 0.9))
        self.assertEqual(plots.worst_corner(errors["hi"]), ("ff_hot", 1.3))

    def test_worst_in_both_orders(self):
        self.assertEqual(plots.worst_corner({"tt": 0.3, "ss_cold": 1.1}), ("ss_cold", 1.1))
        self.assertEqual(plots.worst_corner({"ss_cold": 1.1, "tt": 0.3}), ("ss_cold", 1.1))

    def test_garbled_values_fail(self):
        header = "row,where,value,unit,netlist\n"
        full = "".join(f"read_lo,{c},0.5,dB,x\nread_hi,{c},0.5,dB,x\n" for c in plots.CORNERS)
        texts = {
            "missing_corner.csv": header + full.replace("read_hi,ff_hot,0.5,dB,x\n", ""),
            "word.csv": header + full.replace("read_lo,ss_hot,0.5", "read_lo,ss_hot,abc"),
            "negative.csv": header + full.replace("read_lo,ss_hot,0.5", "read_lo,ss_hot,-0.5"),
            "no_header.csv": full,
        }
        for name, text in texts.items():
            with self.subTest(name=name), self.assertRaises(plots.InputError):
                plots.corner_read_errors(self.write(name, text))

    def test_sample_errors_keep_their_sign(self):
        errors = plots.sample_read_errors(case("plots_read30"))
        self.assertEqual(np.round(errors["lo"], 6).tolist(), [0.2, -0.4, 0.5])
        self.assertEqual(np.round(errors["hi"], 6).tolist(), [-0.1, -0.3, 0.1])
        self.assertAlmostEqual(errors["lo"].std(ddof=1), np.sqrt(((0.1 ** 2) + 0.5 ** 2 + 0.4 ** 2) / 2), places=9)

    def test_garbled_samples_fail(self):
        good = "s21_db = 12\ngain_read_db = 12.2\nerr_db = 0.2\n"
        bad = {
            "disagree": "s21_db = 12\ngain_read_db = 12.2\nerr_db = 0.4\n",
            "missing": "s21_db = 12\nerr_db = 0.2\n",
            "word": "s21_db = 12\ngain_read_db = abc\nerr_db = 0.2\n",
        }
        for name, text in bad.items():
            with self.subTest(name=name):
                folder = os.path.join(self.folder, name)
                for band in ("lo", "hi"):
                    self.write(os.path.join(name, "spec", f"read_{band}", "tt_sample_1", "post.log"), good)
                    self.write(os.path.join(name, "spec", f"read_{band}", "tt_sample_2", "post.log"), text)
                with self.assertRaises(plots.InputError):
                    plots.sample_read_errors(folder)

    def test_one_sample_fails(self):
        for band in ("lo", "hi"):
            self.write(os.path.join("one", "spec", f"read_{band}", "tt_sample_1", "post.log"),
                       "s21_db = 12\ngain_read_db = 12.2\nerr_db = 0.2\n")
        with self.assertRaises(plots.InputError):
            plots.sample_read_errors(os.path.join(self.folder, "one"))


# SPECTRUM

class Spectrum(Scratch):
    def test_known_lines(self):
        table = plots.spectrum(case("plots_spectrum.txt"), "hi")
        self.assertEqual(table[:, 1].tolist(), [-80.5, -14.0, -14.0, -80.7])

    def test_spectrum_of_the_other_band_fails(self):
        with self.assertRaises(plots.InputError):
            plots.spectrum(case("plots_spectrum.txt"), "lo")

    def test_garbled_spectra_fail(self):
        texts = {"falling.txt": "freq_hz power_dbm\n2.01e9 -14\n1.99e9 -14\n",
                 "word.txt": "freq_hz power_dbm\n1.99e9 -14\n2.01e9 dBm\n",
                 "three.txt": "freq_hz power_dbm\n1.99e9 -14 0\n",
                 "untitled.txt": "1.99e9 -14\n2.01e9 -14\n",
                 "negative.txt": "freq_hz power_dbm\n-1e6 -90\n1.99e9 -14\n2.01e9 -14\n"}
        for name, text in texts.items():
            with self.subTest(name=name), self.assertRaises(plots.InputError):
                plots.spectrum(self.write(name, text), "hi")


# COMMAND LINE

class CommandLine(Scratch):
    def run_plots(self, *arguments):
        return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "plots.py"), *arguments,
                               "--out", self.folder], capture_output=True, text=True, cwd=ROOT)

    def test_missing_input_fails_by_name(self):
        missing = os.path.join(self.folder, "points.txt")
        result = self.run_plots("detector", "--points", missing)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(missing, result.stderr)
        self.assertEqual(os.listdir(self.folder), [])

    def test_missing_sweep_fails(self):
        result = self.run_plots("nf", "--nf", os.path.join(self.folder, "nf"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("noise.txt: no such file", result.stderr)


if __name__ == "__main__":
    outcome = unittest.main(exit=False, verbosity=1).result
    failed = len(outcome.failures) + len(outcome.errors)
    print(f"{outcome.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
