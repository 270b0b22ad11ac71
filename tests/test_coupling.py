import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CASES = HERE / "cases"
SCRIPT = ROOT / "layout" / "coupling.py"


def run(*args, netlist=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True, env=environment)
    figures = {key: float(value) for key, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures


def swapped(path):
    """The same netlist with the two nodes of every capacitor exchanged."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("c") and len(words) >= 4:
            words[1], words[2] = words[2], words[1]
        lines.append(" ".join(words))
    copy = Path(tempfile.mkdtemp(prefix="coupling_")) / path.name
    copy.write_text("\n".join(lines) + "\n")
    return copy


class Coupling(unittest.TestCase):
    def test_known_netlist(self):
        code, figures = run(CASES / "coupling_known.spice")
        self.assertEqual(code, 0)
        # 0.02 fF and 0.01 fF between the same two nets add up; the control line is apart
        self.assertAlmostEqual(figures["coupling_ff"], 0.03, places=6)
        self.assertAlmostEqual(figures["control_coupling_ff"], 0.075, places=6)
        # xring_a_n3 carries 3 fF, its twin xring_b_n3 only the 0.03 fF to ring A
        self.assertAlmostEqual(figures["mismatch_ff"], 2.97, places=6)

    def test_netlist_from_environment(self):
        code, figures = run(netlist=CASES / "coupling_known.spice")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["coupling_ff"], 0.03, places=6)

    def test_unequal_values_in_both_orders(self):
        for path in (CASES / "coupling_orders.spice", swapped(CASES / "coupling_orders.spice")):
            code, figures = run(path)
            self.assertEqual(code, 0, path)
            self.assertAlmostEqual(figures["coupling_ff"], 0.04, places=6, msg=str(path))

    def test_missing_netlist_fails(self):
        code, figures = run(CASES / "no_such_netlist.spice")
        self.assertNotEqual(code, 0)
        self.assertNotIn("coupling_ff", figures)
        code, figures = run()
        self.assertNotEqual(code, 0)

    def test_garbled_netlist_fails(self):
        for name in ("coupling_garbled.spice", "coupling_empty.spice"):
            code, figures = run(CASES / name)
            self.assertNotEqual(code, 0, name)
            self.assertNotIn("coupling_ff", figures, name)


if __name__ == "__main__":
    unittest.main()
