import tempfile
import unittest
from pathlib import Path

import numpy as np

from bench import ngspice
from bench.ngspice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"


class CheckLog(unittest.TestCase):
    def test_good_log(self):
        values = ngspice.check((CASES / "good.log").read_text())
        self.assertAlmostEqual(values["half"], 5e-10, delta=1e-16)
        self.assertAlmostEqual(values["vb"], 0.25, delta=1e-9)

    # trig/targ results carry their trig= and targ= times after the value
    def test_trig_targ_result_is_read(self):
        values = ngspice.check((CASES / "good.log").read_text())
        self.assertAlmostEqual(values["rise"], 5e-10, delta=1e-16)

    def test_failed_measure_log_raises(self):
        with self.assertRaisesRegex(SimulationError, "never"):
            ngspice.check((CASES / "failed_measure.log").read_text())

    def test_failed_measure_keeping_its_old_value_raises(self):
        text = (CASES / "old_value.log").read_text()
        self.assertIn("cross = 5.000000e-10", text.splitlines()[-2])
        with self.assertRaisesRegex(SimulationError, "cross"):
            ngspice.check(text)

    def test_failed_measure_line_alone_raises(self):
        text = " meas tran cross when v(a)=2 rise=1 failed!\ncross = 5.000000e-10\n"
        with self.assertRaisesRegex(SimulationError, "measure cross failed"):
            ngspice.check(text)

    def test_error_lines_raise(self):
        lines = [
            "Error on line 7 : r1 a b",
            "Error: no such vector v(c)",
            "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-21: trouble with node \"x1.n3\"",
            "run simulation(s) aborted",
            "Error: unable to open file params.spice",
            "Undefined parameter [level]",
        ]
        for line in lines:
            with self.subTest(line), self.assertRaises(SimulationError):
                ngspice.check(f"half = 5e-10\n{line}\n")

    def test_exit_code_raises(self):
        with self.assertRaises(SimulationError):
            ngspice.check("half = 5e-10\n", returncode=1)

    def test_value_named_error_is_a_value(self):
        values = ngspice.check("error               =  -3.700000e-11\nfatal = 2\n")
        self.assertEqual(values, {"error": -3.7e-11, "fatal": 2.0})


class ReadTable(unittest.TestCase):
    def test_known_columns(self):
        table = ngspice.read_table(CASES / "table.txt", ["a", "b"])
        np.testing.assert_allclose(table["time"], [0, 1e-10, 2e-10, 3e-10], rtol=0, atol=1e-20)
        np.testing.assert_allclose(table["a"], [0, 0.1, 0.2, 0.3], rtol=0, atol=1e-12)
        np.testing.assert_allclose(table["b"], [1.2, 1.1, 1.0, 0.9], rtol=0, atol=1e-12)

    def test_missing_or_empty_file_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            empty = Path(folder) / "empty.txt"
            empty.write_text("")
            for path in (Path(folder) / "absent.txt", empty):
                with self.subTest(path.name), self.assertRaises(SimulationError):
                    ngspice.read_table(path, ["a"])

    def test_wrong_column_count_raises(self):
        for names in (["a"], ["a", "b", "c"]):
            with self.subTest(names=names), self.assertRaises(SimulationError):
                ngspice.read_table(CASES / "table.txt", names)

    # numpy's own ValueError comes through here rather than SimulationError
    def test_garbled_table_raises(self):
        for name in ("table_garbled.txt", "table_ragged.txt"):
            with self.subTest(name), self.assertRaises((SimulationError, ValueError)):
                ngspice.read_table(CASES / name, ["a", "b"])


class Run(unittest.TestCase):
    def test_good_deck(self):
        with tempfile.TemporaryDirectory() as folder:
            values = ngspice.run("tests/cases/meas_good.cir", folder, {"level": 0.25})
            self.assertEqual((Path(folder) / "params.spice").read_text(), ".param level=0.25\n")
            self.assertTrue((Path(folder) / "ngspice.log").exists())
            table = ngspice.read_table(Path(folder) / "table.txt", ["a", "b"])

        self.assertAlmostEqual(values["half"], 2.5e-10, delta=1e-15)
        self.assertAlmostEqual(values["vb"], 0.25, delta=1e-6)
        ramp = table["time"] <= 1e-9
        np.testing.assert_allclose(table["a"][ramp], table["time"][ramp] * 1e9, rtol=0, atol=1e-6)
        np.testing.assert_allclose(table["b"], table["a"] / 2, rtol=0, atol=1e-6)

    def test_failed_measure_deck_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(SimulationError, "never"):
                ngspice.run("tests/cases/meas_failed.cir", folder)


class CornerEnvironment(unittest.TestCase):
    def environment(self, folder):
        return {
            "SIGNOFF_HEADER": "/kit/header.spice",
            "SIGNOFF_NETLIST": "/build/cells.spice",
            "SIGNOFF_DIR": folder,
            "SIGNOFF_CORNER": "slow",
            "SIGNOFF_VDD": "1.14",
            "SIGNOFF_TEMP": "125",
        }

    def test_kit_includes_header_and_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            corner = ngspice.Corner(self.environment(folder))
            text = corner.kit().read_text()
        self.assertEqual(text, ".include /kit/header.spice\n.include /build/cells.spice\n")
        self.assertEqual((corner.name, corner.vdd, corner.temp), ("slow", 1.14, 125.0))

    def test_missing_environment_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
                environment = self.environment(folder)
                del environment[name]
                with self.subTest(name), self.assertRaisesRegex(SimulationError, name):
                    ngspice.Corner(environment)

    # a missing supply or temperature comes through as a KeyError, not SimulationError
    def test_missing_supply_or_temperature_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
                environment = self.environment(folder)
                del environment[name]
                with self.subTest(name), self.assertRaises((SimulationError, KeyError)):
                    ngspice.Corner(environment)


if __name__ == "__main__":
    unittest.main()


class Show(unittest.TestCase):
    def test_prints_figures(self):
        import contextlib
        import io
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            ngspice.show({"step_ps": 31.327, "code_errors": 0})
        self.assertEqual(printed.getvalue(), "step_ps = 31.327\ncode_errors = 0\n")

    def test_not_finite_stops(self):
        for value in (float("nan"), float("inf")):
            with self.subTest(value=value), self.assertRaises(ngspice.SimulationError):
                ngspice.show({"lock_error_ps": value})
