import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "model"))

import loop_design  # noqa: E402
import run_loop  # noqa: E402

FREF = 50e6

MODEL_SOURCES = list(run_loop.SOURCES)

SHORT_PARAMS = """\
ref_mhz 50
ratio 12
target_mhz 600
operating_stages 5
operating_rings 6
step_ps 30
div_delay_ps 150
start_delay_ps 200
retime_delay_ps 60
tdc_settle_ps 2500
update_delay_ps 2000
dco 5 6 523.2 0.6
"""


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


class PlantTest(unittest.TestCase):

    def test_plant_gain(self):
        self.assertAlmostEqual(loop_design.plant_gain(0.6e6, 30e-12, 600e6, FREF), 2 / 3, places=9)
        self.assertAlmostEqual(loop_design.plant_gain(0.6e6, 15e-12, 400e6, FREF), 2.0, places=9)

    def test_plant_gain_rejects_zero(self):
        with self.assertRaises(loop_design.DesignError):
            loop_design.plant_gain(0.6e6, 0.0, 600e6, FREF)

    def test_update_fraction(self):
        self.assertAlmostEqual(loop_design.update_fraction(FREF, 2.5e-9, 2e-9), 0.225, places=9)
        self.assertAlmostEqual(loop_design.update_fraction(FREF, 1e-9, 0.0), 0.05, places=9)
        with self.assertRaises(loop_design.DesignError):
            loop_design.update_fraction(FREF, 2.5e-9, 25e-9)


class ResponseTest(unittest.TestCase):

    def test_first_order_bandwidth(self):
        # T = k / (z - 1 + k): |T| = 1/sqrt(2) where cos(wT) = (1 + (1-k)^2 - 2k^2) / (2 (1-k))
        k = 0.2
        expected = math.acos((1 + (1 - k) ** 2 - 2 * k * k) / (2 * (1 - k))) / (2 * math.pi) * FREF
        bandwidth, peaking = loop_design.bandwidth_peaking(k, 0.0, 0.0, FREF, latency=0)
        self.assertAlmostEqual(bandwidth / expected, 1.0, delta=0.003)
        self.assertLess(peaking, 0.01)

    def test_latency_lowers_margin(self):
        # with a whole cycle of latency, KpG = 0.6 peaks; with none it does not
        self.assertGreater(loop_design.bandwidth_peaking(0.6, 0.0, 1.0, FREF, latency=0)[1], 1.0)
        self.assertLess(loop_design.bandwidth_peaking(0.6, 0.0, 0.0, FREF, latency=0)[1], 0.01)
        self.assertGreater(loop_design.bandwidth_peaking(0.6, 0.0, 0.0, FREF, latency=1)[1], 1.0)

    def test_read_latency_limit(self):
        # a code update a whole period late gives z^3 - z^2 + KpG, stable up to KpG = (sqrt 5 - 1) / 2,
        # and z^2 - z + KpG without the read latency, stable up to 1
        limit = (math.sqrt(5) - 1) / 2
        self.assertTrue(loop_design.is_stable(0.99 * limit, 0.0, 1.0, latency=1))
        self.assertFalse(loop_design.is_stable(1.01 * limit, 0.0, 1.0, latency=1))
        self.assertTrue(loop_design.is_stable(0.9, 0.0, 1.0, latency=0))
        self.assertEqual(list(loop_design.characteristic(0.3, 0.0, 1.0)), [1.0, -1.0, 0.0, 0.3])
        self.assertEqual(list(loop_design.characteristic(0.3, 0.0, 1.0, latency=0)), [1.0, -1.0, 0.3])

    def test_unstable_loop_fails(self):
        with self.assertRaises(loop_design.DesignError):
            loop_design.bandwidth_peaking(1.2, 0.0, 1.0, FREF)

    def test_damping_real_pair(self):
        # poles at 0.9 and 0.8 with no latency: z^2 - 1.7 z + 0.72
        s1, s2 = math.log(0.9), math.log(0.8)
        expected = -(s1 + s2) / (2 * math.sqrt(s1 * s2))
        self.assertAlmostEqual(loop_design.damping(0.28, 0.02, 0.0, FREF, latency=0), expected, places=6)

    def test_damping_complex_pair(self):
        # poles at 0.9 +/- 0.1j: z^2 - 1.8 z + 0.82
        s = complex(math.log(abs(0.9 + 0.1j)), math.atan2(0.1, 0.9))
        self.assertAlmostEqual(loop_design.damping(0.18, 0.02, 0.0, FREF, latency=0), -s.real / abs(s), places=6)

    def test_default_latency_is_a_whole_period(self):
        self.assertEqual(loop_design.bandwidth_peaking(0.17, 0.17 / 128, 0.19, FREF),
                         loop_design.bandwidth_peaking(0.17, 0.17 / 128, 0.19, FREF, latency=1))
        self.assertNotAlmostEqual(loop_design.bandwidth_peaking(0.17, 0.17 / 128, 0.19, FREF)[0],
                                  loop_design.bandwidth_peaking(0.17, 0.17 / 128, 0.19, FREF, latency=0)[0], delta=1e5)


class DesignTest(unittest.TestCase):

    def test_tracking_meets_targets(self):
        kpg, kig = loop_design.tracking(2.0e6, 0.19, FREF)
        bandwidth, peaking = loop_design.bandwidth_peaking(kpg, kig, 0.19, FREF)
        self.assertAlmostEqual(bandwidth / 2.0e6, 1.0, delta=0.005)
        self.assertAlmostEqual(peaking, 0.67, delta=0.02)
        self.assertAlmostEqual(kpg, 0.159, delta=0.003)
        self.assertEqual(kig, kpg / 64)
        self.assertGreaterEqual(loop_design.damping(0.75 * kpg, 0.75 * kig, 0.19, FREF), 1.0)

    def test_plan_products(self):
        bandwidth, peaking = loop_design.bandwidth_peaking(0.17, 0.17 / 128, 0.18, FREF)
        self.assertAlmostEqual(bandwidth / 1e6, 2.1, delta=0.02)
        self.assertAlmostEqual(peaking, 0.34, delta=0.02)

    def test_scale_gains(self):
        self.assertEqual(loop_design.scale_gains(0, 2), (0.25, 0.25 / 64))
        self.assertEqual(loop_design.scale_gains(4, 0), (1.5, 1.5 / 64))
        self.assertEqual(loop_design.scale_gains(2, 0), (1.25, 1.25 / 64))
        self.assertEqual(loop_design.scale_gains(0, 2, fast=True), (0.5, 0.5 / 32))
        self.assertEqual(loop_design.scale_gains(4, 5, fast=True), (0.09375, 0.09375 / 32))
        self.assertEqual(loop_design.scale_gains(7, 7), (1.875 / 128, 1.875 / 128 / 64))

    def test_scale_gains_refuses_other_codes(self):
        for mantissa, exponent in ((8, 0), (-1, 0), (0, 8), (1.5, 0), (True, 0), (0, "2")):
            with self.subTest((mantissa, exponent)), self.assertRaises(loop_design.DesignError):
                loop_design.scale_gains(mantissa, exponent)

    def test_nearest_scale(self):
        self.assertEqual(loop_design.nearest_scale(0.25), (0, 2))
        self.assertEqual(loop_design.nearest_scale(0.26), (0, 2))
        self.assertEqual(loop_design.nearest_scale(0.275), (1, 2))
        self.assertEqual(loop_design.nearest_scale(1.5), (4, 0))
        self.assertEqual(loop_design.nearest_scale(0.17 / 0.65), (0, 2))
        for mantissa in range(8):
            for exponent in range(8):
                kp, _ = loop_design.scale_gains(mantissa, exponent)
                self.assertEqual(loop_design.nearest_scale(kp), (mantissa, exponent))

    def test_nearest_scale_outside_the_range(self):
        for kp in (2.0, 0.007, 0.0, -0.25, math.nan, "x", None):
            with self.subTest(kp), self.assertRaises(loop_design.DesignError):
                loop_design.nearest_scale(kp)

    def test_untrimmed_fast_gear(self):
        kp, ki = loop_design.scale_gains(*loop_design.UNTRIMMED, fast=True)
        self.assertAlmostEqual(kp * loop_design.G_MAX, 0.4125, places=9)
        self.assertLess(kp * loop_design.G_MAX, loop_design.FAST_KPG_MAX)
        self.assertTrue(loop_design.is_stable(kp * loop_design.G_MAX, ki * loop_design.G_MAX, 0.19))

    def test_trimmed_sweep(self):
        kpg, _ = loop_design.tracking(2.0e6, 0.19, FREF)
        rows = loop_design.sweep(kpg, 0.19, FREF)
        self.assertEqual(len(rows), 3 * len(loop_design.SWEEP_GAINS))
        self.assertGreaterEqual(min(row["damping"] for row in rows), 1.0)
        self.assertGreater(min(row["bandwidth"] for row in rows), 1.0e6)
        self.assertLess(max(row["bandwidth"] for row in rows), 4.0e6)
        self.assertLess(max(row["peaking"] for row in rows), 0.9)
        fast = loop_design.sweep(kpg, 0.19, FREF, fast=True)
        self.assertLess(max(row["kpg"] for row in fast), loop_design.FAST_KPG_MAX)

    def test_design_script(self):
        done = subprocess.run([sys.executable, str(ROOT / "model/loop_design.py")], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("track_bw_mhz = 2.000", done.stdout)
        self.assertIn("untrimmed_fast_kpg_max = 0.4125", done.stdout)


class ParamsTest(unittest.TestCase):

    def test_guesses_file(self):
        params = run_loop.read_params(CASES / "model_guesses.params")
        self.assertEqual(len(params["dco"]), 18)
        self.assertEqual(params["dco"][(5, 6)], (523.2, 0.6))

    def test_missing_file(self):
        with self.assertRaises(run_loop.ModelError):
            run_loop.read_params(ROOT / "model/absent.params")

    def test_garbled_files(self):
        cases = {
            "unknown key": SHORT_PARAMS + "stray_ps 3\n",
            "short dco line": SHORT_PARAMS + "dco 5 5 423.2\n",
            "bad stage count": SHORT_PARAMS + "dco 4 5 423.2 0.6\n",
            "no value": SHORT_PARAMS.replace("step_ps 30", "step_ps thirty"),
            "missing scalar": SHORT_PARAMS.replace("div_delay_ps 150\n", ""),
            "no operating line": SHORT_PARAMS.replace("dco 5 6", "dco 5 5"),
        }
        with tempfile.TemporaryDirectory() as folder:
            for name, text in cases.items():
                with self.subTest(name), self.assertRaises(run_loop.ModelError):
                    run_loop.read_params(write(folder, "case.params", text))

    def test_preset_word(self):
        self.assertEqual(run_loop.preset_word(523.2, 0.6, 600.0), 2048)
        self.assertEqual(run_loop.preset_word(523.2, 0.6, 523.2 + 0.6 * 100.5), 1608)
        with self.assertRaises(run_loop.ModelError):
            run_loop.preset_word(523.2, 0.6, 700.0)

    def test_reference_shift(self):
        with tempfile.TemporaryDirectory() as folder:
            params = run_loop.read_params(write(folder, "short.params", SHORT_PARAMS))
        self.assertAlmostEqual(run_loop.reference_shift(params, 2048, 300.0), 50.0, places=6)
        self.assertAlmostEqual(run_loop.reference_shift(params, 2048, -300.0), 650.0, places=6)


class FunctionsTest(unittest.TestCase):

    def test_write_params_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            params = run_loop.read_params(write(folder, "short.params", SHORT_PARAMS))
            params["step_ps"] = 27.123456
            again = run_loop.write_params(Path(folder) / "again.params", params)
        self.assertEqual(again, params)

    def test_write_params_refuses_gaps(self):
        with tempfile.TemporaryDirectory() as folder:
            params = run_loop.read_params(write(folder, "short.params", SHORT_PARAMS))
            for name, change in (("missing", {"step_ps": None}), ("not finite", {"step_ps": math.nan}),
                                 ("no line", {"dco": {}})):
                broken = dict(params, **change)
                if change.get("step_ps", 0) is None:
                    del broken["step_ps"]
                with self.subTest(name), self.assertRaises(run_loop.ModelError):
                    run_loop.write_params(Path(folder) / "broken.params", broken)

    def test_design_at_typical_guesses(self):
        gains = run_loop.design(run_loop.read_params(CASES / "model_guesses.params"))
        self.assertAlmostEqual(gains["gain"], 2 / 3, places=9)
        self.assertAlmostEqual(gains["alpha"], (2.5e-9 + 2e-9) * FREF, places=9)
        # Kp of 0.159 / (2/3) = 0.239 is nearest to 1.875 2^-3
        self.assertEqual((gains["mantissa"], gains["exponent"]), (7, 3))
        self.assertAlmostEqual(gains["kpg"], 0.234375 * 2 / 3, places=9)
        self.assertAlmostEqual(gains["kig"], 0.234375 * 2 / 3 / 64, places=9)

    def test_design_scales_with_gain(self):
        # half the DCO gain doubles Kp, one exponent step down
        with tempfile.TemporaryDirectory() as folder:
            params = run_loop.read_params(write(folder, "half.params", SHORT_PARAMS.replace("523.2 0.6", "523.2 0.3")))
        gains = run_loop.design(params)
        self.assertEqual((gains["mantissa"], gains["exponent"]), (7, 2))
        self.assertAlmostEqual(gains["kpg"], 0.46875 / 3, places=9)

    def test_design_refuses_wrong_ratio(self):
        with tempfile.TemporaryDirectory() as folder:
            params = run_loop.read_params(write(folder, "bad.params", SHORT_PARAMS.replace("ratio 12", "ratio 11")))
        with self.assertRaises(run_loop.ModelError):
            run_loop.design(params)

    def test_logic_plusargs(self):
        params = run_loop.read_params(CASES / "model_guesses.params")
        arguments = run_loop.logic_plusargs(params, run_loop.design(params), 2048, 2)
        self.assertEqual(arguments, {"fine": 2048, "rings": 6, "stages": 5, "mantissa": 7, "exponent": 3,
                                     "hold_edges": 2, "acquire": 0})


class MeasureTest(unittest.TestCase):

    def run_text(self, values, done=True):
        lines = [f"cycle {index} error_ps {value:.3f} word 2048 fine 128" for index, value in enumerate(values, 1)]
        if done:
            lines.append(f"done {len(values)}")
        return "\n".join(lines) + "\n"

    def test_parse(self):
        self.assertEqual(run_loop.parse_run(self.run_text([300.0, -20.5, 1.0])), [300.0, -20.5, 1.0])

    def test_parse_cycles(self):
        text = self.run_text([300.0, -20.5]).replace("word 2048 fine 128\ncycle 2", "word 2050 fine 129\ncycle 2")
        self.assertEqual(run_loop.parse_cycles(text), [(300.0, 2050, 129), (-20.5, 2048, 128)])

    def test_parse_failures(self):
        good = self.run_text([300.0, 200.0, 100.0])
        cases = {
            "empty": "",
            "no end line": self.run_text([300.0, 200.0], done=False),
            "short end count": good.replace("done 3", "done 2"),
            "missing cycle": good.replace("cycle 2 error_ps 200.000 word 2048 fine 128\n", ""),
            "truncated line": good.replace("cycle 2 error_ps 200.000 word 2048 fine 128", "cycle 2 error_ps 200.0"),
            "not a number": good.replace("error_ps 200.000", "error_ps nan"),
        }
        for name, text in cases.items():
            with self.subTest(name), self.assertRaises(run_loop.ModelError):
                run_loop.parse_run(text)

    def test_settling_cycle(self):
        self.assertEqual(run_loop.settling_cycle([300, 200, 100, 160, 50, 20], 150), 5)
        self.assertEqual(run_loop.settling_cycle([300, -200, -100, -160, -50, 20], 150), 5)
        self.assertEqual(run_loop.settling_cycle([10, 20, 30], 150), 1)
        with self.assertRaises(run_loop.ModelError):
            run_loop.settling_cycle([100, 50, 151], 150)

    def test_lock_error_both_orders(self):
        errors = [300.0, 100.0, 10.0, -40.0, 20.0]
        self.assertEqual(run_loop.lock_error(errors, 3, 3), 40.0)
        self.assertEqual(run_loop.lock_error(errors[:2] + errors[2:][::-1], 3, 3), 40.0)
        self.assertEqual(run_loop.lock_error([300.0, 100.0, 10.0, 40.0, -20.0], 3, 3), 40.0)

    def test_lock_error_window(self):
        with self.assertRaises(run_loop.ModelError):
            run_loop.lock_error([1.0, 2.0], 3, 1)
        with self.assertRaises(run_loop.ModelError):
            run_loop.lock_error([300.0, 200.0, 10.0, 5.0], 3, 3)


CAPTURE_BENCH = """`timescale 1ps/1fs
module capture_tb;
    logic ref_clk = 0, div = 0, dco_clk = 0, hold = 0;
    logic [7:0] therm;
    logic tlead;
    logic [4:0] coarse;
    logic done;
    pfd_tdc_model detector (.ref_clk(ref_clk), .div(div), .dco_clk(dco_clk), .hold(hold), .therm(therm),
                            .tlead(tlead), .coarse(coarse), .done(done));
    initial begin
        #10000 ref_clk = 1; #1000 ref_clk = 0;
        #19000 ref_clk = 1; #1000 ref_clk = 0;
        #19000 ref_clk = 1; #1000 ref_clk = 0;
    end
    initial begin
        #30300 div = 1; #1000 div = 0;
        #18400 div = 1; #1000 div = 0;
    end
    always @(posedge done) if ($time > 0) $display("read %0t %0d %0d", $time, therm, tlead);
    initial #60000 $finish;
endmodule
"""


class CaptureTest(unittest.TestCase):
    """The model's capture register and done edge against the second edge of each comparison."""

    def test_result_is_read_on_the_done_edge(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "capture_tb.sv"
            source.write_text(CAPTURE_BENCH)
            program = Path(folder) / "capture_tb.vvp"
            subprocess.run(["iverilog", "-g2012", "-s", "capture_tb", "-o", str(program),
                            str(ROOT / "model/model_params.sv"), str(ROOT / "model/pfd_tdc_model.sv"), str(source)],
                           check=True, capture_output=True)
            done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
        reads = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("read")]
        # 300 ps late then 300 ps early, 10 steps each at the default 30 ps, each read on a done edge
        # 2.5 ns after its second edge (30.3 and 50.0 ns)
        self.assertEqual(reads, [["32800000", "255", "1"], ["52500000", "255", "0"]])


class ModelRunTest(unittest.TestCase):
    """Builds the model and runs it briefly from the typical parameters."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.vvp = Path(cls.folder.name) / "loop_tb.vvp"
        subprocess.run(["iverilog", "-g2012", "-s", "loop_tb", "-o", str(cls.vvp)] + MODEL_SOURCES,
                       cwd=ROOT, check=True, capture_output=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_model(self, params, shift_ps, cycles=6):
        command = ["vvp", "-n", str(self.vvp), f"+params={params}", "+fine=2048", "+rings=6", "+stages=5",
                   "+mantissa=0", "+exponent=2", f"+ref_shift_ps={shift_ps}", f"+cycles={cycles}"]
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    def test_late_start_is_corrected(self):
        done = self.run_model(CASES / "model_guesses.params", 50.0)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        errors = run_loop.parse_run(done.stdout)
        self.assertAlmostEqual(errors[0], 300.0, delta=1.0)
        # the first sample is dropped and its answer comes a done edge later, so three cycles run on the preset
        self.assertAlmostEqual(errors[1], errors[0], delta=1.0)
        self.assertAlmostEqual(errors[2], errors[0], delta=1.0)
        self.assertLess(errors[3], errors[2] - 15.0)
        self.assertLess(errors[5], errors[3])

    def test_early_start_is_corrected(self):
        done = self.run_model(CASES / "model_guesses.params", 650.0)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        errors = run_loop.parse_run(done.stdout)
        self.assertAlmostEqual(errors[0], -300.0, delta=1.0)
        self.assertAlmostEqual(errors[2], errors[0], delta=1.0)
        self.assertGreater(errors[3], errors[2] + 15.0)

    def test_short_code_path_reaches_the_dco_at_its_start(self):
        # a code path shorter than the restart leaves the time-zero preset as the only code change
        params = ROOT / "tests/cases/fitted_timing.params"
        command = ["vvp", "-n", str(self.vvp), f"+params={params}", "+fine=2107", "+rings=5", "+stages=5",
                   "+mantissa=6", "+exponent=3", "+ref_shift_ps=714.4", "+cycles=4"]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        errors = run_loop.parse_run(done.stdout)
        self.assertAlmostEqual(errors[0], 300.0, delta=2.0)

    def test_garbled_params_stop_the_model(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "bad.params", SHORT_PARAMS + "stray_ps 3\n")
            done = self.run_model(path, 50.0)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("done", done.stdout)


if __name__ == "__main__":
    unittest.main()
