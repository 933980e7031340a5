import unittest
from pathlib import Path

from bench import times

CASES = Path(__file__).parent / "cases"


class TimesTest(unittest.TestCase):
    def test_check_seconds(self):
        rows = times.check_seconds(CASES / "times/report.json")
        self.assertEqual(rows, [("lock", 0.0), ("spec", 2712.4), ("faults", 611.0)])

    def test_bench_minutes(self):
        rows = times.bench_minutes(CASES / "times")
        self.assertIn(("dco", "typ", "minutes", 16.9), rows)
        self.assertIn(("loop", "slow", "corner_minutes", 38.5), rows)
        self.assertIn(("loop", "slow", "fit_minutes", 4.25), rows)
        self.assertEqual(len(rows), 4)

    def test_longest_bench(self):
        rows = [("dco", "typ", "minutes", 16.9), ("loop", "slow", "fit_minutes", 40.0),
                ("loop", "slow", "corner_minutes", 38.5), ("tdc", "fast", "minutes", 20.0)]
        self.assertEqual(times.longest_bench(rows), ("loop", "slow", 38.5))
        self.assertEqual(times.longest_bench(list(reversed(rows))), ("loop", "slow", 38.5))
        self.assertEqual(times.longest_bench(rows[:1] + rows[3:]), ("tdc", "fast", 20.0))
        with self.assertRaises(ValueError):
            times.longest_bench([("loop", "slow", "fit_minutes", 4.0)])

    def test_missing_seconds_fail(self):
        with self.assertRaises(ValueError):
            times.check_seconds(CASES / "times_no_seconds.json")

    def test_missing_report_fails(self):
        with self.assertRaises(OSError):
            times.check_seconds(CASES / "times/none.json")
        with self.assertRaises(ValueError):
            times.main([])


if __name__ == "__main__":
    unittest.main()
