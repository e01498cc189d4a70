import os
import tempfile
import unittest

import numpy as np

from benches import measure


def square(freq, duty, stop, start=0.0, step=0.05e-9, high=1.8):
    time = np.arange(0.0, stop, step)
    phase = ((time - start) * freq) % 1.0
    signal = np.where((phase < duty) & (time >= start), high, 0.0)
    return time, signal


class Crossings(unittest.TestCase):

    def test_rising_and_falling_edges_of_a_ramp(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        signal = np.array([0.0, 2.0, 0.0, 2.0])
        np.testing.assert_allclose(measure.crossings(time, signal, 1.0, "rise"), [0.5, 2.5])
        np.testing.assert_allclose(measure.crossings(time, signal, 1.0, "fall"), [1.5])

    def test_time_that_goes_back_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)

    def test_unknown_edge_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


class Frequency(unittest.TestCase):

    def test_sine_of_known_frequency(self):
        time = np.arange(0.0, 3e-6, 0.1e-9)
        signal = 0.9 + 0.9 * np.sin(2 * np.pi * 33e6 * time)
        edges = measure.crossings(time, signal, 0.9)
        self.assertAlmostEqual(measure.frequency(edges, 1e-6) / 1e6, 33.0, places=3)

    def test_half_frequency_is_not_taken_for_full(self):
        time = np.arange(0.0, 3e-6, 0.1e-9)
        signal = np.sin(2 * np.pi * 16.5e6 * time)
        edges = measure.crossings(time, signal, 0.0)
        self.assertAlmostEqual(measure.frequency(edges, 1e-6) / 1e6, 16.5, places=3)

    def test_too_few_edges_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.frequency(np.array([1e-6, 1.03e-6]), 1e-6)


class LiveFrequency(unittest.TestCase):

    def clock(self, freq=32e6, stop=None, amplitude=1.8, end=1.5e-6):
        time = np.arange(0.0, end, 0.1e-9)
        wave = amplitude / 2 * (1 + np.sign(np.sin(2 * np.pi * freq * time)))
        if stop is not None:
            wave[time > stop] = wave[np.searchsorted(time, stop)]
        return time, wave

    def test_running_clock_gives_its_frequency(self):
        time, wave = self.clock(32e6)
        self.assertAlmostEqual(measure.live_frequency(time, wave, 0.9, 0.8e-6, 1.44) / 32e6, 1.0, places=3)
        time, wave = self.clock(16e6)
        self.assertAlmostEqual(measure.live_frequency(time, wave, 0.9, 0.8e-6, 1.44) / 16e6, 1.0, places=3)

    def test_clock_that_stopped_is_refused(self):
        time, wave = self.clock(32e6, stop=0.69e-6)
        with self.assertRaises(measure.MeasureError):
            measure.live_frequency(time, wave, 0.9, 0.8e-6, 1.44)

    def test_small_swing_is_refused(self):
        time, wave = self.clock(32e6, amplitude=1.0)
        with self.assertRaises(measure.MeasureError):
            measure.live_frequency(time, wave + 0.4, 0.9, 0.8e-6, 1.44)


class Duty(unittest.TestCase):

    def test_known_duty(self):
        time, signal = square(32e6, 0.40, 2e-6)
        self.assertAlmostEqual(measure.duty_cycle(time, signal, 0.9, 1e-6), 0.40, delta=0.002)

    def test_inverted_signal_gives_the_complement(self):
        time, signal = square(32e6, 0.40, 2e-6)
        self.assertAlmostEqual(measure.duty_cycle(time, 1.8 - signal, 0.9, 1e-6), 0.60, delta=0.002)

    def test_flat_signal_fails(self):
        time = np.arange(0.0, 2e-6, 1e-9)
        with self.assertRaises(measure.MeasureError):
            measure.duty_cycle(time, np.zeros_like(time), 0.9, 1e-6)


class Settling(unittest.TestCase):

    def edges(self, periods):
        return np.concatenate([[0.0], np.cumsum(periods)])

    def test_last_period_outside_tolerance(self):
        periods = [40e-9] * 10 + [30e-9] * 100
        edges = self.edges(periods)
        self.assertAlmostEqual(measure.settling_time(edges, -1e-9, 1e-6), edges[10] + 1e-9, places=15)

    def test_latest_bad_period_wins_in_either_order(self):
        small_late = [31e-9] * 5 + [35e-9] * 3 + [30e-9] * 2 + [30.5e-9] + [30e-9] * 100
        large_late = [31e-9] * 5 + [30.5e-9] * 3 + [30e-9] * 2 + [35e-9] + [30e-9] * 100
        for periods in (small_late, large_late):
            edges = self.edges(periods)
            self.assertAlmostEqual(measure.settling_time(edges, 0.0, 1e-6), edges[11], places=15)

    def test_unsettled_end_fails(self):
        periods = np.linspace(40e-9, 30e-9, 100)
        with self.assertRaises(measure.MeasureError):
            measure.settling_time(self.edges(periods), 0.0, 1e-6)

    def test_level_settling_of_an_exponential(self):
        time = np.arange(0.0, 20e-6, 1e-9)
        signal = 1.0 - np.exp(-time / 1e-6)
        self.assertAlmostEqual(measure.level_settling_time(time, signal, 0.0) / 1e-6, np.log(100), places=2)

    def test_level_settling_from_above_and_below(self):
        time = np.arange(0.0, 20e-6, 1e-9)
        for sign in (1.0, -1.0):
            signal = 1.0 + sign * np.exp(-time / 2e-6)
            self.assertAlmostEqual(measure.level_settling_time(time, signal, 1e-6) / 1e-6,
                                   2 * np.log(100) - 1, delta=0.02)

    def test_level_counted_from_a_start_after_settling_is_zero(self):
        time = np.arange(0.0, 20e-6, 1e-9)
        signal = 1.0 - np.exp(-time / 1e-6)
        self.assertEqual(measure.level_settling_time(time, signal, 10e-6), 0.0)


class Ready(unittest.TestCase):

    time = np.arange(0.0, 3e-6, 1e-9)

    def step(self, at, start=0.0, stop=None):
        high = (self.time >= at) & (self.time >= start)
        if stop is not None:
            high &= self.time < stop
        return np.where(high, 1.8, 0.0)

    def test_delay_from_enable(self):
        enable = 100.5e-9
        ready = self.step(1.3005e-6)
        self.assertAlmostEqual(measure.rise_delay(self.time, ready, enable, 0.9) / 1e-6, 1.2, places=4)

    def test_first_rise_after_the_start_counts(self):
        early = self.step(0.5005e-6, stop=0.8005e-6) + self.step(2.0005e-6)
        late = self.step(0.8005e-6, stop=2.0005e-6) + self.step(2.5005e-6)
        self.assertAlmostEqual(measure.rise_delay(self.time, early, 0.1e-6, 0.9) / 1e-6, 0.4005, places=4)
        self.assertAlmostEqual(measure.rise_delay(self.time, late, 0.1e-6, 0.9) / 1e-6, 0.7005, places=4)

    def test_ready_that_never_rises_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.rise_delay(self.time, np.zeros_like(self.time), 0.1e-6, 0.9)

    def test_ready_high_at_the_start_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.rise_delay(self.time, self.step(0.05e-6), 0.1e-6, 0.9)

    def test_start_outside_the_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.rise_delay(self.time, self.step(1e-6), 4e-6, 0.9)


class RisesAfter(unittest.TestCase):

    time = np.arange(0.0, 3e-6, 1e-9)

    def pulse(self, rise, fall):
        return np.where((self.time >= rise) & (self.time < fall), 1.8, 0.0)

    def test_a_rise_after_the_start_is_found(self):
        # settle high from 0.1 to 1.4 us, and again from 2.0005 us
        settle = self.pulse(0.1e-6, 1.4e-6) + self.pulse(2.0005e-6, 4e-6)
        rises = measure.rises_after(self.time, settle, 1.5e-6, 0.9)
        self.assertEqual(rises.size, 1)
        self.assertAlmostEqual(rises[0] / 1e-6, 2.0005, places=4)

    def test_a_fall_alone_is_no_rise(self):
        settle = self.pulse(0.1e-6, 1.4e-6)
        self.assertEqual(measure.rises_after(self.time, settle, 1.0e-6, 0.9).size, 0)
        # and the rise before the start is not counted
        self.assertEqual(measure.rises_after(self.time, settle, 0.2e-6, 0.9).size, 0)
        self.assertEqual(measure.rises_after(self.time, settle, 0.05e-6, 0.9).size, 1)

    def test_start_outside_the_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.rises_after(self.time, self.pulse(1e-6, 2e-6), 4e-6, 0.9)


class FirstPulse(unittest.TestCase):

    def test_width_of_a_whole_first_pulse(self):
        # 30% duty at 32 MHz from 1 us: 9.375 ns high, 21.875 ns low
        time, clock = square(32e6, 0.30, 2e-6, start=1e-6)
        width = measure.first_pulse_width(time, clock, 0.1e-6, 0.9)
        self.assertAlmostEqual(width / 1e-9, 9.375, delta=0.05)

    def test_first_pulse_is_taken_whichever_is_wider(self):
        time = np.arange(0.0, 1e-6, 0.05e-9)
        for first, second in ((5e-9, 15e-9), (15e-9, 5e-9)):
            clock = np.where(((time >= 200e-9) & (time < 200e-9 + first))
                             | ((time >= 400e-9) & (time < 400e-9 + second)), 1.8, 0.0)
            self.assertAlmostEqual(measure.first_pulse_width(time, clock, 100e-9, 0.9) / 1e-9,
                                   first / 1e-9, delta=0.05)

    def test_clock_high_at_the_start_fails(self):
        time, clock = square(32e6, 0.5, 2e-6)
        with self.assertRaises(measure.MeasureError):
            measure.first_pulse_width(time, clock, 5e-9, 0.9)

    def test_clock_that_never_rises_fails(self):
        time = np.arange(0.0, 1e-6, 1e-9)
        with self.assertRaises(measure.MeasureError):
            measure.first_pulse_width(time, np.zeros_like(time), 0.1e-6, 0.9)

    def test_pulse_that_never_falls_fails(self):
        time = np.arange(0.0, 1e-6, 1e-9)
        clock = np.where(time >= 0.5e-6, 1.8, 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.first_pulse_width(time, clock, 0.1e-6, 0.9)


class Average(unittest.TestCase):

    def test_whole_cycles_of_an_offset_sine(self):
        time = np.arange(0.0, 2e-6, 0.1e-9)
        current = 300e-6 + 100e-6 * np.sin(2 * np.pi * 32e6 * time)
        edges = measure.crossings(time, current, 300e-6)
        self.assertAlmostEqual(measure.cycle_average(time, current, edges, 20) / 1e-6, 300.0, places=1)

    def test_spike_at_every_edge_counts_by_its_charge(self):
        # 500 uA with a 2 mA, 0.4 ns triangle centred on each 32 MHz edge: 500 + 12.8 uA
        time = np.arange(0.0, 2e-6, 0.01e-9)
        edges = np.arange(0.1e-6, 1.9e-6, 1 / 32e6)
        nearest = np.min(np.abs(time[:, None] - edges[None, :]), axis=1)
        current = 500e-6 + 2e-3 * np.clip(1 - nearest / 0.2e-9, 0.0, None)
        self.assertAlmostEqual(measure.cycle_average(time, current, edges, 32) / 1e-6, 512.8, delta=0.1)

    def test_too_few_cycles_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.cycle_average([0.0, 1.0], [1.0, 1.0], [0.5], 2)


class Minimum(unittest.TestCase):

    def test_low_level_of_an_offset_sine(self):
        time = np.arange(0.0, 2e-6, 0.05e-9)
        signal = 1.625 + 0.175 * np.sin(2 * np.pi * 32e6 * time)
        edges = measure.crossings(time, signal, 1.625)
        self.assertAlmostEqual(measure.cycle_minimum(time, signal, edges, 20), 1.45, places=4)

    def test_minima_are_averaged_in_either_order(self):
        time = np.arange(0.0, 4.0, 0.01)
        cycle = np.floor(time)
        for lows in ([1.40, 1.50], [1.50, 1.40]):
            depth = np.where(cycle % 2 == 0, 1.8 - lows[0], 1.8 - lows[1])
            signal = 1.8 - depth * np.sin(np.pi * (time - cycle)) ** 2
            edges = np.array([0.0, 1.0, 2.0, 3.0, 3.99])
            self.assertAlmostEqual(measure.cycle_minimum(time, signal, edges, 4), 1.45, places=3)

    def test_only_the_last_cycles_count(self):
        time = np.arange(0.0, 4.0, 0.01)
        signal = np.where(time < 2.0, 0.0, 1.0) + 0.5 * np.cos(2 * np.pi * time)
        edges = np.array([0.25, 1.25, 2.25, 3.25])
        self.assertAlmostEqual(measure.cycle_minimum(time, signal, edges, 1), 0.5, places=3)

    def test_too_few_edges_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.cycle_minimum([0.0, 1.0, 2.0], [1.0, 0.0, 1.0], [0.5], 1)

    def test_garbled_input_fails(self):
        time = np.arange(0.0, 3.0, 0.1)
        signal = np.cos(2 * np.pi * time)
        edges = [0.75, 1.75, 2.75]
        with self.assertRaises(measure.MeasureError):
            measure.cycle_minimum(time, signal[:-1], edges, 2)
        broken = signal.copy()
        broken[12] = np.nan
        with self.assertRaises(measure.MeasureError):
            measure.cycle_minimum(time, broken, edges, 2)
        with self.assertRaises(measure.MeasureError):
            measure.cycle_minimum(time, signal, [1.75, 0.75, 2.75], 2)


class Drift(unittest.TestCase):

    time = np.linspace(0, 1.5e-6, 15001)

    def test_ramp_gives_half_its_rise_over_the_window(self):
        ramp = 0.7 + 1e3 * self.time
        self.assertAlmostEqual(measure.drift(self.time, ramp, 0.8e-6), 1e3 * 0.4e-6, delta=1e-9)
        self.assertAlmostEqual(measure.drift(self.time, -ramp, 0.8e-6), -1e3 * 0.4e-6, delta=1e-9)

    def test_ripple_of_whole_cycles_cancels(self):
        ripple = 0.7 + 1e-3 * np.sin(2 * np.pi * 40e6 * self.time)
        self.assertLess(abs(measure.drift(self.time, ripple, 0.8e-6)), 1e-8)

    def test_only_the_last_window_counts(self):
        step = np.where(self.time < 0.5e-6, 0.6, 0.7)
        self.assertAlmostEqual(measure.drift(self.time, step, 0.8e-6), 0.0, places=12)
        late = np.where(self.time < 1.2e-6, 0.6, 0.7)
        self.assertGreater(measure.drift(self.time, late, 0.8e-6), 0.05)

    def test_garbled_input_fails(self):
        flat = np.full(self.time.size, 0.7)
        broken = flat.copy()
        broken[-5] = np.nan
        for args in ((self.time, broken, 0.8e-6), (self.time, flat, 2e-6), (self.time[::-1], flat, 0.8e-6),
                     (self.time, flat[:-1], 0.8e-6)):
            with self.assertRaises(measure.MeasureError):
                measure.drift(*args)


class FrequencyCreep(unittest.TestCase):

    # 50 MHz from -1 to 1 us, then 50 cycles at 50.5 or 49.5 MHz, and a window that puts
    # its middle at 1 us
    slow = np.arange(-1e-6, 1e-6 + 1e-12, 20e-9)
    fast = 1e-6 + np.arange(1, 51) / 50.5e6

    def test_known_step_of_one_percent_and_its_sign(self):
        rising = np.concatenate([self.slow, self.fast])
        window = 2 * (rising[-1] - 1e-6)
        self.assertAlmostEqual(measure.frequency_creep(rising, window), 0.01, delta=1e-9)
        falling = np.concatenate([self.slow, 1e-6 + np.arange(1, 51) / 49.5e6])
        window = 2 * (falling[-1] - 1e-6)
        self.assertAlmostEqual(measure.frequency_creep(falling, window), -0.01, delta=1e-9)

    def test_steady_clock_gives_zero(self):
        steady = np.arange(0, 5e-6, 1 / 32e6)
        self.assertAlmostEqual(measure.frequency_creep(steady, 2e-6), 0.0, delta=1e-9)

    def test_only_the_last_window_counts(self):
        early = np.concatenate([np.arange(0, 1e-6, 25e-9), 1e-6 + np.arange(0, 4e-6, 20e-9)])
        self.assertAlmostEqual(measure.frequency_creep(early, 2e-6), 0.0, delta=1e-9)

    def test_garbled_input_fails(self):
        steady = np.arange(0, 5e-6, 1 / 32e6)
        broken = steady.copy()
        broken[-3] = np.nan
        for edges, window in ((broken, 2e-6), (steady[::-1], 2e-6), (steady, 6e-6), (steady[:4], 1e-7),
                              (np.array([]), 2e-6)):
            with self.assertRaises(measure.MeasureError):
                measure.frequency_creep(edges, window)


class Tuning(unittest.TestCase):

    # a line through 16 MHz at 0.122 V and 48 MHz at 0.486 V, and a bow that is zero
    # at both ends, so the span's ends are known exactly
    start, stop = 0.122, 0.486
    bow = -31.9e6

    def curve(self, control, bow=None):
        bow = self.bow if bow is None else bow
        line = 16e6 + 32e6 * (control - self.start) / (self.stop - self.start)
        return line + bow * (control - self.start) * (control - self.stop)

    def expected(self, bow=None):
        # a parabola's largest distance from its least-squares line is at the
        # interval's ends: |c| w^2 / 4 - |c| w^2 / 12
        bow = self.bow if bow is None else bow
        return 100 * abs(bow) * (self.stop - self.start) ** 2 / 6 / 32e6

    def test_straight_line_has_no_error(self):
        control = np.linspace(0.1, 0.6, 11)
        self.assertAlmostEqual(measure.tuning_nonlinearity(control, self.curve(control, 0.0)), 0.0, places=9)

    def test_bow_on_a_fine_grid(self):
        control = np.linspace(0.1, 0.6, 101)
        self.assertAlmostEqual(measure.tuning_nonlinearity(control, self.curve(control)),
                               self.expected(), delta=0.002)
        self.assertAlmostEqual(self.expected(), 2.20, delta=0.01)

    def test_coarse_grid_short_of_the_ends_gives_the_whole_span(self):
        # at 50 mV the points inside the span run from 0.15 to 0.45 V; a line fitted
        # to them alone reads about 1.2%
        for first in (0.1, 0.11):
            control = np.arange(first, 0.6001, 0.05)
            self.assertAlmostEqual(measure.tuning_nonlinearity(control, self.curve(control)),
                                   self.expected(), delta=0.04)

    def test_finer_grid_does_not_move_the_figure(self):
        figures = [measure.tuning_nonlinearity(control, self.curve(control))
                   for control in (np.arange(0.1, 0.6001, step) for step in (0.025, 0.01, 0.005))]
        self.assertLess(max(figures) - min(figures), 0.01)

    def test_twice_the_bow_of_either_sign(self):
        control = np.linspace(0.1, 0.6, 101)
        for bow in (2 * self.bow, -2 * self.bow):
            self.assertAlmostEqual(measure.tuning_nonlinearity(control, self.curve(control, bow)),
                                   self.expected(bow), delta=0.004)

    def test_divided_by_full_scale(self):
        control = np.linspace(0.1, 0.6, 101)
        wide = measure.tuning_nonlinearity(control, self.curve(control), full_scale=64e6)
        self.assertAlmostEqual(wide, self.expected() / 2, delta=0.001)

    def test_largest_deviation_of_either_sign_in_either_order(self):
        control = np.linspace(0.1, 0.6, 21)
        line = self.curve(control, 0.0)
        first, second = line.copy(), line.copy()
        first[5] += 0.2e6
        first[13] -= 0.6e6
        second[5] -= 0.6e6
        second[13] += 0.2e6
        for bumped in (first, second):
            figure = measure.tuning_nonlinearity(control, bumped)
            self.assertGreater(figure, 1.5)
            self.assertLess(figure, 1.875)

    def test_points_past_the_crossings_do_not_count(self):
        # 0.12 and 0.49 V are the outer points next to the crossings
        control = np.linspace(0.1, 0.6, 51)
        moved = self.curve(control)
        moved[0] -= 3e6
        moved[-1] += 9e6
        near = measure.tuning_nonlinearity(control, self.curve(control))
        self.assertAlmostEqual(measure.tuning_nonlinearity(control, moved), near, places=9)

    def test_sweep_that_misses_48_mhz_fails(self):
        control = np.linspace(0.1, 0.6, 11)
        with self.assertRaises(measure.MeasureError):
            measure.tuning_nonlinearity(control, 60e6 * control + 10e6)

    def test_sweep_that_misses_16_mhz_fails(self):
        control = np.linspace(0.1, 0.6, 11)
        with self.assertRaises(measure.MeasureError):
            measure.tuning_nonlinearity(control, 60e6 * control + 17e6)

    def test_garbled_sweeps_fail(self):
        control = np.linspace(0.1, 0.6, 11)
        freq = self.curve(control)
        folded = freq.copy()
        folded[4], folded[5] = folded[5], folded[4]
        broken = freq.copy()
        broken[3] = np.nan
        for args in ((control[::-1], freq[::-1]), (control, folded), (control, broken),
                     (control[:2], freq[:2]), (control, freq[:-1])):
            with self.assertRaises(measure.MeasureError):
                measure.tuning_nonlinearity(*args)


class DoubleInjection(unittest.TestCase):
    """A driving net of admittance 1 whose open voltage is -A times the gate's, and a gate of admittance r."""

    A = 40 * np.exp(-1j * np.radians(100))
    R = 0.3 + 0.8j

    def injections(self, a, r):
        # voltage injection: drive = -(A + r) gate; current injection of 1 A into the gate:
        # gate = 1 / (r + 1 + A), and the probe carries -(1 + A) gate from the driving net
        gate = 1.0 / (r + 1 + a)
        return -(a + r), 1.0, -(1 + a) * gate

    def test_known_loop(self):
        drive, gate, probe = self.injections(self.A, self.R)
        loop = measure.double_injection([drive], [gate], [probe], 1.0)
        self.assertAlmostEqual(complex(loop[0]), self.A / (1 + self.R), places=9)

    def test_unloaded_gate_gives_the_voltage_ratio(self):
        drive, gate, probe = self.injections(self.A, 0.0)
        loop = measure.double_injection([drive], [gate], [probe], 1.0)
        self.assertAlmostEqual(complex(loop[0]), self.A, places=9)

    def test_positive_feedback_reads_negative(self):
        drive, gate, probe = self.injections(-self.A, self.R)
        loop = measure.double_injection([drive], [gate], [probe], 1.0)
        self.assertAlmostEqual(complex(loop[0]), -self.A / (1 + self.R), places=9)

    def test_swapped_voltages_read_otherwise(self):
        drive, gate, probe = self.injections(self.A, self.R)
        loop = measure.double_injection([gate], [drive], [probe], 1.0)
        self.assertGreater(abs(complex(loop[0]) - self.A / (1 + self.R)), 1.0)

    def test_injected_current_scales(self):
        drive, gate, probe = self.injections(self.A, self.R)
        loop = measure.double_injection([drive], [gate], [2 * probe], 2.0)
        self.assertAlmostEqual(complex(loop[0]), self.A / (1 + self.R), places=9)

    def test_garbled_input_fails(self):
        for values in (([], [], []), ([1.0], [1.0, 2.0], [1.0]), ([np.nan], [1.0], [1.0]),
                       ([1.0], [0.0], [1.0]), ([1.0], [1.0], [-1.0])):
            with self.assertRaises(measure.MeasureError):
                measure.double_injection(*values, 1.0)


class PhaseMargin(unittest.TestCase):

    freq = np.logspace(2, 10, 801)

    def two_poles(self, gain, first, second):
        s = 1j * self.freq
        return gain / ((1 + s / first) * (1 + s / second))

    def test_two_pole_loop(self):
        loop = self.two_poles(1000, 1e3, 1e6)
        margin, unity = measure.phase_margin(self.freq, loop)
        self.assertAlmostEqual(unity / 1e6, 0.786, places=2)
        self.assertAlmostEqual(margin, 180 - 90 - np.degrees(np.arctan(0.786)), delta=0.3)

    def test_second_pole_below_unity_gives_a_small_margin(self):
        loop = self.two_poles(1000, 1e3, 1e5)
        margin, _ = measure.phase_margin(self.freq, loop)
        self.assertLess(margin, 25)

    def test_positive_feedback_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(self.freq, -self.two_poles(1000, 1e3, 1e6))

    def test_phase_risen_above_zero_fails(self):
        # two right half-plane poles lead the phase to about +128 degrees at the crossing
        s = 1j * self.freq
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(self.freq, 1000 / ((1 - s / 1e3) * (1 - s / 1e6)))

    def test_phase_past_minus_360_fails(self):
        # six poles between 1 and 40 kHz turn the phase to about -518 degrees at the crossing
        s = 1j * self.freq
        loop = 1e9 / ((1 + s / 1e3) * (1 + s / 2e3) * (1 + s / 4e3) * (1 + s / 1e4) * (1 + s / 2e4) * (1 + s / 4e4))
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(self.freq, loop)

    def test_gain_below_one_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(self.freq, self.two_poles(0.5, 1e3, 1e6))


class Density(unittest.TestCase):

    def test_flicker_slope_between_points(self):
        freq = np.array([1e5, 1e7])
        density = 1e-8 * np.sqrt(1e6 / freq)
        self.assertAlmostEqual(measure.density_at(freq, density, 1e6) / 1e-8, 1.0, places=6)

    def test_single_pole_reads_the_right_point(self):
        freq = np.logspace(3, 8, 101)
        density = 50e-9 / np.sqrt(1 + (freq / 50e3) ** 2)
        self.assertAlmostEqual(measure.density_at(freq, density, 1e6) / 1e-9, 2.497, places=2)
        self.assertAlmostEqual(measure.density_at(freq, density, 1e4) / 1e-9, 49.03, places=1)

    def test_offset_outside_the_spectrum_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.density_at([1e3, 1e5], [1e-8, 1e-9], 1e6)

    def test_garbled_spectrum_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.density_at([1e7, 1e5], [1e-8, 1e-9], 1e6)
        with self.assertRaises(measure.MeasureError):
            measure.density_at([1e5, 1e7], [1e-8, 0.0], 1e6)
        with self.assertRaises(measure.MeasureError):
            measure.density_at([1e6], [1e-8], 1e6)


class Run(unittest.TestCase):

    def test_a_failed_measurement_exits_non_zero(self):
        def broken():
            raise measure.MeasureError("no edges")
        with self.assertRaises(SystemExit) as caught:
            measure.run(broken, "bench")
        self.assertEqual(caught.exception.code, 1)

    def test_a_missing_variable_exits_non_zero(self):
        def unset():
            return os.environ["SIGNOFF_NO_SUCH_VARIABLE"]
        with self.assertRaises(SystemExit):
            measure.run(unset, "bench")


class Files(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".data", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_named_columns(self):
        path = self.write(" time v(clk)\n 0 0.1\n 1e-9 1.7\n")
        columns = measure.read_columns(path, ["time", "v(clk)"])
        np.testing.assert_allclose(columns["v(clk)"], [0.1, 1.7])

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_columns("/nonexistent/wave.data", ["time"])

    def test_garbled_line_fails(self):
        path = self.write(" time v(clk)\n 0 0.1\n 1e-9 abc\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_columns(path, ["time", "v(clk)"])

    def test_missing_column_fails(self):
        path = self.write(" time v(clk)\n 0 0.1\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_columns(path, ["time", "i(vsupply)"])

    def test_empty_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_columns(self.write(" time v(clk)\n"), ["time"])


if __name__ == "__main__":
    unittest.main()
