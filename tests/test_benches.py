import contextlib
import io
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CASES = HERE / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402
from fake_tools import fake_ngspice  # noqa: E402

# the behavioural stand-in's answers
TUNING, OFFSET_MT, TEMPCO, LSB_HZ, SQUARE = 800.0, 7.3, 0.02, 800.0, 1.0


def difference(field, code=0, square=SQUARE):
    return 2 * TUNING * (field + OFFSET_MT) + LSB_HZ * code + 0.1 * square * field * field


def line_fit(xs, ys):
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    return slope, mean_y - slope * mean_x


def printed_figures(text):
    """Every 'name = number' line that a deck prints."""
    return {key: float(value) for key, value in re.findall(r"(?m)^(\w+) = ([-+0-9.e]+)\s*$", text)}


class Rig:
    """A copy of the benches around the behavioural converter, run with plain ngspice."""

    def __init__(self, header_lines=()):
        self.folder = Path(tempfile.mkdtemp(prefix="brovik_bench_"))
        shutil.copytree(ROOT / "benches", self.folder / "benches")
        (self.folder / "src").mkdir()
        shutil.copy(CASES / "fake_brovik.spice", self.folder / "src/brovik.spice")
        self.header = self.folder / "header.spice"
        self.header.write_text((CASES / "fake_header.spice").read_text() + "".join(line + "\n" for line in header_lines))

    def deck(self, name):
        text = (self.folder / f"benches/{name}.sp").read_text().replace("$ROOT", str(self.folder))
        title, body = text.split("\n", 1)
        path = self.folder / f"benches/run_{name}.sp"
        path.write_text(f"{title}\n.include {self.header}\n{body}")
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
        return done.returncode, done.stdout

    def values(self, name):
        code, text = self.deck(name)
        if code != 0 or re.search(r"(?m)^\s*Error", text):
            raise AssertionError(f"{name} failed:\n{text[-2000:]}")
        return printed_figures(text)

    def close(self):
        shutil.rmtree(self.folder, ignore_errors=True)


def bench_values(bench, header_lines=()):
    """The figures that one bench deck prints on a fresh rig, with the rig removed afterwards."""
    rig = Rig(header_lines)
    try:
        return rig.values(bench)
    finally:
        rig.close()


class FrequencyWindow(unittest.TestCase):
    def test_known_pulses(self):
        done = subprocess.run(["ngspice", "-b", "freq_known.sp"], cwd=CASES, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
        found = dict(re.findall(r"(?m)^(fa|fb|diff) = ([-+0-9.e]+)", done.stdout))
        self.assertAlmostEqual(float(found["fa"]), 1.0e6, delta=1.0)
        self.assertAlmostEqual(float(found["fb"]), 0.99e6, delta=1.0)
        self.assertAlmostEqual(float(found["diff"]), 1.0e4, delta=1.0)


class ConvertBench(unittest.TestCase):
    def setUp(self):
        self.rig = Rig()

    def tearDown(self):
        self.rig.close()

    def test_sensitivity_and_even_order(self):
        found = self.rig.values("convert")
        plus, zero, minus = difference(120), difference(0), difference(-120)
        self.assertAlmostEqual(found["sensitivity_khz_per_mt"], (plus - minus) / 240e3, delta=0.002)
        expected = 100 * abs(zero - (plus + minus) / 2) / abs((plus - minus) / 2)
        self.assertAlmostEqual(found["even_order_pct_fs"], expected, delta=0.02)
        self.assertGreater(found["fa_p120"], found["fb_p120"])
        self.assertAlmostEqual(found["en_n_disabled_v"], 1.2, delta=0.01)
        self.assertAlmostEqual(found["en_n_enabled_v"], 0.0, delta=0.01)
        self.assertEqual(found["enable_polarity"], 1)

    def test_enable_that_follows_en_fails_polarity(self):
        self.rig.close()
        self.rig = Rig([".param fake_en_invert=0"])
        found = self.rig.values("convert")
        self.assertAlmostEqual(found["en_n_disabled_v"], 0.0, delta=0.01)
        self.assertEqual(found["enable_polarity"], 0)

    def test_stopped_ring_fails(self):
        self.rig.close()
        self.rig = Rig([".param fake_stop_b=1"])
        code, text = self.rig.deck("convert")
        self.assertTrue(code != 0 or re.search(r"(?m)^\s*Error", text))
        self.assertNotIn("sensitivity_khz_per_mt =", text)


class SupplyBench(unittest.TestCase):
    def test_runs_on_the_shared_window(self):
        # the deck must define every setting that the shared settling and window files read
        found = bench_values("supply")
        self.assertIn("iavdd_ua", found)
        self.assertAlmostEqual(found["fa"] - found["fb"], difference(0), delta=2.0)


class SweepBench(unittest.TestCase):
    def test_nonlinearity(self):
        found = bench_values("sweep")
        fields = [-120, -90, -60, -30, 0, 30, 60, 90, 120]
        diffs = [difference(field) for field in fields]
        slope, offset = line_fit(fields, diffs)
        worst = max(abs(d - offset - slope * f) for f, d in zip(fields, diffs))
        self.assertAlmostEqual(found["nonlinearity_pct_fs"], 100 * worst / (120 * slope), delta=0.01)
        self.assertAlmostEqual(found["sensitivity_khz_per_mt"], slope / 1000, delta=0.002)


class FineBench(unittest.TestCase):
    def test_fine_slope(self):
        found = bench_values("fine")
        slope = (difference(120) - difference(0)) / 120
        zero = -difference(0) / slope
        self.assertAlmostEqual(found["zero_mt"], zero, delta=0.01)
        steps = [-1, -0.5, 0.5, 1]
        fine, _ = line_fit(steps, [difference(zero + step) for step in steps])
        self.assertAlmostEqual(found["fine_slope_ratio"], fine / slope, delta=0.005)

    def test_pulled_pair_reads_a_low_slope(self):
        found = bench_values("fine", [".param fake_pull_hz=2500 fake_pull=0.3"])
        self.assertLess(found["fine_slope_ratio"], 0.9)


class RippleBench(unittest.TestCase):
    def test_steady_rings_read_no_ripple(self):
        found = bench_values("ripple")
        self.assertAlmostEqual(found["sensitivity_hz_per_mt"], 1600, delta=2)
        self.assertLess(found["ripple_mt"], 0.005)

    def test_reference_ripple_is_seen(self):
        # 1% at 32.768 kHz on both rings; a window of 101 periods of the slower ring spans 3.6 reference cycles, so
        # its mean keeps up to 8% of the ripple, about 170 Hz of the 205 kHz difference at +120 mT or 0.1 mT, and a
        # little more because each ring is timed between its own first and last edges
        found = bench_values("ripple", [".param fake_ripple=0.01"])
        self.assertGreater(found["ripple_mt"], 0.07)
        self.assertLess(found["ripple_mt"], 0.2)


def harmonics_values(header_lines, crossing):
    """The harmonics deck on the stand-in, sweeping only the crossing numbered crossing."""
    rig = Rig(header_lines)
    try:
        deck = rig.folder / "benches/harmonics.sp"
        text = deck.read_text()
        if ".param crossing_index=0\n" not in text:
            raise AssertionError("the harmonics deck no longer defaults to crossing_index=0")
        deck.write_text(text.replace(".param crossing_index=0\n", f".param crossing_index={crossing}\n"))
        code, output = rig.deck("harmonics")
        return code, output, printed_figures(output)
    finally:
        rig.close()


class HarmonicsBench(unittest.TestCase):
    # the stand-in's ring a, 1 MHz + 800 Hz/mT x (field + 7.3 mT) + 1 Hz/mT2 x field^2, meets 30 x 32.768 kHz here,
    # the fourth of twelve crossings over +-120 mT counted from -120 mT
    CROSSING_MT = (-800 + (800 ** 2 - 4 * (800 * 7.3 + 1e6 - 30 * 32768)) ** 0.5) / 2

    def test_free_ring_is_straight(self):
        code, output, found = harmonics_values([], 4)
        self.assertEqual(code, 0, output[-2000:])
        self.assertEqual(found["found"], 12)
        self.assertEqual(found["swept"], 1)
        match = re.search(r"crossing ring a harmonic 30 at (\S+) mT", output)
        self.assertIsNotNone(match, output[-2000:])
        self.assertAlmostEqual(float(match[1]), self.CROSSING_MT, delta=0.02)
        # local slope 1,600 + 0.2 Hz/mT2 x field against the chord's 1,600
        self.assertAlmostEqual(found["least_slope_ratio"], 1 + 0.2 * self.CROSSING_MT / 1600, delta=0.002)
        self.assertLess(found["worst_residual_mt"], 0.02)

    def test_held_ring_bends_the_difference(self):
        # ring a held at the harmonic over +-1,200 Hz, so +-1.5 mT of field
        code, output, found = harmonics_values([".param fake_harmonic_hz=1200"], 4)
        self.assertEqual(code, 0, output[-2000:])
        self.assertGreater(found["worst_flat_mt"], 2.0)
        self.assertGreater(found["worst_residual_mt"], 0.2)
        self.assertLess(found["least_slope_ratio"], 0.8)

    def test_picks_from_each_end_and_from_zero(self):
        # ring a meets 34 x 32.768 kHz at +117.95 mT, last from -120 mT, and 31 x at +12.27 mT, nearest zero;
        # ring b meets 30 x at +14.12 mT, second nearest zero
        for pick, ring, harmonic, field in ((-1, "a", 34, 117.95), (101, "a", 31, 12.27), (102, "b", 30, 14.12)):
            code, output, found = harmonics_values([], pick)
            self.assertEqual(code, 0, output[-2000:])
            match = re.search(rf"crossing ring {ring} harmonic {harmonic} at (\S+) mT", output)
            self.assertIsNotNone(match, output[-2000:])
            self.assertAlmostEqual(float(match[1]), field, delta=0.02)

    def test_missing_crossing_fails(self):
        for pick in (13, -13, 113):
            code, output, found = harmonics_values([], pick)
            self.assertTrue(code != 0 or re.search(r"(?m)^\s*Error", output))
            self.assertNotIn("worst_residual_mt", found)


def run_trim(header_lines):
    rig = Rig(header_lines)
    try:
        shutil.copy(ROOT / "benches/trim.py", rig.folder / "benches/trim.py")
        netlist = rig.folder / "cells.spice"
        netlist.write_text("* no cells\n")
        environment = os.environ | {"SIGNOFF_DIR": str(rig.folder), "SIGNOFF_HEADER": str(rig.header),
                                    "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_TEMP": "27"}
        return subprocess.run([sys.executable, str(rig.folder / "benches/trim.py")], env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    finally:
        rig.close()


class TrimSearch(unittest.TestCase):
    def test_search_and_drift(self):
        done = run_trim([".param fake_square=0"])
        self.assertEqual(done.returncode, 0, done.stdout)
        found = {key: float(value) for key, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
        # codes -14 and -15 leave +0.3 and -0.2 mT, so the comparison keeps -15
        self.assertEqual(found["trim_code"], -15)
        self.assertAlmostEqual(found["offset_mt"], -0.2, delta=0.01)
        self.assertAlmostEqual(found["untrimmed_mt"], OFFSET_MT, delta=0.01)
        self.assertAlmostEqual(found["lsb_mt"], 0.5, delta=0.005)
        self.assertAlmostEqual(found["untrimmed_of_range"], OFFSET_MT / 64, delta=0.001)
        self.assertAlmostEqual(found["drift_mt"], 67 * TEMPCO, delta=0.01)

    def test_locked_pair_fails(self):
        # within 1.2 kHz ring b runs exactly as ring a
        done = run_trim([".param fake_square=0 fake_lock_hz=1200"])
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertIn("within 1 Hz of zero", done.stdout)

    def test_pulled_pair_fails(self):
        # within 2.5 kHz the difference is pulled to 0.3 of its value, so 1 mT moves it by 480 Hz of 1600
        done = run_trim([".param fake_square=0 fake_pull_hz=2500 fake_pull=0.7"])
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertIn("pulled together", done.stdout)

    def test_partly_pulled_pair_fails(self):
        # pulled to 0.65 of its value, so 1 mT moves it by 1,040 Hz of 1,600, under 0.8 of the sensitivity
        done = run_trim([".param fake_square=0 fake_pull_hz=2500 fake_pull=0.35"])
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertIn("pulled together", done.stdout)

    def test_narrow_hold_fails(self):
        # held to 0.04 of the difference within 1 kHz, so +-0.63 mT, and the 1 mT step lands outside the zone
        done = run_trim([".param fake_square=0 fake_pull_hz=1000 fake_pull=0.96"])
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertIn("pulled together", done.stdout)

    def test_line_rule_alone_catches(self):
        # code -15 leaves -0.16 mT and reads about -10 Hz, 0.41 LSB off the line, while the step moves 0.85 of 1,600 Hz
        done = run_trim([".param fake_square=0 fake_offset_mt=7.34 fake_pull_hz=1000 fake_pull=0.96"])
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertIn("from the line through the other trials", done.stdout)
        self.assertNotIn("1 mT step", done.stdout)

    def test_step_rule_alone_catches(self):
        # pulled to 0.7 of its value within 1.5 kHz, so the step moves 0.7 of 1,600 Hz, while codes -16 to -14 are
        # pulled alike and code -15 stays within 0.1 LSB of the line
        done = run_trim([".param fake_square=0 fake_pull_hz=1500 fake_pull=0.3"])
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertIn("1 mT step", done.stdout)
        self.assertNotIn("from the line", done.stdout)


FAKE_NGSPICE = """#!/bin/sh
# stand-in for ngspice: a deck marked 'fails always' or 'other error' fails, else one with a 5 ns cap finishes and any other stops
if grep -q "^\\* fails always" "$2"; then echo "doAnalyses: TRAN:  Timestep too small; time = 1e-4"; exit 1; fi
if grep -q "^tran 10n 4m 0 5n$" "$2"; then echo "result from the capped run"; exit 0; fi
if grep -q "^\\* other error" "$2"; then echo "Error: no such vector"; exit 1; fi
echo "doAnalyses: TRAN:  Timestep too small; time = 2.3e-4, timestep = 1.25e-20: trouble with node ibias"
echo "Error: fewer than 100 ring periods in 12 reference cycles"
exit 0
"""


class TrimRetry(unittest.TestCase):
    """A transient that stops with 'timestep too small' runs once more with a 5 ns cap, and only once."""

    def run_fake(self, first_line):
        with fake_ngspice(FAKE_NGSPICE) as folder:
            deck = folder / "trim_search.sp"
            deck.write_text(f"{first_line}\n.control\ntran 10n 4m\n.endc\n.end\n")
            errors = io.StringIO()
            try:
                with contextlib.redirect_stderr(errors):
                    text = trim.run(deck, folder / "trim_search.log")
            finally:
                self.assertEqual(errors.getvalue(), "")
            return text, (folder / "trim_search_capped.sp").read_text()

    def test_capped_run_is_used(self):
        text, capped = self.run_fake("* stops once")
        self.assertIn("result from the capped run", text)
        self.assertIn("tran 10n 4m 0 5n", capped)
        self.assertEqual(capped.split("\n")[1][:38], "* second try with a 5n step cap, the f")

    def test_second_stop_fails(self):
        with self.assertRaises(trim.MeasureError) as caught:
            self.run_fake("* fails always")
        self.assertIn("trim_search_capped.sp", str(caught.exception))

    def test_other_error_is_not_retried(self):
        with self.assertRaises(trim.MeasureError) as caught:
            self.run_fake("* other error")
        self.assertIn("no such vector", str(caught.exception))

    def test_deck_needs_one_transient(self):
        with self.assertRaises(trim.MeasureError):
            trim.capped("tran 10n 4m\ntran 10n 2m\n")

    def test_cap_of_its_own_is_replaced(self):
        self.assertEqual(trim.capped("x\ntran 10n 2m 0 40n\ny\n"), f"x\ntran 10n 2m 0 {trim.CAP}\ny\n")
        self.assertEqual(trim.capped("tran 10n 2m\n"), f"tran 10n 2m 0 {trim.CAP}\n")


def search_trials(final_hz):
    """The stand-in's trials at 800 Hz a code and +7.3 mT of offset, with final_hz at the final code -15."""
    trials = [(code, 800.0 * (code - 128) + 11680.0) for code in (128, 64, 96, 112, 120, 116, 114)]
    return trials + [(113, final_hz)]


def search_result(final_hz):
    return 113, 11680.0, final_hz, final_hz + 1600.0 * 120


class TrimLock(unittest.TestCase):
    def test_line_known(self):
        found_slope, found_intercept = trim.line([(0, 1.0), (2, 5.0), (4, 9.0)])
        self.assertAlmostEqual(found_slope, 2.0)
        self.assertAlmostEqual(found_intercept, 1.0)

    def test_follow_ratio_known(self):
        self.assertAlmostEqual(trim.follow_ratio(search_result(-320.0), -320.0 + 1600.0), 1.0)
        self.assertAlmostEqual(trim.follow_ratio(search_result(-320.0), -320.0 + 800.0), 0.5)
        # a step read before the final code, or the wrong way, gives a negative share
        self.assertAlmostEqual(trim.follow_ratio(search_result(-320.0 + 1600.0), -320.0), -1.0)

    def test_line_distance_known(self):
        self.assertAlmostEqual(trim.line_distance(search_trials(-320.0), 113, -320.0), 0.0)
        self.assertAlmostEqual(trim.line_distance(search_trials(-80.0), 113, -80.0), 0.3)
        self.assertAlmostEqual(trim.line_distance(search_trials(-560.0), 113, -560.0), -0.3)

    def test_line_distance_leaves_out_the_final_code(self):
        # with the final code in the fit, a point 0.5 LSB off the line would read 0.5 x (1 - its leverage), about 0.43
        self.assertAlmostEqual(trim.line_distance(search_trials(80.0), 113, 80.0), 0.5)

    def test_line_distance_any_order(self):
        trials = search_trials(-80.0)
        self.assertAlmostEqual(trim.line_distance(trials[::-1], 113, -80.0), 0.3)
        self.assertAlmostEqual(trim.line_distance(trials[3:] + trials[:3], 113, -80.0), 0.3)

    def test_line_distance_garbled(self):
        with self.assertRaises(trim.MeasureError):
            trim.line_distance(search_trials(-320.0)[:-1], 113, -320.0)
        with self.assertRaises(trim.MeasureError):
            trim.line_distance(search_trials(-320.0) + [(113, -320.0)], 113, -320.0)
        with self.assertRaises(trim.MeasureError):
            trim.line_distance(search_trials(-320.0), 113, -300.0)
        with self.assertRaises(trim.MeasureError):
            trim.line_distance([(128, 100.0), (113, -320.0)], 113, -320.0)
        falling = [(code, -diff) for code, diff in search_trials(-320.0)]
        with self.assertRaises(trim.MeasureError):
            trim.line_distance(falling, 113, 320.0)

    def test_free_pair_passes(self):
        ratio, distance = trim.check_unlocked(search_trials(-320.0), search_result(-320.0), -320.0 + 1600.0)
        self.assertAlmostEqual(ratio, 1.0)
        self.assertAlmostEqual(distance, 0.0)

    def test_step_bounds(self):
        for share in (0.81, 1.19):
            trim.check_unlocked(search_trials(-320.0), search_result(-320.0), -320.0 + share * 1600.0)
        for share in (0.79, 1.21, 0.5, 2.0, -1.0):
            with self.assertRaises(trim.MeasureError) as caught:
                trim.check_unlocked(search_trials(-320.0), search_result(-320.0), -320.0 + share * 1600.0)
            self.assertIn("1 mT step", str(caught.exception))
            self.assertNotIn("from the line", str(caught.exception))

    def test_line_bounds(self):
        for final_hz in (-96.0, -544.0):
            trim.check_unlocked(search_trials(final_hz), search_result(final_hz), final_hz + 1600.0)
        for final_hz in (-64.0, -576.0):
            with self.assertRaises(trim.MeasureError) as caught:
                trim.check_unlocked(search_trials(final_hz), search_result(final_hz), final_hz + 1600.0)
            self.assertIn("from the line", str(caught.exception))
            self.assertNotIn("1 mT step", str(caught.exception))

    def test_held_pair_names_both_rules(self):
        # the review's case: +0.3 mT held to +20 Hz, and the step lands at 1.3 mT outside the hold
        trials = [(code, 800.0 * (code - 128) + 12480.0) for code in (128, 64, 96, 112, 120, 116, 114)]
        trials.append((113, 20.0))
        with self.assertRaises(trim.MeasureError) as caught:
            trim.check_unlocked(trials, search_result(20.0), 1.3 * 1600.0)
        self.assertIn("1 mT step", str(caught.exception))
        self.assertIn("from the line", str(caught.exception))


class TrimFigures(unittest.TestCase):
    def test_slope_known(self):
        self.assertAlmostEqual(trim.slope([(0, 1.0), (2, 5.0), (4, 9.0)]), 2.0)

    def test_slope_needs_two_codes(self):
        with self.assertRaises(trim.MeasureError):
            trim.slope([(3, 1.0), (3, 2.0)])

    def test_worst_drift_both_orders(self):
        self.assertEqual(trim.worst_drift(0.5, [2.0, -3.0]), 3.5)
        self.assertEqual(trim.worst_drift(0.5, [-3.0, 2.0]), 3.5)
        self.assertEqual(trim.worst_drift(0.5, [4.0, -1.0]), 3.5)

    def test_sensitivity_sign(self):
        self.assertAlmostEqual(trim.sensitivity(100.0, 100.0 + 1600 * 120), 1600.0)
        with self.assertRaises(trim.MeasureError):
            trim.sensitivity(100.0, 100.0 - 1600 * 120)

    def test_figures_negative_offset_uses_upper_range(self):
        trials = [(128 + code, 1600 * -3.0 + 800 * code) for code in (0, 3, 6, 7)]
        result = (134, 1600 * -3.0, 1600 * 0.0, 1600 * 120.0)
        found = trim.figures(trials, result, [(1600 * 1.0, 1600 * 121.0), (1600 * -2.5, 1600 * 117.5)])
        self.assertAlmostEqual(found["lsb_mt"], 0.5)
        self.assertAlmostEqual(found["untrimmed_mt"], -3.0)
        self.assertAlmostEqual(found["untrimmed_of_range"], -3.0 / (127 * 0.5))
        self.assertAlmostEqual(found["drift_mt"], 2.5)
        self.assertEqual(found["trim_code"], 6)

    def test_garbled_search_output_fails(self):
        with self.assertRaises(trim.MeasureError):
            trim.parse_search("trial 128 1.5e3\nresult 1 2 3\n")
        with self.assertRaises(trim.MeasureError):
            trim.parse_search("")
        with self.assertRaises(trim.MeasureError):
            trim.parse_drift("drift 1.0 nan\n")

    def test_header_needs_one_temperature(self):
        self.assertIn(".temp -40", trim.at_temperature("* h\n.temp 27\n.param vdd=3", -40))
        with self.assertRaises(trim.MeasureError):
            trim.at_temperature("* h\n.param vdd=3", -40)


if __name__ == "__main__":
    unittest.main()
