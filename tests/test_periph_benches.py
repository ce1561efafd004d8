import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import div8_gate  # noqa: E402
import periph_wave as wave  # noqa: E402
import saff  # noqa: E402

VDD = 1.8
EDGE = 10e-12
PS = 1e-12


def square(grid, changes, start=0):
    """Levels 0/1 changing at the given times with 10 ps linear edges, in volts on grid."""
    changes = sorted(changes)
    out = []
    for t in grid:
        level = float(start)
        for when in changes:
            if t >= when + EDGE:
                level = 1.0 - level
            elif t > when:
                share = (t - when) / EDGE
                level = level + share * ((1.0 - level) - level)
                break
            else:
                break
        out.append(level * VDD)
    return out


class Counter:
    """An ideal update: clk with period, states from S[first], every output at fixed delays."""

    def __init__(self, period=1e-9, cycles=30, first_state=0, extra_gated=False, stuck_code=False):
        self.period = period
        step = period / 200
        self.grid = [k * step for k in range(int((cycles + 2) * period / step))]
        rises = [(k + 1) * period for k in range(cycles)]
        falls = [edge + period / 2 for edge in rises]
        state = [(first_state + k + 1) % 8 for k in range(cycles)]  # state after rise k
        self.rises, self.state = rises, state
        table = {"time": self.grid}
        table["clk"] = square(self.grid, rises + falls)
        table["ph0"] = square(self.grid, [t + 50 * PS for t in rises + falls])
        bits = wave.JOHNSON
        start_bits = bits[first_state]
        for bit in range(4):
            changes = []
            level = start_bits[bit]
            for edge, after in zip(rises, state):
                if bits[after][bit] != level:
                    changes.append(edge + 60 * PS)
                    level = bits[after][bit]
            table[div8_gate.STATE_NODES[bit]] = square(self.grid, changes, start=1 - start_bits[bit])

        def at(states, delay, use_falls):
            edges = falls if use_falls else rises
            return [edges[k] + delay for k in range(cycles) if state[k] in states]

        loop = at({0}, 100 * PS, False) + at({4}, 100 * PS, False)
        table["clk_loop"] = square(self.grid, loop, start=1 if bits[first_state][0] else 0)
        sample = at({6}, 80 * PS, True) + at({7}, 80 * PS, True)
        table["sample"] = square(self.grid, sample, start=1 if first_state == 6 else 0)
        load = at({3}, 80 * PS, True) + at({4}, 80 * PS, True)
        table["load"] = square(self.grid, load, start=1 if first_state == 3 else 0)
        gated = [t for k, t in enumerate(rises) if state[k] == 7]
        gclk = [t + 140 * PS for t in gated] + [t + period / 2 + 140 * PS for t in gated]
        if extra_gated:
            gclk += [rises[k] + 140 * PS for k in range(cycles) if state[k] == 2]
            gclk += [rises[k] + period / 2 + 140 * PS for k in range(cycles) if state[k] == 2]
        table["gclk"] = square(self.grid, gclk)
        code = at({0}, 300 * PS, False)
        taken = [] if stuck_code else at({4}, 200 * PS, False)
        for bit in range(div8_gate.CODE_BITS):
            table[f"d{bit}"] = square(self.grid, code)
            table[f"q{bit}"] = square(self.grid, taken)
        self.table = table


class Div8Gate(unittest.TestCase):
    def test_states(self):
        counter = Counter(first_state=5)
        states, rises = div8_gate.states_before_edges(counter.table, VDD)
        self.assertEqual(states[0], wave.JOHNSON[5])
        self.assertEqual(states[1], wave.JOHNSON[6])
        self.assertEqual(wave.recovery(states), 0)

    def test_windows_known(self):
        counter = Counter(first_state=5)
        figures, starts = div8_gate.judge_full(counter.table, counter.period, VDD, 0)
        self.assertGreaterEqual(len(starts), 3)
        self.assertEqual(set(figures["gated"]), {1})
        setup, hold = wave.worst_margins(figures["sample"])
        self.assertAlmostEqual(setup / PS, 470, delta=1)
        self.assertAlmostEqual(hold / PS, 530, delta=1)
        setup, hold = wave.worst_margins(figures["load"])
        self.assertAlmostEqual(setup / PS, 420, delta=1)
        self.assertAlmostEqual(hold / PS, 580, delta=1)
        self.assertAlmostEqual(max(figures["gate_delay"]) / PS, 90, delta=1)
        self.assertEqual(figures["code_errors"], 0)

    def test_extra_gated_edge_counted(self):
        counter = Counter(first_state=5, extra_gated=True)
        figures, _ = div8_gate.judge_full(counter.table, counter.period, VDD, 0)
        self.assertEqual(set(figures["gated"]), {2})

    def test_code_not_taken(self):
        counter = Counter(first_state=5, stuck_code=True)
        figures, _ = div8_gate.judge_full(counter.table, counter.period, VDD, 0)
        self.assertGreater(figures["code_errors"], 0)

    def test_missing_vector(self):
        counter = Counter(first_state=5)
        del counter.table["sample"]
        with self.assertRaises(KeyError):
            div8_gate.judge_full(counter.table, counter.period, VDD, 0)

    def test_too_few_updates(self):
        counter = Counter(first_state=5, cycles=9)
        with self.assertRaises(wave.WaveError):
            div8_gate.judge_full(counter.table, counter.period, VDD, 0)

    def test_update_edges(self):
        self.assertEqual(div8_gate.update_edges([1.0, 2.0, 3.0], [2.1], 1.0), [1])
        with self.assertRaises(wave.WaveError):
            div8_gate.update_edges([1.0, 2.0, 3.0], [2.7], 1.0)


class SaffJudge(unittest.TestCase):
    edge = saff.EDGE * saff.PERIOD + 200 * PS

    def table(self, q_delay, d_time):
        period = saff.PERIOD
        grid = [k * 1e-12 for k in range(int((saff.EDGE + 1.5) * period / 1e-12))]
        rises = [k * period + 200 * PS for k in range(1, saff.EDGE + 1)]
        clk = rises + [t + period / 2 for t in rises]
        table = {"time": grid, "gclk": square(grid, clk), "d360": square(grid, [d_time])}
        edge = rises[-1]
        q = [] if q_delay is None else [edge + q_delay]
        table["q"] = square(grid, q)
        table["qb"] = square(grid, [t + 20 * PS for t in q], start=1)
        return table, edge

    def test_decides_one(self):
        table, edge = self.table(200 * PS, self.edge - 30 * PS)
        result = saff.judge(table, VDD)
        self.assertEqual(result["decision"], 1)
        self.assertAlmostEqual(result["d_pin"] / PS, -30, delta=0.5)
        # qb falls 20 ps after q rises, and clk-to-q is the later of the two
        self.assertAlmostEqual(result["clk_to_q"] / PS, 220, delta=1)
        self.assertTrue(result["resolved"])

    def test_decides_zero(self):
        table, edge = self.table(None, self.edge + 40 * PS)
        result = saff.judge(table, VDD)
        self.assertEqual(result["decision"], 0)
        self.assertAlmostEqual(result["d_pin"] / PS, 40, delta=0.5)
        self.assertIsNone(result["clk_to_q"])

    def test_unsettled(self):
        table, edge = self.table(None, self.edge + 40 * PS)
        mid = [k for k, t in enumerate(table["time"]) if t > edge + 0.3 * saff.PERIOD]
        for k in mid:
            table["q"][k] = 0.5 * VDD
        with self.assertRaises(wave.WaveError):
            saff.judge(table, VDD)

    def test_missing_gclk_edges(self):
        table, edge = self.table(200 * PS, 0)
        table["gclk"] = [0.0] * len(table["time"])
        with self.assertRaises(wave.WaveError):
            saff.judge(table, VDD)


if __name__ == "__main__":
    unittest.main()
