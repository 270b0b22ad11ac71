import re
import subprocess
import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CASES = HERE / "cases"
SCRIPT = ROOT / "layout" / "node_caps.py"
ROW = re.compile(r"^\| (\S+) \| (\S+) \| (\S+) \| (\S+) \| (\S+) \| (\S+) \|$")


def run(*args):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True)
    rows = []
    for line in done.stdout.splitlines():
        match = ROW.match(line)
        if match and not line.startswith("| ring A"):
            rows.append((match[1], match[2], *map(float, match.group(3, 4, 5, 6))))
    return done.returncode, rows, done.stderr


class NodeCaps(unittest.TestCase):
    def assertRows(self, rows, expected):
        self.assertEqual([row[:2] for row in rows], [row[:2] for row in expected])
        for row, want in zip(rows, expected):
            for got, value in zip(row[2:], want[2:]):
                self.assertAlmostEqual(got, value, delta=0.006, msg=str(row))

    def test_known_netlist(self):
        code, rows, _ = run(CASES / "node_caps_known.spice")
        self.assertEqual(code, 0)
        # coupling between two nets counts on both; stage-internal nets, shifter outputs and mim devices give no row
        self.assertRows(rows, [
            ("osc_a", "osc_b", 11.02, 10.02, 1.0, 100 / 10.52),
            ("xring_a_n2", "xring_b_n2", 8.25, 8.0, 0.25, 25 / 8.125),
            ("outp", "outn", 25.0, 26.0, -1.0, -100 / 25.5),
        ])

    def test_swapped_rings_give_the_opposite_sign(self):
        _, known, _ = run(CASES / "node_caps_known.spice")
        code, rows, _ = run(CASES / "node_caps_swapped.spice")
        self.assertEqual(code, 0)
        self.assertRows(rows, [(a, b, value_b, value_a, -difference, -percent)
                               for a, b, value_a, value_b, difference, percent in known])
        self.assertTrue(all(row[4] != 0 for row in rows))

    def test_missing_counterpart_fails(self):
        for name, net in (("node_caps_unpaired_a.spice", "xring_a_n3"), ("node_caps_unpaired_b.spice", "outp")):
            code, rows, message = run(CASES / name)
            self.assertNotEqual(code, 0, name)
            self.assertEqual(rows, [], name)
            self.assertIn(net, message, name)

    def test_garbled_value_fails(self):
        for name in ("node_caps_garbled.spice", "node_caps_novalue.spice"):
            code, rows, _ = run(CASES / name)
            self.assertNotEqual(code, 0, name)
            self.assertEqual(rows, [], name)

    def test_netlist_without_capacitors_fails(self):
        code, rows, message = run(CASES / "node_caps_empty.spice")
        self.assertNotEqual(code, 0)
        self.assertEqual(rows, [])
        self.assertIn("no capacitor", message)

    def test_missing_netlist_fails(self):
        code, rows, _ = run(CASES / "no_such_netlist.spice")
        self.assertNotEqual(code, 0)
        self.assertEqual(rows, [])
        code, rows, _ = run()
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
