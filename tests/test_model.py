import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

# parameters of a made-up converter, near the sizes that the block runs give
KNOWN = {
    "I_HALF": 3.0e-6,
    "HALL": 0.02,
    "I_OFFSET": 2.0e-9,
    "I_LSB": 0.5e-9,
    "Z1": 2.3e5,
    "Z2": 4.0e10,
    "Z3": -8.0e17,
    "R_DIV": 3.0,
    "V_CM": 2.16,
}
FIELDS = [field for field, _ in model.MOP_POINTS]


def known_point(field, code, p=KNOWN):
    """One amplifier point of the made-up converter, as the amplifier run prints it."""
    share = p["HALL"] * field / model.FULL_SCALE_MT
    i_signal = 2 * p["I_HALF"] * share + code * p["I_LSB"]
    v_in = p["Z1"] * (i_signal + p["I_OFFSET"]) + p["Z2"] * i_signal ** 2 + p["Z3"] * i_signal ** 3
    v_out = -p["R_DIV"] * v_in
    return {"field": field, "code": code, "out_cm": p["V_CM"], "out_mv": 1e3 * v_out, "in_cm": 1.5,
            "in_mv": 1e3 * v_in, "sink_ua": 1e6 * p["I_HALF"], "hall_na": 1e9 * 2 * p["I_HALF"] * share}


def known_points(p=KNOWN):
    return [known_point(field, code, p) for field, code in model.MOP_POINTS]


def mop_text(points):
    return "\n".join("point " + " ".join(f"{point[name]:.12g}" for name in model.MOP_COLUMNS)
                     for point in points) + "\n"


class Fit(unittest.TestCase):
    def test_polyfit_recovers_a_cubic(self):
        xs = [-1.0, -0.5, 0.0, 0.5, 1.0]
        want = [3.0e5, 1.2e4, -800.0, 150.0]
        found = model.polyfit(xs, [model.polyval(want, x) for x in xs], 3)
        for got, value in zip(found, want):
            self.assertAlmostEqual(got, value, delta=1e-9 * abs(value))

    def test_polyfit_off_centre(self):
        # points far from zero and of small size, as the amplifier's currents are
        xs = [1e-7 + k * 2e-8 for k in range(7)]
        want = [0.1, 2.0e5, 3.0e10, -5.0e17]
        found = model.polyfit(xs, [model.polyval(want, x) for x in xs], 3)
        for got, value in zip(found, want):
            self.assertAlmostEqual(got, value, delta=1e-6 * abs(value))

    def test_polyfit_needs_points(self):
        with self.assertRaises(model.MeasureError):
            model.polyfit([0.0, 1.0, 1.0, 0.0], [1.0, 2.0, 2.0, 1.0], 3)
        with self.assertRaises(model.MeasureError):
            model.polyfit([0.0, 1.0, 2.0, 3.0], [1.0, float("nan"), 2.0, 1.0], 3)

    def test_fit_mop_recovers_the_made_up_converter(self):
        found = model.fit_mop(known_points())
        # within 0.1 %, so that a factor of 2 or a swapped sign in any of them fails
        for name, value in KNOWN.items():
            self.assertAlmostEqual(found[name], value, delta=1e-3 * abs(value), msg=name)
        self.assertLess(model.mop_residual_mv(known_points(), found), 1e-6)

    def test_fit_mop_signs(self):
        # a trim that lowers the fold current, and a divider of the other sign, read as such
        flipped = dict(KNOWN, I_LSB=-KNOWN["I_LSB"], I_OFFSET=-KNOWN["I_OFFSET"])
        found = model.fit_mop(known_points(flipped))
        self.assertAlmostEqual(found["I_LSB"], flipped["I_LSB"], delta=1e-3 * KNOWN["I_LSB"])
        self.assertAlmostEqual(found["I_OFFSET"], flipped["I_OFFSET"], delta=1e-3 * KNOWN["I_OFFSET"])
        with self.assertRaises(model.MeasureError):
            model.fit_mop(known_points(dict(KNOWN, R_DIV=-3.0)))
        with self.assertRaises(model.MeasureError):
            model.fit_mop(known_points(dict(KNOWN, HALL=-0.02)))

    def test_mop_residual_sees_a_wrong_parameter(self):
        found = model.fit_mop(known_points())
        for name in ("I_LSB", "Z1", "R_DIV", "HALL"):
            doubled = dict(found, **{name: 2 * found[name]})
            self.assertGreater(model.mop_residual_mv(known_points(), doubled), 1.0, name)

    def test_fit_rings_recovers_the_curves(self):
        parameters = {"V_CENTRE": 2.16, "V_SPAN": 0.05}
        curve_a = [500e3, -20e3, 600.0, -40.0]
        curve_b = [505e3, -21e3, 650.0, 30.0]
        rows = []
        for (va, vb) in model.ring_controls(parameters):
            xa, xb = (va - 2.16) / 0.05, (vb - 2.16) / 0.05
            rows.append([va, model.polyval(curve_a, xa), vb, model.polyval(curve_b, xb)])
        found, residual = model.fit_rings(rows, parameters)
        for ring, curve in (("A", curve_a), ("B", curve_b)):
            for k, value in enumerate(curve):
                self.assertAlmostEqual(found[f"F{ring}{k}"], value, delta=1e-6 * abs(curve[0]), msg=f"{ring}{k}")
        self.assertLess(residual, 1e-3)

    def test_ring_controls_opposite(self):
        controls = model.ring_controls({"V_CENTRE": 2.0, "V_SPAN": 0.1})
        self.assertEqual(len(controls), len(model.RING_SHARES))
        for va, vb in controls:
            self.assertAlmostEqual(va + vb, 4.0)
        self.assertAlmostEqual(min(va for va, _ in controls), 1.9)
        self.assertAlmostEqual(max(va for va, _ in controls), 2.1)


class Figures(unittest.TestCase):
    def test_worst_both_orders(self):
        self.assertEqual(model.worst([1.0, -3.0]), -3.0)
        self.assertEqual(model.worst([-3.0, 1.0]), -3.0)
        self.assertEqual(model.worst([3.0, -1.0]), 3.0)
        self.assertEqual(model.worst([-1.0, 3.0]), 3.0)
        with self.assertRaises(model.MeasureError):
            model.worst([])

    def test_nonlinearity_known(self):
        fields = [-120 + 5 * k for k in range(49)]
        # a bump of 5 Hz at zero field alone: the line keeps its slope and rises by 5/49 Hz
        for bump in (5.0, -5.0):
            diffs = [1000.0 * f + (bump if f == 0 else 0.0) for f in fields]
            want = 100 * 5.0 * 48 / 49 / (1000.0 * 120)
            self.assertAlmostEqual(model.nonlinearity_pct_fs(fields, diffs), want, delta=1e-9)
            self.assertAlmostEqual(model.nonlinearity_pct_fs(fields[::-1], diffs[::-1]), want, delta=1e-9)

    def test_nonlinearity_of_a_cubic(self):
        fields = [-120 + 5 * k for k in range(49)]
        diffs = [1000.0 * f + 1e-3 * f ** 3 for f in fields]
        slope, offset = model.line(fields, diffs)
        want = 100 * max(abs(d - offset - slope * f) for f, d in zip(fields, diffs)) / (slope * 120)
        found = model.nonlinearity_pct_fs(fields, diffs)
        self.assertAlmostEqual(found, want, delta=1e-9)
        # the cubic's own end deviation against the line is between a tenth and a half of its share at 120 mT
        self.assertTrue(0.1 * 100 * 1e-3 * 120 ** 2 / 1000 < found < 0.5 * 100 * 1e-3 * 120 ** 2 / 1000, found)

    def test_nonlinearity_of_a_falling_line(self):
        fields = [-120 + 5 * k for k in range(49)]
        diffs = [-1000.0 * f + (5.0 if f == 0 else 0.0) for f in fields]
        self.assertAlmostEqual(model.nonlinearity_pct_fs(fields, diffs), 100 * 5.0 * 48 / 49 / 120000, delta=1e-9)

    def test_error_known(self):
        self.assertAlmostEqual(model.error_pct(1010.0, 1000.0), 1.0)
        self.assertAlmostEqual(model.error_pct(990.0, 1000.0), 1.0)
        self.assertAlmostEqual(model.error_pct(-1000.0, 1000.0), 200.0)
        self.assertAlmostEqual(model.error_pct(2000.0, 1000.0), 100.0)
        with self.assertRaises(model.MeasureError):
            model.error_pct(1000.0, 0.0)


class Parse(unittest.TestCase):
    def test_mop_round_trip(self):
        points = model.parse_mop(mop_text(known_points()))
        self.assertEqual([(p["field"], p["code"]) for p in points], model.MOP_POINTS)

    def test_mop_missing_garbled_or_out_of_order(self):
        text = mop_text(known_points())
        lines = text.splitlines()
        for bad in ("", "\n".join(lines[:-1]), text.replace("point 120 ", "point 12O "),
                    "\n".join([lines[1], lines[0]] + lines[2:]), text.replace(lines[3].split()[3], "nan", 1),
                    text + lines[0] + "\n"):
            with self.assertRaises(model.MeasureError):
                model.parse_mop(bad)

    def test_curves(self):
        good = "".join(f"curve 2.1{k} 5{k}0000 2.2{k} 5{k}1000\n" for k in range(5))
        self.assertEqual(len(model.parse_curves(good)), 5)
        for bad in ("", good.replace("curve 2.10 ", "curve 2.10  "), good + "curve 2.1 1 2.2 1\n",
                    good.replace("500000", "0"), good.replace("510000", "-inf")):
            with self.assertRaises(model.MeasureError):
                model.parse_curves(bad)

    def test_converter(self):
        good = "transistor 0 500000 501000\ntransistor 120 600000 400000\n"
        self.assertEqual(model.parse_converter(good), ((500000.0, 501000.0), (600000.0, 400000.0)))
        for bad in ("", good.splitlines()[0], good + "transistor 120 1 2\n", good.replace("600000", "nan"),
                    good.replace("120", "-120")):
            with self.assertRaises(model.MeasureError):
                model.parse_converter(bad)

    def test_model(self):
        fields = [-120 + 5 * k for k in range(49)]
        good = "".join(f"model {f:.6f} 0 {500000 + 800 * f:.9e} {500000 - 800 * f:.9e}\n" for f in fields)
        self.assertEqual(len(model.parse_model(good)), 49)
        lines = good.splitlines()
        for bad in ("", "\n".join(lines[:-1]), "\n".join(lines[1:]), good.replace(lines[5].split()[2], "nan"),
                    "\n".join(lines[:48] + [lines[47]])):
            with self.assertRaises(model.MeasureError):
                model.parse_model(bad)

    def test_tester(self):
        good = "".join(f"tester {-125.3 + 5.013 * k:.4f} {k - 25} {k - 25} {100.0 * (k - 25):.6e}\n" for k in range(51))
        rows = model.parse_tester(good)
        self.assertEqual(len(rows), model.TESTER_OFFSETS)
        self.assertEqual(rows[0][2], -25)
        lines = good.splitlines()
        for bad in ("", "\n".join(lines[:-1]), good.replace(lines[3].split()[4], "nan"),
                    good.replace(lines[7].split()[3], "x")):
            with self.assertRaises(model.MeasureError):
                model.parse_tester(bad)

    def test_tester_residuals(self):
        rows = [[0.0, 0, 0, 1589.0], [1.0, 1, 1, -794.5]]
        self.assertEqual(model.tester_residuals_mt(rows, 1589.0), [1.0, -0.5])
        self.assertEqual(model.worst(model.tester_residuals_mt(rows, 1589.0)), 1.0)
        with self.assertRaises(model.MeasureError):
            model.tester_residuals_mt(rows, -1589.0)

    def test_at_field(self):
        rows = [[0.0, 1.0, 2.0], [120.0, 3.0, 4.0]]
        self.assertEqual(model.at_field(rows, 120.0), [120.0, 3.0, 4.0])
        with self.assertRaises(model.MeasureError):
            model.at_field(rows + [[120.0, 3.0, 4.0]], 120.0)
        with self.assertRaises(model.MeasureError):
            model.at_field(rows, 60.0)


class Icarus(unittest.TestCase):
    """The model in Icarus against its own equations, with made-up parameters."""

    PARAMETERS = dict(KNOWN, V_CENTRE=2.16, V_SPAN=0.05, FA0=500e3, FA1=-20e3, FA2=600.0, FA3=-40.0,
                      FB0=505e3, FB1=-21e3, FB2=650.0, FB3=30.0)

    def expected(self, field, code=0):
        p = self.PARAMETERS
        share = p["HALL"] * field / model.FULL_SCALE_MT
        i_signal = 2 * p["I_HALF"] * share + code * p["I_LSB"]
        v_in = p["Z1"] * (i_signal + p["I_OFFSET"]) + p["Z2"] * i_signal ** 2 + p["Z3"] * i_signal ** 3
        v_out = -p["R_DIV"] * v_in
        fa = model.polyval([p[f"FA{k}"] for k in range(4)], (p["V_CM"] + v_out / 2 - p["V_CENTRE"]) / p["V_SPAN"])
        fb = model.polyval([p[f"FB{k}"] for k in range(4)], (p["V_CM"] - v_out / 2 - p["V_CENTRE"]) / p["V_SPAN"])
        return fa, fb

    def run_model(self, code=0):
        with tempfile.TemporaryDirectory() as folder:
            return model.parse_model(model.icarus(Path(folder), self.PARAMETERS, code))

    def test_frequencies_follow_the_equations(self):
        rows = self.run_model()
        self.assertEqual(len(rows), model.MODEL_FIELDS)
        for field, fa, fb in rows:
            want_a, want_b = self.expected(field)
            self.assertAlmostEqual(fa, want_a, delta=1e-6 * want_a, msg=f"{field} mT")
            self.assertAlmostEqual(fb, want_b, delta=1e-6 * want_b, msg=f"{field} mT")

    def test_trim_code_raises_the_difference(self):
        # the made-up rings fall with their control, so a positive I_LSB raises f_a - f_b
        zero = model.at_field(self.run_model(0), 0.0)
        raised = model.at_field(self.run_model(20), 0.0)
        self.assertGreater(raised[1] - raised[2], zero[1] - zero[2])
        want_a, want_b = self.expected(0.0, 20)
        self.assertAlmostEqual(raised[1], want_a, delta=1e-6 * want_a)
        self.assertAlmostEqual(raised[2], want_b, delta=1e-6 * want_b)

    def test_negative_trim_code_lowers_the_difference(self):
        zero = model.at_field(self.run_model(0), 0.0)
        lowered = model.at_field(self.run_model(-20), 0.0)
        self.assertLess(lowered[1] - lowered[2], zero[1] - zero[2])
        want_a, want_b = self.expected(0.0, -20)
        self.assertAlmostEqual(lowered[1], want_a, delta=1e-6 * want_a)
        self.assertAlmostEqual(lowered[2], want_b, delta=1e-6 * want_b)

    def test_tester_ends_near_each_offset(self):
        # rings near the typical corner's fit, since the made-up ones give about 4 mT a count; no bend, so that
        # the residual is the distance from the offset in LSB
        p = dict(self.PARAMETERS, I_LSB=0.44e-9, Z1=2.0e5, Z2=0.0, Z3=0.0, V_SPAN=0.047, FA0=820e3, FA1=-119e3, FA2=2.6e3, FA3=0.1e3,
                 FB0=820e3, FB1=-119e3, FB2=2.6e3, FB3=0.1e3)
        with tempfile.TemporaryDirectory() as folder:
            rows = model.parse_model(model.icarus(Path(folder), p))
            searches = model.parse_tester(model.tester(Path(folder), p))
        slope, _ = model.line([row[0] for row in rows], [row[1] - row[2] for row in rows])
        residuals = model.tester_residuals_mt(searches, slope)
        lsb_mt = p["I_LSB"] / (2 * p["I_HALF"] * p["HALL"] / 120)
        for (offset, _, code, _), residual in zip(searches, residuals):
            self.assertLessEqual(abs(code - offset), 2.5, msg=f"offset {offset} LSB")
            self.assertLessEqual(abs(residual), 2.0, msg=f"offset {offset} LSB")
            self.assertAlmostEqual(residual, (code - offset) * lsb_mt, delta=0.02, msg=f"offset {offset} LSB")

    def test_bad_parameter_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model.MeasureError):
                model.icarus(Path(folder), dict(self.PARAMETERS, NO_SUCH=1.0))


if __name__ == "__main__":
    unittest.main()
