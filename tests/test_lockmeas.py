import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import lockmeas as lm  # noqa: E402


def square(period, delay, cycles, vdd=1.8, step=1e-12, edge=50e-12):
    time = np.arange(0, period * cycles, step)
    phase = np.mod(time - delay, period)
    volts = np.where(phase < period / 2, vdd, 0.0)
    rise = phase < edge
    volts = np.where(rise, vdd * phase / edge, volts)
    fall = (phase >= period / 2) & (phase < period / 2 + edge)
    volts = np.where(fall, vdd * (1 - (phase - period / 2) / edge), volts)
    return time, volts


class Crossings(unittest.TestCase):
    def test_ramp(self):
        t = np.array([0.0, 1.0, 2.0, 3.0])
        v = np.array([0.0, 1.8, 0.0, 1.8])
        np.testing.assert_allclose(lm.crossings(t, v, 0.9), [0.5, 2.5])
        np.testing.assert_allclose(lm.crossings(t, v, 0.9, rising=False), [1.5])

    def test_garbled(self):
        with self.assertRaises(lm.MeasureError):
            lm.crossings([0.0, 1.0], [0.0], 0.9)
        with self.assertRaises(lm.MeasureError):
            lm.crossings([0.0, 1.0], [0.0, float("nan")], 0.9)
        with self.assertRaises(lm.MeasureError):
            lm.crossings([1.0, 0.0], [0.0, 1.8], 0.9)


class FrozenError(unittest.TestCase):
    period = 1.0 / 600e6

    def edges(self, offset):
        zero = np.arange(20) * self.period
        return zero, zero + self.period + offset

    def test_late_and_early(self):
        start = 0.5 * self.period
        zero, late = self.edges(12e-12)
        self.assertAlmostEqual(lm.frozen_error_ps(zero, late, self.period, start), 12.0, places=6)
        zero, early = self.edges(-30e-12)
        self.assertAlmostEqual(lm.frozen_error_ps(zero, early, self.period, start), 30.0, places=6)

    def test_window_start(self):
        zero = np.arange(30) * self.period
        late = zero + self.period + np.where(np.arange(30) < 10, 100e-12, 5e-12)
        self.assertAlmostEqual(lm.frozen_error_ps(zero, late, self.period, 10.5 * self.period),
                               5.0, places=6)

    def test_too_few_edges(self):
        zero, late = self.edges(0.0)
        with self.assertRaises(lm.MeasureError):
            lm.frozen_error_ps(zero[:5], late[:5], self.period, 0.0)

    def test_unpaired_edge(self):
        zero, late = self.edges(0.4 * self.period)
        with self.assertRaises(lm.MeasureError):
            lm.frozen_error_ps(zero, late, self.period, 0.5 * self.period)


class Power(unittest.TestCase):
    def test_constant(self):
        t = np.linspace(0, 1e-6, 101)
        i = np.full_like(t, -1e-3)
        self.assertAlmostEqual(lm.mean_power_mw(t, i, 1.8, 0.1e-6, 0.9e-6), 1.8, places=6)

    def test_window_only(self):
        t = np.linspace(0, 1e-6, 1001)
        i = np.where(t < 0.5e-6, 2e-3, 1e-3)
        self.assertAlmostEqual(lm.mean_power_mw(t, i, 1.8, 0.6e-6, 0.9e-6), 1.8, places=3)
        self.assertAlmostEqual(lm.mean_power_mw(t, i, 1.8, 0.1e-6, 0.4e-6), 3.6, places=3)

    def test_outside(self):
        t = np.linspace(0, 1e-6, 11)
        with self.assertRaises(lm.MeasureError):
            lm.mean_power_mw(t, t, 1.8, 0.5e-6, 2e-6)


class Settle(unittest.TestCase):
    def test_least_margin_either_order(self):
        clocks = [2e-9, 3e-9, 10e-9]
        self.assertAlmostEqual(lm.settle_margin_ps([1.0e-9, 2.5e-9], clocks), 500.0, places=6)
        self.assertAlmostEqual(lm.settle_margin_ps([2.5e-9, 1.0e-9], clocks), 500.0, places=6)

    def test_no_change(self):
        with self.assertRaises(lm.MeasureError):
            lm.settle_margin_ps([], [1e-9])


class Lock(unittest.TestCase):
    def test_held(self):
        self.assertEqual(lm.held_lock([1.0], [], 2.0), 1)
        self.assertEqual(lm.held_lock([1.0], [1.5], 2.0), 0)
        self.assertEqual(lm.held_lock([1.0, 1.7], [1.5], 2.0), 1)
        self.assertEqual(lm.held_lock([2.5], [], 2.0), 0)
        self.assertEqual(lm.held_lock([], [], 2.0), 0)


class Codes(unittest.TestCase):
    def test_gray(self):
        self.assertEqual([lm.gray_to_binary(g) for g in (0, 1, 3, 2, 6, 7, 5, 4, 8)],
                         [0, 1, 2, 3, 4, 5, 6, 7, 15])

    def test_code(self):
        self.assertEqual(lm.code_binary((0b0011 << 5) | 7), (2 << 5) | 7)
        self.assertEqual(lm.code_binary((0b1000 << 5) | 31), 511)

    def test_sample_msb_first(self):
        t = np.array([0.0, 1.0, 2.0])
        high = np.array([1.8, 1.8, 1.8])
        low = np.zeros(3)
        self.assertEqual(lm.sample_bits(t, [high, low, low], [0.5], 1.8), [4])
        self.assertEqual(lm.sample_bits(t, [low, low, high], [0.5], 1.8), [1])


class Edges(unittest.TestCase):
    def test_count_and_runt(self):
        t, v = square(1e-9, 0.2e-9, 5)
        self.assertEqual(lm.rising_edges(t, v, 1.8).size, 5)
        self.assertEqual(lm.runt_pulses(t, v, 1.8), 0)
        dent = (t > 2.3e-9) & (t < 2.4e-9)
        v2 = np.where(dent, 0.7, v)
        self.assertEqual(lm.runt_pulses(t, v2, 1.8), 1)
        self.assertEqual(lm.rising_edges(t, v2, 1.8).size, 5)


class Intervals(unittest.TestCase):
    def test_extra_and_lost(self):
        period = 1e-9
        edges = np.arange(10) * period
        self.assertEqual(lm.odd_intervals(edges, period), 0)
        self.assertEqual(lm.odd_intervals(np.append(edges, 4.2e-9), period), 1)
        self.assertEqual(lm.odd_intervals(np.append(edges, [4.2e-9, 7.7e-9]), period), 2)
        self.assertEqual(lm.odd_intervals(np.delete(edges, 5), period), 1)
        stepped = np.concatenate([edges[:5], edges[5:] + 0.45 * period])
        self.assertEqual(lm.odd_intervals(stepped, period), 0)


class Table(unittest.TestCase):
    def test_read(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "w.txt"
            path.write_text("time v(a) v(b)\n0 0 1\n1 1 2\n")
            table = lm.read_table(path, ["v(a)"])
            np.testing.assert_allclose(table["v(b)"], [1, 2])

    def test_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "w.txt"
            path.write_text("time v(a)\n0 0 1\n1 x\n")
            with self.assertRaises(lm.MeasureError):
                lm.read_table(path, ["v(a)"])
            path.write_text("time v(a)\n0 0\n")
            with self.assertRaises(lm.MeasureError):
                lm.read_table(path, ["v(c)"])
            path.write_text("")
            with self.assertRaises(lm.MeasureError):
                lm.read_table(path, ["v(a)"])


if __name__ == "__main__":
    unittest.main()


class UpdateErrors(unittest.TestCase):
    def test_known_error_and_sign(self):
        period = 1e-9
        ph0 = np.arange(20) * period
        late = lm.update_errors_ps(ph0, ph0 + 30e-12, [8.3e-9, 16.3e-9], period)
        np.testing.assert_allclose(late, [30, 30], atol=1e-6)
        early = lm.update_errors_ps(ph0, ph0 - 12e-12, [8.3e-9], period)
        np.testing.assert_allclose(early, [-12], atol=1e-6)

    def test_picks_the_sampled_cycle(self):
        period = 1e-9
        ph0 = np.arange(20) * period
        ph360 = ph0.copy()
        ph360[7] += 20e-12
        np.testing.assert_allclose(lm.update_errors_ps(ph0, ph360, [8.0e-9], period), [20], atol=1e-6)

    def test_missing_edges(self):
        with self.assertRaises(lm.MeasureError):
            lm.update_errors_ps([], [1e-9], [2e-9], 1e-9)


class ModelAgreement(unittest.TestCase):
    def test_equal_runs(self):
        self.assertEqual(lm.model_agreement([1, 2, 3], [1, 2, 3], [40, 20, -5], [40, 20, -5], 4), (0.0, 0.0))

    def test_known_answer(self):
        trajectory, edge = lm.model_agreement([0, 1, 2, 3], [0, 1, 2, 2], [10, 10, 10, 10], [20, 20, 20, 20], 4)
        self.assertAlmostEqual(trajectory, 12.5)
        self.assertAlmostEqual(edge, 50.0)

    def test_both_orders(self):
        one = lm.model_agreement([0, 1, 2], [0, 1, 3], [5, 6, 7], [5, 6, 9], 2)
        other = lm.model_agreement([0, 1, 3], [0, 1, 2], [5, 6, 9], [5, 6, 7], 2)
        self.assertAlmostEqual(one[0], other[0])
        self.assertNotAlmostEqual(one[1], other[1])

    def test_short_or_garbled(self):
        with self.assertRaises(lm.MeasureError):
            lm.model_agreement([1, 2], [1, 2], [1, 2], [1, 2], 4)
        with self.assertRaises(lm.MeasureError):
            lm.model_agreement([1, 2, 3], [1, 2, 3], [1, np.nan, 2], [1, 2, 3], 4)
        with self.assertRaises(lm.MeasureError):
            lm.model_agreement([1, 2, 3], [1, 2, 3], [1, 2, 3], [1, 2, 3], 0)
