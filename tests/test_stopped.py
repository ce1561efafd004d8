import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import core_deck  # noqa: E402
import periph_wave as wave  # noqa: E402
import stopped  # noqa: E402
from tests.test_jump import jump_table, wave_from  # noqa: E402

VDD = 1.8
PS = 1e-12
STOP = 40e-9
STOPS = ((6, "high", STOP), (13, "low", STOP))


def divider_table(skip_at=None, glitch=False, step=10 * PS):
    """Ideal divider outputs around two short stops; skip_at drops one state after that edge."""
    edges = core_deck.clock_edges(stopped.FREQUENCY, stopped.DUTY, 40, STOPS)
    stop = edges[-1][1] + 0.5e-9
    state = core_deck.START_STATE
    loop, load, sample, gclk = [], [], [], []
    for number, (rise, fall) in enumerate(edges, start=1):
        state = (state + (2 if number == skip_at else 1)) % 8
        if state == 0:
            loop.append(rise + 100 * PS)
        if state == 4:
            loop.append(rise + 100 * PS)
            load.append(fall + 80 * PS)
        if state == 3:
            load.append(fall + 80 * PS)
        if state == 6:
            sample.append(fall + 80 * PS)
        if state == 7:
            sample.append(fall + 80 * PS)
            gclk += [rise + 140 * PS, fall + 140 * PS]
    # S5 at the start: clk_loop low, windows closed
    table = {}
    grid, table["clk"] = wave_from([t for pair in edges for t in pair], stop, step=step)
    table["time"] = grid
    table["clk_loop"] = wave_from(loop + ([edges[5][0] + 5e-9, edges[5][0] + 6e-9] if glitch else []),
                                  stop, step=step)[1]
    table["load"] = wave_from(load, stop, step=step)[1]
    table["sample"] = wave_from(sample, stop, step=step)[1]
    table["gclk"] = wave_from(gclk, stop, step=step)[1]
    lclk = [t + 30 * PS for pair in edges for t in pair]
    table["lclk"] = wave_from(lclk, stop, step=step)[1]
    for index, name in enumerate(core_deck.PHASES):
        table[name] = wave_from([t + 0.2e-9 * index for t in lclk], stop, step=step)[1]
    return table, edges


class StopJudge(unittest.TestCase):
    def test_clean(self):
        table, edges = divider_table()
        found = stopped.judge_stop(table, VDD, edges, STOPS)
        self.assertEqual(found["edges_in_stop"], 0)
        self.assertEqual(set(found["counts"]), {8})
        self.assertEqual(set(found["gated"]), {1})
        setup, hold = wave.worst_margins(found["load"])
        period = 1 / stopped.FREQUENCY
        self.assertAlmostEqual(setup / PS, period / 2 / PS - 80, delta=2)
        self.assertAlmostEqual(hold / PS, period / 2 / PS + 80, delta=2)

    def test_glitch_in_stop(self):
        table, edges = divider_table(glitch=True)
        with self.assertRaises(wave.WaveError):
            stopped.judge_stop(table, VDD, edges, STOPS)

    def test_lost_state(self):
        table, edges = divider_table(skip_at=8)
        with self.assertRaises(wave.WaveError):
            stopped.judge_stop(table, VDD, edges, STOPS)

    def test_missing_vector(self):
        table, edges = divider_table()
        del table["gclk"]
        with self.assertRaises(KeyError):
            stopped.judge_stop(table, VDD, edges, STOPS)


class Spans(unittest.TestCase):
    def test_stop_spans(self):
        edges = core_deck.clock_edges(500e6, 0.5, 20, STOPS)
        spans = stopped.stop_spans(edges, STOPS)
        self.assertEqual([level for _, _, level in spans], ["high", "low"])
        self.assertAlmostEqual(spans[0][1] - spans[0][0], STOP + 1e-9)
        self.assertAlmostEqual(spans[1][1] - spans[1][0], STOP + 1e-9)

    def test_power(self):
        table = {"time": [0.0, 1e-6, 2e-6], "i(vdd)": [-1e-6, -3e-6, -1e-6]}
        found = stopped.stopped_power(table, 1.8, [(0.0, 2e-6, "high"), (0.0, 1e-6, "low")])
        self.assertEqual([level for level, _ in found], ["high", "low"])
        self.assertAlmostEqual(found[0][1], 1.8 * 3.2 / 1.4, delta=0.01)
        self.assertGreater(found[0][1], found[1][1])

    def test_power_outside_run(self):
        table = {"time": [0.0, 1e-6], "i(vdd)": [-1e-6, -1e-6]}
        with self.assertRaises(wave.WaveError):
            stopped.stopped_power(table, 1.8, [(0.0, 4e-6, "high")])


class Holds(unittest.TestCase):
    def test_line_events(self):
        edges = core_deck.clock_edges(stopped.FREQUENCY, stopped.DUTY, 60)
        period = 1 / stopped.FREQUENCY
        events, last = stopped.line_events(edges, stopped.HOLD_PHASES)
        self.assertEqual(len(events), 2 * len(stopped.HOLD_PHASES) + 2)
        self.assertEqual([level for _, level in events], [1] + [0, 1] * len(stopped.HOLD_PHASES) + [0])
        self.assertTrue(all(b[0] > a[0] for a, b in zip(events, events[1:])))
        first_hold = edges[core_deck.s0_edge(1) + stopped.POWERUP_CYCLES - 1][0] + 0.55 * period
        self.assertAlmostEqual(events[1][0], first_hold)
        self.assertAlmostEqual(events[2][0] - events[1][0], (stopped.HOLD_CYCLES + 0.02) * period)
        self.assertLessEqual(last, len(edges))

    def test_three_phases_straddle_the_falling_edge(self):
        holds = sorted(fall for fall, _ in stopped.HOLD_PHASES)
        releases = sorted(rise for _, rise in stopped.HOLD_PHASES)
        self.assertEqual(holds, [0.55, 0.56, 0.57])
        self.assertEqual(releases, [0.55, 0.56, 0.57])


class LineJudge(unittest.TestCase):
    """The line run's figures from a stand-in table whose first release is the power-up one."""

    def judge(self, **faults):
        table, en = jump_table(period=1 / stopped.FREQUENCY, **faults)
        return stopped.judge_line(table, VDD, en)

    def test_clean(self):
        found = self.judge()
        self.assertEqual((found["hold_runts"], found["powerup_missing_edges"], found["hold_missing_edges"]),
                         (0, 0, 0))
        self.assertEqual(found["outside_high_half"], 0)
        self.assertTrue(1.0 < found["hold_release_cycles"] < 2.5)

    def test_missing_after_power_up(self):
        found = self.judge(missing_phase="ph270")
        self.assertEqual((found["powerup_missing_edges"], found["hold_missing_edges"]), (2, 0))

    def test_missing_after_a_hold(self):
        found = self.judge(missing_phase="ph90", missing_at=20)
        self.assertEqual((found["powerup_missing_edges"], found["hold_missing_edges"]), (0, 2))

    def test_gate_at_the_fall(self):
        self.assertEqual(self.judge(late_gate=True)["outside_high_half"], 0)

    def test_missing_vector(self):
        table, en = jump_table(period=1 / stopped.FREQUENCY)
        del table["xlgate.pass"]
        with self.assertRaises(KeyError):
            stopped.judge_line(table, VDD, en)

    def test_events_that_do_not_match(self):
        table, en = jump_table(period=1 / stopped.FREQUENCY)
        with self.assertRaises(wave.WaveError):
            stopped.judge_line(table, VDD, en[:2])


if __name__ == "__main__":
    unittest.main()


class PowerUpTest(unittest.TestCase):
    def test_settled_keeps_the_table_from_start(self):
        table = {"time": [0.0, 1.0, 2.0, 3.0], "ph0": [0.0, 1.8, 0.0, 1.8]}
        kept = stopped.settled(table, 1.5)
        self.assertEqual(kept["time"], [2.0, 3.0])
        self.assertEqual(kept["ph0"], [0.0, 1.8])

    def test_settled_fails_outside_the_run(self):
        table = {"time": [0.0, 1.0], "ph0": [0.0, 1.8]}
        with self.assertRaises(wave.WaveError):
            stopped.settled(table, 2.0)
        with self.assertRaises(wave.WaveError):
            stopped.settled(table, -1.0)

    def test_empty_select_ics_clear_the_named_levels(self):
        ics = stopped.empty_select_ics(VDD, ("leaf", "root"))
        self.assertIn("v(xline.xs1.xreg.xa3)=0", ics)
        self.assertIn("v(xline.xs1.xmux.g0)=0", ics)
        self.assertNotIn("v(xline.xs1.xreg.xb0)=0", ics)
        self.assertIn("v(xline.xs2.xreg.xb0)=0", ics)
        self.assertIn("v(xline.xs2.mout)=1.8", ics)
        self.assertNotIn("v(xline.xs2.xreg.xa0)=0", ics)

    def test_empty_select_ics_reject_an_unknown_state(self):
        with self.assertRaises(ValueError):
            stopped.empty_select_ics(VDD, ("leaf", "nothing"))
