import shutil
import struct
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CASES = HERE / "cases"
RUN = CASES / "plots_run"
SPEC = RUN / "spec"
SCRIPT = ROOT / "benches" / "plots.py"
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import plots  # noqa: E402

# the cases' model rings: centre (Hz), slope of f_a - f_b (Hz/mT), extra Hz on f_a at zero field
MODEL_CASES = {"tt": (820e3, 1588.0, 30.0), "slow": (768e3, 1640.0, 20.0), "fast": (890e3, 1522.0, -40.0)}
# the sweep case is 1588 Hz/mT with 0.002 Hz/mT^2 of square law, so the worst deviation is 8400 * 0.002 Hz at 120 mT
SWEEP_WORST_PCT = 100 * 8400 * 0.002 / (1588 * 120)
TREF_US = 1e6 / 32768


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True)


def png_size(path):
    header = path.read_bytes()[:24]
    if header[:8] != b"\x89PNG\r\n\x1a\n" or header[12:16] != b"IHDR":
        raise AssertionError(f"{path} is not a PNG")
    return struct.unpack(">II", header[16:24])


class Model(unittest.TestCase):
    def test_known_rings(self):
        rows = plots.parse_model(SPEC / "model/tt/model_tb.log")
        self.assertEqual(len(rows), 49)
        self.assertEqual([row[0] for row in rows], [-120 + 5 * k for k in range(49)])
        self.assertEqual(rows[24], (0.0, 820030.0, 820000.0))
        # f_a rises with field and f_b falls
        self.assertAlmostEqual(rows[-1][1], 820e3 + 794 * 120 + 0.3 * 120 ** 2, delta=0.01)
        self.assertAlmostEqual(rows[-1][2], 820e3 - 794 * 120 + 0.3 * 120 ** 2, delta=0.01)

    def test_deviation_per_corner(self):
        for corner, (_, slope, bump) in MODEL_CASES.items():
            rows = plots.parse_model(SPEC / f"model/{corner}/model_tb.log")
            fields = [row[0] for row in rows]
            diffs = [row[1] - row[2] for row in rows]
            deviations = plots.deviations_pct_fs(fields, diffs, corner)
            # a bump at zero field moves the line's offset by bump / 49 and leaves its slope
            at_zero = 100 * bump * 48 / 49 / (slope * 120)
            self.assertAlmostEqual(deviations[24], at_zero, delta=1e-6, msg=corner)
            self.assertAlmostEqual(deviations[0], -at_zero / 48, delta=1e-6, msg=corner)
            self.assertAlmostEqual(max(map(abs, deviations)), model.nonlinearity_pct_fs(fields, diffs), delta=1e-12)

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(plots.PlotError, r"plots_model_garbled\.log:30: garbled"):
            plots.parse_model(CASES / "plots_model_garbled.log")

    def test_too_few_fields_fail(self):
        with self.assertRaisesRegex(plots.PlotError, r"plots_model_short\.log: 20 fields"):
            plots.parse_model(CASES / "plots_model_short.log")

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(plots.PlotError, r"plots_none\.log: missing"):
            plots.parse_model(CASES / "plots_none.log")


class Sweep(unittest.TestCase):
    def test_known_points(self):
        points = plots.parse_sweep(SPEC / "sweep/tt/run.log")
        self.assertEqual([point[0] for point in points], [-120, -90, -60, -30, 0, 30, 60, 90, 120])
        self.assertEqual(points[0], (-120.0, -190531.0))
        self.assertEqual(points[-1], (120.0, 190589.0))

    def test_known_deviation(self):
        points = plots.parse_sweep(SPEC / "sweep/tt/run.log")
        deviations = plots.deviations_pct_fs([point[0] for point in points], [point[1] for point in points], "sweep")
        # the diffs carry six digits, which is within 4% of the deviations
        self.assertAlmostEqual(deviations[-1], SWEEP_WORST_PCT, delta=0.04 * SWEEP_WORST_PCT)
        self.assertAlmostEqual(deviations[4], -SWEEP_WORST_PCT * 6000 / 8400, delta=0.04 * SWEEP_WORST_PCT)

    def test_unequal_lines_fail(self):
        with self.assertRaisesRegex(plots.PlotError, r"plots_sweep_unequal\.log: 9 fields but 8 diffs"):
            plots.parse_sweep(CASES / "plots_sweep_unequal.log")

    def test_missing_lines_fail(self):
        with self.assertRaisesRegex(plots.PlotError, r"plots_model_short\.log: 0 'fields' lines"):
            plots.parse_sweep(CASES / "plots_model_short.log")


class Trim(unittest.TestCase):
    def test_known_samples(self):
        samples = plots.trim_samples(RUN)
        self.assertEqual([(corner, temp, sample) for corner, temp, sample, _ in samples],
                         [("tt", 27, 2), ("tt", 27, 10), ("slow", 27, 1), ("slow", 27, 3), ("fast", 27, 4),
                          ("fast", 27, 5)])
        self.assertEqual(samples[0][3], {"untrimmed_mt": 11.3987, "offset_mt": 0.15189, "lsb_mt": 0.43,
                                         "drift_mt": 0.5})
        self.assertEqual(samples[3][3]["untrimmed_mt"], 6.70777)
        self.assertEqual(samples[3][3]["offset_mt"], -0.20443)

    def test_garbled_figure_fails(self):
        with self.assertRaisesRegex(plots.PlotError, r"plots_trim_garbled\.log:4: garbled"):
            plots.parse_figures(CASES / "plots_trim_garbled.log", ["untrimmed_mt", "offset_mt"])

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(plots.PlotError, r"command\.log: no line for settle_us"):
            plots.parse_figures(SPEC / "trim/tt_temp_27_sample_2/command.log", ["offset_mt", "settle_us"])

    def test_missing_folder_fails(self):
        with self.assertRaisesRegex(plots.PlotError, r"plots_none/spec/trim: missing"):
            plots.trim_samples(CASES / "plots_none")


class Startup(unittest.TestCase):
    def test_known_windows(self):
        windows, final, settle_us = plots.parse_startup(SPEC / "startup/slow/run.log")
        self.assertEqual(len(windows), 10)
        self.assertAlmostEqual(windows[0][0], 5 * TREF_US, delta=1e-3)
        self.assertEqual(windows[0][1], 0.0)
        self.assertEqual(windows[1], (183.105, 150000.0))
        self.assertAlmostEqual(windows[-1][0], 14 * TREF_US, delta=1e-3)
        self.assertEqual(final, 196846.0)
        self.assertAlmostEqual(settle_us, 9 * TREF_US, delta=1e-3)

    def test_run_without_window_lines_fails(self):
        with self.assertRaisesRegex(plots.PlotError, r"plots_startup_old\.log: no 'window ends"):
            plots.parse_startup(CASES / "plots_startup_old.log")

    def test_garbled_window_fails(self):
        with self.assertRaisesRegex(plots.PlotError, r"plots_startup_garbled\.log:5: garbled window line"):
            plots.parse_startup(CASES / "plots_startup_garbled.log")


class Script(unittest.TestCase):
    def test_all_plots(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "doc"
            done = run_script(RUN, out)
            self.assertEqual(done.returncode, 0, done.stderr)
            names = sorted(path.name for path in out.iterdir())
            self.assertEqual(names, ["nonlinearity.png", "startup.png", "transfer.png", "trim.png"])
            for name in names:
                path = out / name
                self.assertIn(f"{path}: ", done.stdout)
                self.assertLess(path.stat().st_size, 100_000, name)
                self.assertEqual(png_size(path), (640, 400), name)
                data = path.read_bytes()
                self.assertIn(b"Software\x00benches/plots.py", data, name)
                self.assertIn(b"Generated by benches/plots.py", data, name)

    def test_failed_plot_leaves_no_file(self):
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder) / "run"
            shutil.copytree(RUN, run)
            shutil.copy(CASES / "plots_startup_old.log", run / "spec/startup/slow/run.log")
            (run / "spec/sweep/tt/run.log").unlink()
            out = Path(folder) / "doc"
            done = run_script(run, out, "--only", "trim,startup,transfer")
            self.assertEqual(done.returncode, 1)
            self.assertIn(f"{run / 'spec/startup/slow/run.log'}: no 'window ends", done.stderr)
            self.assertIn(f"{run / 'spec/sweep/tt/run.log'}: missing", done.stderr)
            self.assertEqual(sorted(path.name for path in out.iterdir()), ["trim.png"])

    def test_counter_layout_without_flow_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = run_script(RUN, folder, "--only", "counter_layout")
            self.assertEqual(done.returncode, 1)
            self.assertIn(f"{SPEC / 'flow/tt/results'}: 0 files", done.stderr)
            self.assertEqual(list(Path(folder).iterdir()), [])

    def test_unknown_plot_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            done = run_script(RUN, folder, "--only", "transfer,layout")
            self.assertEqual(done.returncode, 2)
            self.assertIn("--only takes names from", done.stderr)
            self.assertEqual(list(Path(folder).iterdir()), [])


if __name__ == "__main__":
    unittest.main()
