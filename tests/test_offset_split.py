import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import offset_split  # noqa: E402
from fake_tools import fake_ngspice  # noqa: E402

# stand-in for ngspice: prints what the deck's answer comment lines ask for
FAKE_NGSPICE = """#!/bin/sh
sed -n 's/^\\* answer //p' "$2"
"""


class Groups(unittest.TestCase):
    def test_known_names(self):
        self.assertEqual(offset_split.group_of("n.xdut.xmag.xm1.nsg13_hv_nmos"), "magfet")
        self.assertEqual(offset_split.group_of("n.xdut.xmop.xmipa.nsg13_hv_nmos"), "input_pair")
        self.assertEqual(offset_split.group_of("n.xdut.xmop.xmtcnb.nsg13_hv_pmos"), "top_cmfb")
        self.assertEqual(offset_split.group_of("c.xdut.xrings.c12"), "rings")
        self.assertEqual(offset_split.group_of("n.xdut.xbias.xm3.nsg13_hv_nmos"), "else")

    def test_ring_parts_by_kind_and_length(self):
        self.assertEqual(offset_split.ring_part("n.xdut.xrings.m1.nsg13_hv_pmos", {"l": "8e-06"}), "ring_sources")
        self.assertEqual(offset_split.ring_part("n.xdut.xrings.m2.nsg13_hv_nmos", {"l": "8e-06"}), "ring_loads")
        self.assertEqual(offset_split.ring_part("c.xdut.xrings.c1", {}), "ring_caps")
        self.assertIsNone(offset_split.ring_part("n.xdut.xrings.m3.nsg13_hv_nmos", {"l": "3e-06"}))


class Simulate(unittest.TestCase):
    def run_fake(self, *answers):
        deck = "".join(f"* answer {line}\n" for line in answers) + ".end\n"
        with fake_ngspice(FAKE_NGSPICE) as folder:
            return offset_split.simulate(folder, "case", "title", deck, {"fa", "fb"})

    def test_figures_are_read(self):
        self.assertEqual(self.run_fake("fa = 1.5e6", "fb = -2e3"), {"fa": 1.5e6, "fb": -2e3})

    def test_missing_figure_fails(self):
        with self.assertRaises(offset_split.SplitError):
            self.run_fake("fa = 1.5e6")

    def test_garbled_figure_fails(self):
        with self.assertRaises(offset_split.SplitError):
            self.run_fake("fa = 1.5e6", "fb = nan")

    def test_error_line_fails(self):
        with self.assertRaises(offset_split.SplitError):
            self.run_fake("fa = 1.5e6", "fb = 2", "Error: no such vector")


if __name__ == "__main__":
    unittest.main()
