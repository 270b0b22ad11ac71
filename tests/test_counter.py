import contextlib
import io
import os
import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(HERE))
import counter  # noqa: E402
from fake_tools import fake_tools  # noqa: E402

# the end of a run of the bench with two failed checks, as vvp prints it
GOOD = """window 3: 3.296 to 4.303 ms, 33 cycles, field 1.0 mT, saw '', drop 0, 1 valid, code 2, expected 1.61, status 0
fail: 57.937622 ms: window 54 (55.908 to 56.915 ms, ring A still) saw ring A still and gave 1 valid
fail: 57.937622 ms: window 54 (55.908 to 56.915 ms, ring A still) saw ring A still and left status 0
windows: 82 judged, 59 good, 19 bad, 4 dropped
checks = 282
failures = 2
counter_tb.sv:461: $finish called at 85983276369985 (1fs)
"""
NAMES = ["checks", "failures"]


class Parse(unittest.TestCase):
    def test_good_output(self):
        found, fails = counter.parse(GOOD, NAMES)
        self.assertEqual(found, {"checks": 282, "failures": 2})
        self.assertEqual(len(fails), 2)
        self.assertTrue(all(line.startswith("fail: 57.937622 ms: window 54") for line in fails))

    def test_reset_output(self):
        text = "reset with the clocks stopped: 0 unknown\nunknown_outputs = 0\nchecks = 4\nfailures = 0\n"
        found, fails = counter.parse(text, ["checks", "failures", "unknown_outputs"])
        self.assertEqual(found, {"checks": 4, "failures": 0, "unknown_outputs": 0})
        self.assertEqual(fails, [])

    def test_missing_failures_line(self):
        with self.assertRaises(counter.BenchError):
            counter.parse(GOOD.replace("failures = 2\n", ""), NAMES)
        with self.assertRaises(counter.BenchError):
            counter.parse("", NAMES)
        with self.assertRaises(counter.BenchError):
            counter.parse("checks = 4\nfailures = 0\n", ["checks", "failures", "unknown_outputs"])

    def test_garbled_count(self):
        for garbled in ("failures = 2x", "failures = -2", "failures = 2.0", "failures = nan", "failures =",
                        "failures = x"):
            with self.assertRaises(counter.BenchError, msg=garbled):
                counter.parse(GOOD.replace("failures = 2", garbled), NAMES)

    def test_twice_printed(self):
        with self.assertRaises(counter.BenchError):
            counter.parse(GOOD + "failures = 2\n", NAMES)

    def test_failures_against_fail_lines(self):
        with self.assertRaises(counter.BenchError):
            counter.parse(GOOD.replace("failures = 2", "failures = 0"), NAMES)
        with self.assertRaises(counter.BenchError):
            counter.parse(GOOD.replace("failures = 2", "failures = 3"), NAMES)

    def test_no_checks(self):
        with self.assertRaises(counter.BenchError):
            counter.parse("checks = 0\nfailures = 0\n", NAMES)


class Run(unittest.TestCase):
    def run_main(self, scripts):
        """counter.main with the tools given; its exit code and printed text."""
        out = io.StringIO()
        saved = os.environ.get("SIGNOFF_DIR")
        with fake_tools(scripts) as folder, contextlib.redirect_stdout(out), contextlib.redirect_stderr(out):
            os.environ["SIGNOFF_DIR"] = str(folder)
            try:
                counter.main()
                code = 0
            except counter.BenchError:
                code = 1
            finally:
                if saved is None:
                    del os.environ["SIGNOFF_DIR"]
                else:
                    os.environ["SIGNOFF_DIR"] = saved
        return code, out.getvalue()

    def test_failed_compile(self):
        code, _ = self.run_main({"iverilog": "#!/bin/sh\necho 'counter.sv:3: syntax error'\nexit 2\n",
                                 "vvp": "#!/bin/sh\necho 'checks = 1'\necho 'failures = 0'\n"})
        self.assertEqual(code, 1)

    def test_failed_run(self):
        code, _ = self.run_main({"iverilog": "#!/bin/sh\nexit 0\n",
                                 "vvp": "#!/bin/sh\necho 'fail: 1.0 ms: the bench did not end'\nexit 1\n"})
        self.assertEqual(code, 1)

    def test_run_that_stops_early(self):
        # a run that ends without its counts is no pass
        code, text = self.run_main({"iverilog": "#!/bin/sh\nexit 0\n", "vvp": "#!/bin/sh\necho 'checks = 10'\n"})
        self.assertEqual(code, 1)
        self.assertNotIn("failures = 0", text)

    def test_figures_of_both_benches(self):
        vvp = """#!/bin/sh
case "$2" in
  *reset*) printf 'fail: 2.0 ms: code 3 against 151.06 +/- 2\\nunknown_outputs = 1\\nchecks = 4\\nfailures = 1\\n' ;;
  *) printf 'fail: 1.0 ms: window 7 gave 0 valid\\nchecks = 100\\nfailures = 1\\n' ;;
esac
"""
        code, text = self.run_main({"iverilog": "#!/bin/sh\nexit 0\n", "vvp": vvp})
        self.assertEqual(code, 0)
        self.assertIn("failures = 2\n", text)
        self.assertIn("checks = 104\n", text)
        self.assertIn("unknown_outputs = 1\n", text)
        self.assertEqual(len([line for line in text.splitlines() if line.startswith("fail:")]), 2)


if __name__ == "__main__":
    unittest.main()
