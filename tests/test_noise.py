import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from noise import budget

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
NS = 1e-9
ALPHA = 0.2


class Integration(unittest.TestCase):
    def test_white_time_error_integrates_to_its_rms(self):
        level = 1e-30
        freq = budget.grid()
        rms = budget.integrated_rms(freq, np.full_like(freq, level))
        self.assertAlmostEqual(rms, math.sqrt(level * (25e6 - 10e3)), delta=1e-4 * rms)

    def test_slope_integrates_exactly_enough(self):
        # 1/f^2 from 10 kHz to 25 MHz integrates to 1/10k - 1/25M
        freq = budget.grid()
        rms = budget.integrated_rms(freq, 1e-20 / freq ** 2)
        self.assertAlmostEqual(rms ** 2, 1e-20 * (1 / 10e3 - 1 / 25e6), delta=1e-3 * rms ** 2)

    def test_grid_short_of_the_band_fails(self):
        freq = np.geomspace(20e3, 25e6, 100)
        with self.assertRaises(budget.NoiseError):
            budget.integrated_rms(freq, np.ones_like(freq))

    def test_negative_or_missing_density_fails(self):
        freq = budget.grid(points=50)
        for bad in (-1.0, np.nan):
            psd = np.ones_like(freq)
            psd[10] = bad
            with self.assertRaises(budget.NoiseError):
                budget.integrated_rms(freq, psd)


class RingEquation(unittest.TestCase):
    def test_known_value(self):
        # 8/(3*0.75) kT/P VDD/Vchar (f0/df)^2 with P = 5*1.2 V*100 uA and Vchar = 0.25/(2/3)
        expected = 8 / 2.25 * 1.380649e-23 * 300.15 / 6e-4 * 3.2 * 600.0 ** 2
        value = budget.ring_equation(1e6, 600e6, 5, 1.2, 100e-6, 0.35, 27.0)
        self.assertAlmostEqual(value / expected, 1.0, places=6)
        self.assertAlmostEqual(10 * math.log10(value), -105.48, places=1)

    def test_twice_the_current_is_3_db_lower(self):
        one = budget.ring_equation(1e6, 600e6, 5, 1.2, 100e-6, 0.35, 27.0)
        two = budget.ring_equation(1e6, 600e6, 5, 1.2, 200e-6, 0.35, 27.0)
        self.assertAlmostEqual(10 * math.log10(one / two), 3.0103, places=3)

    def test_falls_20_db_a_decade(self):
        values = budget.ring_equation(np.array([1e5, 1e6]), 600e6, 5, 1.2, 100e-6, 0.35, 27.0)
        self.assertAlmostEqual(10 * math.log10(values[0] / values[1]), 20.0, places=6)

    def test_no_overdrive_fails(self):
        with self.assertRaises(budget.NoiseError):
            budget.ring_equation(1e6, 600e6, 5, 1.2, 100e-6, 0.6, 27.0)
        with self.assertRaises(budget.NoiseError):
            budget.ring_equation(1e6, 600e6, 5, 1.2, 0.0, 0.35, 27.0)


class TransferFunctions(unittest.TestCase):
    def setUp(self):
        self.kpg, self.kig = budget.loop_products(ALPHA)

    def test_reference_path_is_low_pass(self):
        low = abs(budget.reference_transfer(1e3, self.kpg, self.kig, ALPHA))
        high = abs(budget.reference_transfer(24e6, self.kpg, self.kig, ALPHA))
        self.assertAlmostEqual(low, 1.0, places=3)
        self.assertLess(high, 0.2)

    def test_dco_path_is_high_pass_of_second_order(self):
        near = abs(budget.dco_transfer(1e3, self.kpg, self.kig, ALPHA))
        decade = abs(budget.dco_transfer(1e4, self.kpg, self.kig, ALPHA))
        far = abs(budget.dco_transfer(24e6, self.kpg, self.kig, ALPHA))
        self.assertLess(near, 1e-3)
        self.assertAlmostEqual(20 * math.log10(decade / near), 40.0, delta=1.0)
        self.assertGreater(far, 0.8)

    def test_paths_add_to_one(self):
        freq = np.geomspace(1e3, 25e6, 20)
        total = (budget.reference_transfer(freq, self.kpg, self.kig, ALPHA)
                 + budget.dco_transfer(freq, self.kpg, self.kig, ALPHA))
        np.testing.assert_allclose(total, 1.0, atol=1e-12)

    def test_designed_bandwidth(self):
        bandwidth, peak = budget.loop_design.bandwidth_peaking(self.kpg, self.kig, ALPHA, 50e6)
        self.assertAlmostEqual(bandwidth / 1e6, 2.0, delta=0.02)
        self.assertAlmostEqual(peak, 0.67, delta=0.02)
        self.assertAlmostEqual(self.kig, self.kpg / 64, places=12)

    def test_transfer_has_the_whole_period_of_latency(self):
        # the same gains without the period of latency give a narrower and flatter loop
        freq = np.geomspace(1e5, 2.5e7, 400)
        with_latency = np.abs(budget.reference_transfer(freq, self.kpg, self.kig, ALPHA))
        without = np.abs(budget.loop_design.closed_loop(self.kpg, self.kig, ALPHA, freq, 50e6, latency=0))
        self.assertGreater(with_latency.max(), without.max())
        self.assertLess(budget.loop_design.bandwidth_peaking(self.kpg, self.kig, ALPHA, 50e6, latency=0)[0],
                        0.85 * budget.loop_design.bandwidth_peaking(self.kpg, self.kig, ALPHA, 50e6)[0])


class Contributors(unittest.TestCase):
    def test_tdc_quantization_over_nyquist_is_a_twelfth_of_the_step(self):
        step = 30 * PS
        freq = np.linspace(1.0, 25e6, 1001)
        rms = budget.integrated_rms(freq, budget.tdc_psd(freq, step), band=(1.0, 25e6))
        self.assertAlmostEqual(rms / (step / math.sqrt(12)), 1.0, places=4)

    def test_shaped_code_is_white_time_error_at_low_offsets(self):
        # first-order shaping cancels the DCO's integration: x = (K_D / (f_out f_R)) q
        kd, fout = 0.73e6, 600e6
        expected = (kd / (fout * 50e6)) ** 2 * (1 / 12) / 25e6
        value = budget.code_psd(np.array([1e3]), kd, fout, 1 / 12, True)[0]
        self.assertAlmostEqual(value / expected, 1.0, places=4)

    def test_unshaped_code_falls_20_db_a_decade(self):
        values = budget.code_psd(np.array([1e3, 1e4]), 0.73e6, 600e6, 1 / 12, False)
        self.assertAlmostEqual(10 * math.log10(values[0] / values[1]), 20.0, places=2)

    def test_variances(self):
        self.assertAlmostEqual(budget.dither_variance(), 255 / 256 / 12)
        self.assertAlmostEqual(budget.fraction_variance(), 1 / 256 / 12)

    def inputs(self, **changes):
        kpg, kig = budget.loop_products(ALPHA)
        values = {"kpg": kpg, "kig": kig, "alpha": ALPHA, "fout": 600e6, "kd": 0.73e6, "step": 30 * PS,
                  "f0": 600e6, "stages": 5, "vdd": 1.19, "current": 300e-6, "vth": 0.35, "temperature": 27.0}
        values.update(changes)
        return values

    def test_twice_the_step_doubles_the_tdc_part_alone(self):
        one = budget.budget(self.inputs())
        two = budget.budget(self.inputs(step=60 * PS))
        self.assertAlmostEqual(two["tdc"] / one["tdc"], 2.0, places=6)
        self.assertAlmostEqual(two["dither"], one["dither"], places=18)

    def test_twice_the_lsb_doubles_the_code_parts(self):
        one = budget.budget(self.inputs())
        two = budget.budget(self.inputs(kd=1.46e6))
        self.assertAlmostEqual(two["dither"] / one["dither"], 2.0, places=6)
        self.assertAlmostEqual(two["dco_quantization"] / one["dco_quantization"], 2.0, places=6)
        self.assertAlmostEqual(two["tdc"], one["tdc"], places=18)

    def test_total_is_root_sum_of_squares(self):
        parts = budget.budget(self.inputs())
        rss = math.sqrt(sum(parts[name] ** 2 for name in ("dither", "dco_quantization", "tdc", "oscillator")))
        self.assertAlmostEqual(parts["total"], rss, places=18)
        self.assertGreater(parts["dither"], parts["dco_quantization"])


class KickedRun(unittest.TestCase):
    period = 1.667 * NS

    def edges(self, count=60):
        return 1 * NS + self.period * np.arange(count)

    def test_phases_crowd_both_crossings(self):
        phases = budget.kick_phases(math.pi)
        self.assertEqual(phases.size, 20)
        self.assertTrue(np.all(np.diff(phases) > 0))
        self.assertAlmostEqual(phases[0], 0.0)
        np.testing.assert_allclose(np.degrees(phases[4:7]), [40, 90, 140], atol=1e-9)
        for bad in (0.1, 6.0):
            with self.assertRaises(budget.NoiseError):
                budget.kick_phases(bad)

    def test_plan_places_kicks_at_their_phases(self):
        plan = budget.kick_plan(self.edges(), 6, [0.0, math.pi / 2, math.pi])
        self.assertEqual([item["period"] for item in plan], [6, 8, 10])
        self.assertAlmostEqual(plan[1]["time"], 1 * NS + 8.25 * self.period, delta=1e-18)
        with self.assertRaises(budget.NoiseError):
            budget.kick_plan(self.edges(20), 6, budget.kick_phases(math.pi))
        with self.assertRaises(budget.NoiseError):
            budget.kick_plan(self.edges(), 6, [math.pi, 0.5])

    def test_earlier_edges_are_a_positive_phase_step(self):
        free = self.edges()
        plan = budget.kick_plan(free, 6, [0.0, 1.0, 6.0])
        kicked = free.copy()
        kicked[7:] -= 1 * PS
        kicked[9:] += 3 * PS
        shifts = budget.phase_shifts(free, kicked, plan)
        unit = 2 * math.pi * PS / self.period
        np.testing.assert_allclose(shifts / unit, [1.0, -3.0, 0.0], atol=1e-6)

    def test_kick_at_an_edge_is_read_from_the_edge_before(self):
        free = self.edges()
        plan = budget.kick_plan(free, 6, [0.0])
        kicked = free.copy()
        kicked[6:] -= 2 * PS
        shift = budget.phase_shifts(free, kicked, plan)[0]
        self.assertAlmostEqual(shift / (2 * math.pi * PS / self.period), 2.0, places=6)

    def test_runs_that_differ_before_the_kicks_fail(self):
        free = self.edges()
        plan = budget.kick_plan(free, 6, [0.0, 1.0])
        with self.assertRaises(budget.NoiseError):
            budget.phase_shifts(free, free + 1 * PS, plan)

    def test_short_run_fails(self):
        free = self.edges()
        plan = budget.kick_plan(free, 6, [0.0, 1.0, 2.0])
        with self.assertRaises(budget.NoiseError):
            budget.phase_shifts(free, free[:10], plan)

    def test_pwl_carries_the_charge(self):
        plan = budget.kick_plan(self.edges(), 6, [0.5, 3.0])
        points = np.array(budget.kick_pwl(plan, charge=5e-15))
        time = np.linspace(0, 30 * NS, 3_000_001)
        wave = np.interp(time, points[:, 0], points[:, 1])
        charges = budget.kick_charges(time, wave, plan, 1.0)
        np.testing.assert_allclose(charges, 5e-15, rtol=1e-3)

    def test_supply_charge_sign(self):
        time = np.linspace(0, 1 * NS, 101)
        self.assertAlmostEqual(budget.supply_charge(time, np.full_like(time, 1e-3), 0, 1 * NS), 1e-12, places=20)
        with self.assertRaises(budget.NoiseError):
            budget.supply_charge(time, np.full_like(time, -1e-3), 0, 1 * NS)


class Estimate(unittest.TestCase):
    points = 48

    def run_estimate(self, isf, white=0.0, flicker=0.0):
        phase = 2 * math.pi * np.arange(self.points) / self.points
        offsets = np.array([1e6])
        whites = np.full((self.points, 1), white)
        flickers = np.full((self.points, 1, 1), flicker)
        rising = (np.sin(phase) > 0)[:, None]
        return budget.isf_estimate(offsets, phase, isf(phase), phase, [0.0], whites, flickers, rising)[0][0]

    def test_white_with_sinusoidal_isf(self):
        # mean of cos^2 is 1/2, so L = W / (2 (2 pi f)^2) / 2
        value = self.run_estimate(np.cos, white=1e-24)
        expected = 0.5 * 1e-24 / (2 * math.pi * 1e6) ** 2 / 2
        self.assertAlmostEqual(value / expected, 1.0, places=6)

    def test_flicker_of_each_half_is_independent(self):
        # a constant ISF weights each half by one half: 2 (1/2)^2 = 1/2 of the flicker
        value = self.run_estimate(lambda phase: np.full_like(phase, 1e10), flicker=1e-24)
        expected = 1e20 * 1e-24 * 0.5 / (2 * math.pi * 1e6) ** 2 / 2
        self.assertAlmostEqual(value / expected, 1.0, places=6)

    def test_node_delay_moves_the_isf(self):
        phase = 2 * math.pi * np.arange(self.points) / self.points
        whites = np.where(np.cos(phase) > 0.99, 1e-24, 0.0)[:, None]
        rising = np.zeros((self.points, 1), dtype=bool)
        offsets = np.array([1e6])
        zero = np.zeros((self.points, 1, 1))
        isf = np.where(np.abs(np.angle(np.exp(1j * (phase + 1.0)))) < 0.1, 1e10, 0.0)
        late = budget.isf_estimate(offsets, phase, isf, phase, [1.0], whites, zero, rising)[0][0]
        early = budget.isf_estimate(offsets, phase, isf, phase, [0.0], whites, zero, rising)[0][0]
        self.assertGreater(late, 0.0)
        self.assertEqual(early, 0.0)


class SimulatorOutput(unittest.TestCase):
    def test_good_spectrum_is_squared(self):
        freq, psd = budget.read_spectrum(CASES / "noise_good.txt")
        self.assertEqual(freq.size, 13)
        self.assertAlmostEqual(psd[-1], (2e-12) ** 2, places=30)

    def test_garbled_or_missing_spectrum_fails(self):
        for name in ("noise_garbled.txt", "noise_short.txt", "no_such_file.txt"):
            with self.assertRaises(budget.NoiseError, msg=name):
                budget.read_spectrum(CASES / name)

    def test_repeated_end_times_are_dropped_and_a_step_back_fails(self):
        table = {"time": np.array([0.0, 1.0, 2.0, 2.0, 2.0]), "n2": np.arange(5.0)}
        kept = budget.increasing(table)
        np.testing.assert_array_equal(kept["n2"], [0.0, 1.0, 2.0])
        with self.assertRaises(budget.NoiseError):
            budget.increasing({"time": np.array([0.0, 2.0, 1.0, 3.0]), "n2": np.zeros(4)})

    def test_white_and_flicker_split(self):
        freq = np.geomspace(1e3, 1e9, 61)
        psd = 1e-24 + 1e-18 / freq
        white, flicker = budget.split_flicker(freq, psd, 600e6, np.array([1e4, 1e6]))
        self.assertAlmostEqual(white / (1e-24 + 1e-18 / 600e6), 1.0, places=3)
        np.testing.assert_allclose(flicker, [1e-22 - 1e-18 / 600e6, 1e-24 - 1e-18 / 600e6], rtol=1e-2)

    def test_printed_value(self):
        text = "@n.x[vth] = 3.294310e-01\nv(run) = 1.19\n"
        self.assertAlmostEqual(budget.printed_value(text, "@n.x[vth]"), 0.329431)
        with self.assertRaises(budget.NoiseError):
            budget.printed_value(text, "v(other)")
        with self.assertRaises(budget.NoiseError):
            budget.printed_value(text + text, "v(run)")
        with self.assertRaises(budget.NoiseError):
            budget.printed_value("v(run) = garbled\n", "v(run)")

    def test_noise_script_runs_every_node_at_every_point(self):
        volts = np.full((3, 8), 0.6)
        script = budget.noise_script(volts, 1, nodes=(1, 2, 3))
        self.assertEqual(script.count("\nnoise v(sense"), 9)
        self.assertEqual(script.count("alter vstage"), 21)
        self.assertNotIn("vstage0", script)
        self.assertEqual(script.count("\nop\n"), 1)

    def test_script_outside_signoff_fails(self):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        script = Path(budget.__file__)
        done = subprocess.run([sys.executable, str(script)], env=environment, capture_output=True, text=True,
                              timeout=60)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("jitter_ps", done.stdout)

    def test_missing_or_bare_header_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            netlist = folder / "cells.spice"
            netlist.write_text("* cells\n")
            header = folder / "header.spice"
            with self.assertRaises(budget.NoiseError):
                budget.Setup(header, netlist, folder / "run", "typ")
            header.write_text("* typ\n.temp 25\n")
            with self.assertRaises(budget.NoiseError):
                budget.Setup(header, netlist, folder / "run", "typ")
            header.write_text("* typ\n.temp 25\n.param vdd=1.2\n")
            setup = budget.Setup(header, netlist, folder / "run", "typ")
            self.assertEqual((setup.vdd, setup.temp), (1.2, 25.0))


if __name__ == "__main__":
    unittest.main()
