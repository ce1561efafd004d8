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


class Closed(unittest.TestCase):
    """A synthetic closed-loop run: the line held, then codes 100, 101, 102, 101, 102 one update each,
    with 360 late by 30, 20, 10, 20 and 10 ps in the sampled cycle of each update."""

    def waves(self, lock_falls=False):
        import numpy as np
        period = 1 / 600e6
        vdd = 1.8
        release = lock.T_START + 16 * period
        t = np.arange(0, lock.T_START + 60 * period, 1e-12)

        def square(delay, cycle, start=0.0):
            phase = np.mod(t - delay, cycle)
            return np.where((t >= start) & (phase < cycle / 2), vdd, np.where(t < start, vdd, 0.0))

        clock = square(lock.T_START, 8 * period)
        rises = lock.T_START + 8 * period * np.arange(1, 8)
        codes = [0, 0, 100, 101, 102, 101, 102, 102]
        lates = [0, 0, 30e-12, 20e-12, 10e-12, 20e-12, 10e-12, 10e-12]
        bits = {name: np.zeros_like(t) for name in lock.CODE_BITS}
        ph360 = np.zeros_like(t)
        previous = 0.0
        for index, stop in enumerate(list(rises) + [t[-1] + 1e-12]):
            span = (t >= previous) & (t < stop)
            word = lm_word(codes[index])
            for bit, name in enumerate(lock.CODE_BITS):
                bits[name][span] = vdd * ((word >> (8 - bit)) & 1)
            ph360[span] = square(lock.T_START + lates[index], period, release)[span]
            previous = stop
        lock_level = np.where(t > rises[3] + 0.1e-9, vdd, 0.0)
        if lock_falls:
            lock_level = np.where(t > rises[4] + 0.1e-9, 0.0, lock_level)
        table = {"time": t, "v(clk_loop_l)": clock, "v(ph0)": square(lock.T_START, period, release),
                 "v(ph360)": ph360, "v(lock)": lock_level, "v(line_en)": np.where(t > release - 1e-9, vdd, 0.0),
                 "v(pd_late)": np.zeros_like(t), "i(vdd)": np.full_like(t, -1e-3)}
        for name in ("ph90", "ph180", "ph270"):
            table[f"v({name})"] = square(lock.T_START + period / 4, period, release)
        for name in lock.CODE_BITS:
            table[f"v({name}_a)"] = bits[name]
        return table, period

    def test_known_answer(self):
        table, period = self.waves()
        figures, codes, errors = lock.analyse_closed(table, common.CORNERS["tt"], period, 100, 101)
        self.assertEqual(codes[:4], [100, 101, 102, 101])
        for got, want in zip(errors[:4], [30, 20, 10, 20]):
            self.assertAlmostEqual(got, want, delta=1.0)
        self.assertEqual(figures["closed_reversals"], 2)
        self.assertEqual(figures["closed_first_reversal_update"], 2)
        self.assertEqual(figures["closed_reversed_near_settled"], 1)
        self.assertEqual(figures["closed_odd_edge_intervals"], 0)
        self.assertAlmostEqual(figures["closed_core_mw"], 1.8, places=3)

    def test_far_from_the_settled_code(self):
        table, period = self.waves()
        figures, _, _ = lock.analyse_closed(table, common.CORNERS["tt"], period, 100, 97)
        self.assertEqual(figures["closed_reversed_near_settled"], 0)

    def test_no_preload(self):
        table, period = self.waves()
        with self.assertRaises(common.BenchError):
            lock.analyse_closed(table, common.CORNERS["tt"], period, 300, 101)


def lm_word(code):
    """Deck word of a binary code: coarse in Gray above the fine bits."""
    coarse, fine = code >> 5, code & 31
    return ((coarse ^ (coarse >> 1)) << 5) | fine

class Reversals(unittest.TestCase):
    def test_turns(self):
        self.assertEqual(lock.reversals([38, 39, 40, 41, 40, 40, 41, 40]), [3, 5, 6])
        self.assertEqual(lock.reversals([5, 4, 3, 4]), [2])
        self.assertEqual(lock.reversals([5, 5, 5]), [])


class ModelFiles(unittest.TestCase):
    cases = Path(__file__).resolve().parent / "cases"

    def test_trajectory_from_the_first_reading(self):
        codes, errors = lock.model_trajectory(self.cases / "lock_model_trajectory.txt", 60)
        self.assertEqual(codes, [60, 59, 58])
        self.assertEqual(errors, [75.0, 55.5, -20.25])

    def test_trajectory_wrong_preload_or_garbled(self):
        with self.assertRaises(common.BenchError):
            lock.model_trajectory(self.cases / "lock_model_trajectory.txt", 61)
        with self.assertRaises(common.BenchError):
            lock.model_trajectory(self.cases / "lock_model_trajectory_garbled.txt", 60)

    def test_table_shift_and_line(self):
        text = "vernier_step_ps 6.0\ncode 0 1000.0\ncode 1 1020.0\nend\n"
        self.assertAlmostEqual(lock.table_line_ps(text, 1, 0b0101), 1032.0)
        shifted = lock.shifted_params(text, -12.5)
        self.assertAlmostEqual(lock.table_line_ps(shifted, 0, 0), 987.5)
        self.assertAlmostEqual(lock.table_line_ps(shifted, 1, 0), 1007.5)

    def test_table_missing(self):
        with self.assertRaises(common.BenchError):
            lock.shifted_params("vernier_step_ps 6.0\nend\n", 1.0)
        with self.assertRaises(common.BenchError):
            lock.table_line_ps("code 0 1000.0\n", 0, 0)
