import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import common  # noqa: E402
import lock  # noqa: E402

PERIOD = 1 / 600e6


class Preload(unittest.TestCase):
    def test_four_below(self):
        table = {0: 1.0, 96: 1.60, 102: 1.66, 103: 1.67, 104: 1.68}
        self.assertEqual(lock.preload_code(table, PERIOD), (102, 98))

    def test_order_does_not_matter(self):
        table = {104: 1.68, 0: 1.0, 103: 1.67, 102: 1.66, 96: 1.60}
        self.assertEqual(lock.preload_code(table, PERIOD), (102, 98))

    def test_near_band_start_goes_above(self):
        table = {0: 1.0, 64: 1.65, 65: 1.70}
        self.assertEqual(lock.preload_code(table, PERIOD), (64, 68))

    def test_unreachable(self):
        with self.assertRaises(common.BenchError):
            lock.preload_code({0: 1.9, 1: 2.0}, PERIOD)
        with self.assertRaises(common.BenchError):
            lock.preload_code({}, PERIOD)


class Frequency(unittest.TestCase):
    def test_units(self):
        self.assertEqual(lock.parse_frequency("600M"), 600e6)
        self.assertEqual(lock.parse_frequency("300MHz"), 300e6)
        self.assertEqual(lock.parse_frequency("1.5G"), 1.5e9)

    def test_garbled(self):
        for text in ("", "fast", "600 X", "-3M"):
            with self.assertRaises(common.BenchError):
                lock.parse_frequency(text)


if __name__ == "__main__":
    unittest.main()


class Fit(unittest.TestCase):
    def table(self):
        # per stage: O 250 ps, c 80 ps, fine unit 4 ps
        table = {band << 5: 4 * (0.250 + 0.080 * band) for band in (0, 2, 3, 7, 15)}
        for fine in (9, 10, 11, 31):
            table[(2 << 5) | fine] = 4 * (0.250 + 0.080 * 2 + 0.004 * fine)
        return table

    def test_known_answer(self):
        fit = lock.fit_core(self.table(), (2 << 5) | 10, 0.005)
        self.assertAlmostEqual(fit["C_FS"], 80000, delta=1)
        self.assertAlmostEqual(fit["U_FS"], 4000, delta=1)
        self.assertAlmostEqual(fit["O_FS"], 250000, delta=1)
        self.assertEqual(fit["V_FS"], 5000)

    def test_bad_input(self):
        with self.assertRaises(common.BenchError):
            lock.fit_core({0: 1.0}, 0, 0.005)
        with self.assertRaises(common.BenchError):
            lock.fit_core(self.table(), (2 << 5) | 10, -0.001)


class NextCode(unittest.TestCase):
    def test_steps(self):
        self.assertEqual(lock.next_code(5), 6)
        self.assertEqual(lock.next_code(31), 36)
        self.assertEqual(lock.next_code((3 << 5) | 31), (4 << 5) | 4)


class Check(unittest.TestCase):
    def waves(self, late_from, offset):
        import numpy as np
        period = 1 / 600e6
        stop = lock.T_START + 51 * period
        t = np.arange(0, stop, 1e-12)

        def square(delay, cycle):
            phase = np.mod(t - delay, cycle)
            return np.where((t >= delay) & (phase < cycle / 2), 1.8, 0.0)

        table = {"time": t, "v(ref)": square(lock.T_START, period), "v(ph0)": square(lock.T_START, period),
                 "v(clk_loop_l)": square(lock.T_START, 8 * period),
                 "v(pd_late)": np.where(t > late_from, 1.8, 0.0), "i(vdd)": np.full_like(t, -1e-3)}
        for name in ("ph90", "ph180", "ph270"):
            table[f"v({name})"] = square(lock.T_START + period / 4, period)
        table["v(ph360)"] = square(lock.T_START + offset, period)
        return table, period

    def test_known_answer(self):
        period = 1 / 600e6
        switches = [lock.T_START + 25 * period, lock.T_START + 38 * period]
        table, period = self.waves(switches[1] + 2 * period, 10e-12)
        result = lock.analyse_check(table, common.CORNERS["tt"], period, switches)
        self.assertEqual((result["check_pd_late_two_below"], result["check_pd_late_two_above"]), (0, 1))
        self.assertEqual(result["check_sign_ok"], 1)
        self.assertAlmostEqual(result["frozen_error_ps"], 10.0, delta=0.5)
        self.assertAlmostEqual(result["closed_core_mw"], 1.8, places=3)
        self.assertEqual(result["check_odd_edge_intervals"], 0)

    def test_wrong_sign(self):
        period = 1 / 600e6
        switches = [lock.T_START + 25 * period, lock.T_START + 38 * period]
        table, period = self.waves(0.0, 10e-12)
        result = lock.analyse_check(table, common.CORNERS["tt"], period, switches)
        self.assertEqual(result["check_sign_ok"], 0)
