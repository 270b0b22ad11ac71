import re
import unittest

from test_benches import Rig

# stand-in pin currents in uA, each distinct so that a swapped pin or window shows
STANDBY_AVDD, ACTIVE_AVDD, STANDBY_DVDD, ACTIVE_DVDD, LOAD = 3.0, 22.0, 0.5, 7.0, 0.25
CURRENTS = (f".param fake_standby_avdd_ua={STANDBY_AVDD} fake_active_avdd_ua={ACTIVE_AVDD}"
            f" fake_standby_dvdd_ua={STANDBY_DVDD} fake_active_dvdd_ua={ACTIVE_DVDD} fake_load_ua={LOAD}")

# the bench reference (1 uA, 1 GOhm from 3.3 V, 10 kOhm of pad) into the stand-in's 1 MOhm on ibias
IBIAS_UA = 1e6 * (1e-6 + 3.3 / 1e9) / (1 + (10e3 + 1e6) / 1e9)

FIGURES = ("standby_avdd_ua", "standby_dvdd_ua", "standby_ibias_ua", "active_avdd_ua", "active_dvdd_ua",
           "active_ibias_ua", "counter_load_ua", "off_avdd_ua", "off_dvdd_ua", "off_ibias_ua")


def failed(code, text):
    return code != 0 and re.search(r"(?m)^\s*Error", text)


class CurrentBench(unittest.TestCase):
    def setUp(self):
        self.rig = Rig([CURRENTS])

    def tearDown(self):
        self.rig.close()

    def set_enable(self, line):
        deck = self.rig.folder / "benches/current.sp"
        text = deck.read_text()
        default = ".param t_en={5u + 6 * tref}\n"
        if default not in text:
            raise AssertionError("the current deck no longer sets t_en to six reference cycles")
        deck.write_text(text.replace(default, line + "\n"))

    def test_standby_and_active(self):
        found = self.rig.values("current")
        self.assertAlmostEqual(found["standby_avdd_ua"], STANDBY_AVDD, delta=0.005)
        self.assertAlmostEqual(found["standby_dvdd_ua"], STANDBY_DVDD, delta=0.005)
        self.assertAlmostEqual(found["standby_ibias_ua"], IBIAS_UA, delta=0.001)
        self.assertAlmostEqual(found["active_avdd_ua"], ACTIVE_AVDD, delta=0.005)
        self.assertAlmostEqual(found["active_dvdd_ua"], ACTIVE_DVDD, delta=0.005)
        self.assertAlmostEqual(found["active_ibias_ua"], IBIAS_UA, delta=0.001)
        self.assertAlmostEqual(found["counter_load_ua"], 4 * LOAD, delta=0.002)
        # en dropped after the active window brings the standby figures back
        self.assertAlmostEqual(found["off_avdd_ua"], STANDBY_AVDD, delta=0.005)
        self.assertAlmostEqual(found["off_dvdd_ua"], STANDBY_DVDD, delta=0.005)
        self.assertAlmostEqual(found["off_ibias_ua"], IBIAS_UA, delta=0.001)

    def test_four_standby_cycles_are_enough(self):
        # enable 3 us after the sixth edge leaves four whole cycles after the first
        self.set_enable(".param t_en={5u + 5 * tref}")
        found = self.rig.values("current")
        self.assertAlmostEqual(found["standby_avdd_ua"], STANDBY_AVDD, delta=0.005)
        self.assertAlmostEqual(found["active_avdd_ua"], ACTIVE_AVDD, delta=0.005)

    def test_short_standby_fails(self):
        self.set_enable(".param t_en={5u + 4 * tref}")
        code, text = self.rig.deck("current")
        self.assertTrue(failed(code, text), text[-2000:])
        self.assertIn("of standby before enable", text)
        for name in FIGURES:
            self.assertNotIn(f"{name} =", text)

    def test_missing_reference_fails(self):
        reference = self.rig.folder / "benches/lib/reference.inc"
        text = reference.read_text()
        if "iref_bench avdd ibias_pad 1u\n" not in text:
            raise AssertionError("the bench reference no longer holds iref_bench")
        reference.write_text(text.replace("iref_bench avdd ibias_pad 1u\n", ""))
        code, text = self.rig.deck("current")
        self.assertTrue(failed(code, text), text[-2000:])
        self.assertIn("bench reference", text)
        for name in FIGURES:
            self.assertNotIn(f"{name} =", text)

    def test_stopped_ring_fails(self):
        self.rig.close()
        self.rig = Rig([CURRENTS, ".param fake_stop_b=1"])
        code, text = self.rig.deck("current")
        self.assertTrue(failed(code, text), text[-2000:])
        for name in FIGURES:
            self.assertNotIn(f"{name} =", text)


if __name__ == "__main__":
    unittest.main()
