import cmath
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import measure  # noqa: E402


def write_table(folder, name, columns):
    names = list(columns)
    rows = zip(*(columns[key] for key in names))
    with open(os.path.join(folder, name), "w") as table:
        table.write(" ".join(names) + "\n")
        for row in rows:
            table.write(" ".join(f"{value:.12e}" for value in row) + "\n")


class LoopGain:
    """Gain over real poles and second-order bumps or dips, each factor's phase summed on its own."""

    def __init__(self, gain, poles, resonances=()):
        self.gain = gain
        self.poles = poles
        self.resonances = resonances

    def value(self, frequency):
        s = 2j * math.pi * frequency
        result = complex(self.gain)
        for pole in self.poles:
            result /= 1 + s / (2 * math.pi * pole)
        for centre, damping, height in self.resonances:
            w = 2 * math.pi * centre
            result *= (s * s + 2 * damping * (1 + height) * w * s + w * w) / (s * s + 2 * damping * w * s + w * w)
        return result

    def phase(self, frequency):
        # each factor's own phase is continuous from 0 at DC, so their sum needs no unwrapping
        w = 2 * math.pi * frequency
        angle = -sum(math.atan(frequency / pole) for pole in self.poles)
        for centre, damping, height in self.resonances:
            w0 = 2 * math.pi * centre
            angle += math.atan2(2 * damping * (1 + height) * w0 * w, w0 * w0 - w * w)
            angle -= math.atan2(2 * damping * w0 * w, w0 * w0 - w * w)
        return math.degrees(angle)

    def crossings(self, start=1.0, stop=1e9):
        """(frequency, margin) at every unity crossing, by bisection on the magnitude."""
        points = [start * 10 ** (k / 2000) for k in range(int(2000 * math.log10(stop / start)) + 1)]
        above = lambda frequency: abs(self.value(frequency)) >= 1
        found = []
        for low, high in zip(points, points[1:]):
            if above(low) == above(high):
                continue
            low_side = above(low)
            for _ in range(60):
                middle = math.sqrt(low * high)
                if above(middle) == low_side:
                    low = middle
                else:
                    high = middle
            found.append((low, 180 + self.phase(low)))
        return found


def sweep(loop, phase="wrapped", start=0.1, stop=1e9, per_decade=50):
    """Table as the ac deck writes it, with the phase wrapped or continuous plus whole turns."""
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    frequency = [start * 10 ** (k / per_decade) for k in range(count)]
    magnitude = [20 * math.log10(abs(loop.value(f))) for f in frequency]
    if phase == "wrapped":
        angles = [math.degrees(cmath.phase(loop.value(f))) for f in frequency]
    else:
        angles = [loop.phase(f) + 360 * phase for f in frequency]
    return frequency, magnitude, angles


class LoopMargin(unittest.TestCase):
    def check_against_reference(self, loop, margin_delta, **sweep_options):
        reference = loop.crossings()
        for phase in ("wrapped", 0, -1, 1):
            gain, ugf, margin, count = measure.loop_margin(*sweep(loop, phase, **sweep_options))
            self.assertAlmostEqual(gain, 20 * math.log10(abs(loop.value(0.1))), delta=1e-9)
            self.assertEqual(count, len(reference))
            self.assertAlmostEqual(ugf / reference[0][0], 1.0, delta=2e-3)
            self.assertAlmostEqual(margin, min(m for _, m in reference), delta=margin_delta, msg=phase)
        return reference

    def test_two_pole_margin(self):
        # hand figures: unity where (f / 6 MHz)^2 = (sqrt(2) - 1) / 2, at 2.7305 MHz, and a
        # margin of 90 - atan(0.4551) = 65.53 deg
        loop = LoopGain(1e5, [30.0, 6e6])
        reference = self.check_against_reference(loop, 0.1)
        self.assertAlmostEqual(reference[0][0] / 1e6, 2.7305, delta=0.001)
        self.assertAlmostEqual(reference[0][1], 65.53, delta=0.01)

    def test_triple_pole_past_180(self):
        # hand figures: unity at 569.5 kHz, phase -90.00 - 3 atan(569.5 / 400) = -254.75 deg
        loop = LoopGain(1e5, [30.0, 400e3, 400e3, 400e3])
        reference = self.check_against_reference(loop, 0.1)
        self.assertAlmostEqual(reference[0][0] / 1e3, 569.5, delta=0.1)
        self.assertAlmostEqual(reference[0][1], -74.75, delta=0.01)

    def test_margin_keeps_its_sign(self):
        # the same poles with two gains, crossing at -206 deg and at -141.8 deg
        for gain, expected in ((1.9e5, -26.0), (2e4, 38.2)):
            reference = self.check_against_reference(LoopGain(gain, [30.0, 1e6, 1e6]), 0.1)
            self.assertAlmostEqual(reference[0][1], expected, delta=0.05)

    def test_worst_crossing_wins_in_either_order(self):
        # a late bump crosses unity twice more, last of all past -180 deg
        late = LoopGain(1e5, [30.0, 30e6, 60e6, 60e6], [(40e6, 0.1, 40.0)])
        reference = self.check_against_reference(late, 0.1, per_decade=200)
        self.assertEqual([round(m) for _, m in reference], [112, 34, -62])

        # a dip below unity ahead of the main crossing: the first crossing is the worst
        early = LoopGain(1e5, [30.0, 20e6], [(1e6, 0.3, -5 / 6)])
        reference = self.check_against_reference(early, 0.1, per_decade=200)
        self.assertEqual([round(m) for _, m in reference], [44, 132, 93])

    def test_hand_made_crossings_in_both_orders(self):
        frequency = [1e3, 1e4, 1e5, 1e6, 1e7]
        magnitude = [40.0, -10.0, 10.0, -10.0, -30.0]
        # three crossings, at 0.8, 0.5 and 0.5 of the first three intervals
        phase_first_worst = [-90.0, -130.0, -100.0, -100.0, -120.0]
        _, _, margin, count = measure.loop_margin(frequency, magnitude, phase_first_worst)
        self.assertEqual(count, 3)
        self.assertAlmostEqual(margin, 180 - (90 + 40 * 40 / 50), delta=1e-9)
        phase_last_worst = [-90.0, -95.0, -100.0, -160.0, -170.0]
        _, _, margin, count = measure.loop_margin(frequency, magnitude, phase_last_worst)
        self.assertEqual(count, 3)
        self.assertAlmostEqual(margin, 180 - 130, delta=1e-9)

        # wrapped as cmath gives it: -90, -170, -190, -210, -220 deg, crossings at -154, -180, -200
        _, _, margin, count = measure.loop_margin(frequency, magnitude, [-90.0, -170.0, 170.0, 150.0, 140.0])
        self.assertEqual(count, 3)
        self.assertAlmostEqual(margin, -20.0, delta=1e-9)
        # -80, -150, -250, -200, -100, -100 deg: crossings at -230, -225, -150
        _, _, margin, count = measure.loop_margin(
            [1e2] + frequency, [60.0] + magnitude, [-80.0, -150.0, 110.0, 160.0, -100.0, -100.0])
        self.assertEqual(count, 3)
        self.assertAlmostEqual(margin, -50.0, delta=1e-9)

    def test_loop_that_can_not_be_read_fails(self):
        frequency = [1e3, 1e4, 1e5, 1e6]
        magnitude = [40.0, 20.0, -10.0, -30.0]
        phase = [-90.0, -100.0, -120.0, -150.0]
        bad_tables = {
            "never above unity": (frequency, [-1.0, -10.0, -20.0, -30.0], phase),
            "above unity at the end": (frequency, [40.0, 20.0, 10.0, 1.0], phase),
            "starts below unity": (frequency, [-1.0, 20.0, -10.0, -30.0], phase),
            "negative gain at dc": (frequency, magnitude, [180.0, 170.0, 150.0, 120.0]),
            "step too large to follow": (frequency, magnitude, [-10.0, -100.0, 90.0, 80.0]),
            "not a number": (frequency, magnitude, [-90.0, float("nan"), -120.0, -150.0]),
            "text": (frequency, magnitude, [-90.0, "-100", -120.0, -150.0]),
            "short column": (frequency, magnitude, phase[:3]),
            "falling frequency": ([1e3, 1e5, 1e4, 1e6], magnitude, phase),
            "zero frequency": ([0.0, 1e4, 1e5, 1e6], magnitude, phase),
            "one point": ([1e3], [40.0], [-90.0]),
            "empty": ([], [], []),
        }
        for name, table in bad_tables.items():
            with self.assertRaises(measure.MeasureError, msg=name):
                measure.loop_margin(*table)

    def test_ac_table(self):
        loop = LoopGain(1e5, [30.0, 400e3, 400e3, 400e3])
        frequency, magnitude, phase = sweep(loop, start=1.0)
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "ac.txt", {"frequency": frequency, "mag": magnitude, "phase": phase})
            figures = measure.measure_ac(folder)
            self.assertAlmostEqual(figures["pm_deg"], -74.75, delta=0.1)
            self.assertAlmostEqual(figures["ugf_mhz"], 0.5695, delta=0.001)
            self.assertEqual(figures["crossings"], 1)

            write_table(folder, "ac.txt", {"frequency": frequency, "mag": magnitude})
            with self.assertRaises(measure.MeasureError):
                measure.measure_ac(folder)


class Settling(unittest.TestCase):
    def test_last_entry_of_an_exponential(self):
        tau = 100e-9
        time = [k * 1e-9 for k in range(3001)]
        values = [0.1 * math.exp(-t / tau) for t in time]
        entry = measure.last_entry(time, values, 0.0, 1e-4, 0.0, time[-1])
        self.assertAlmostEqual(entry, tau * math.log(1000), delta=2e-9)

    def test_ringing_takes_the_last_entry(self):
        time = [k * 1e-9 for k in range(5001)]
        values = [0.1 * math.exp(-t / 500e-9) * math.cos(2 * math.pi * 5e6 * t) for t in time]
        entry = measure.last_entry(time, values, 0.0, 1e-4, 0.0, time[-1])
        self.assertGreater(entry, 2.5e-6)
        self.assertLess(entry, 3.6e-6)

    def test_ending_outside_fails(self):
        time = [0.0, 1.0, 2.0]
        with self.assertRaises(measure.MeasureError):
            measure.last_entry(time, [0.0, 0.0, 1.0], 0.0, 0.1, 0.0, 2.0)

    def test_average_of_a_ramp(self):
        time = [0.0, 1.0, 2.0, 3.0]
        values = [0.0, 1.0, 2.0, 3.0]
        self.assertAlmostEqual(measure.average(time, values, 0.5, 2.5), 1.5)
        with self.assertRaises(measure.MeasureError):
            measure.average(time, values, 2.0, 4.0)


def wake_columns(trim_high_us=12.0, rdy_us=19.0, offset=0.2e-3, tau=300e-9, supply=1.2,
                 pulses=((5e-6, 5.1e-6, 3e-3),), dips=()):
    """A wake-up with the output parked at 0.29 V through the search.

    pulses: (start, stop, A) of supply current over the search's 1 mA or the 450 uA
    outside it; dips: (start, stop, V) added to vref.
    """
    start = 0.1e-6
    trim_up = 1.1e-6
    trim_down = trim_up + trim_high_us * 1e-6
    rdy_at = start + rdy_us * 1e-6
    columns = {name: [] for name in (
        "time", "v(vout)", "v(vref)", "v(rdy)", "v(xdut.trim)", "i(vsupply)",
        "v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)",
        "vdd_level", "vref_source", "en_time")}
    step = 5e-9
    for k in range(int(22e-6 / step) + 1):
        t = k * step
        if t < trim_down:
            vout = 0.29
        else:
            vout = 0.3 + offset + 0.5 * math.exp(-(t - trim_down) / tau)
        columns["time"].append(t)
        columns["v(vout)"].append(vout)
        columns["v(vref)"].append(0.3 + sum(level for first, last, level in dips if first <= t <= last))
        columns["v(rdy)"].append(supply if t > rdy_at else 0.0)
        columns["v(xdut.trim)"].append(supply if trim_up < t < trim_down else 0.0)
        current = 1e-3 if trim_up < t < trim_down else 450e-6
        for first, last, level in pulses:
            if first <= t <= last:
                current = level
        columns["i(vsupply)"].append(-current)
        for bit, level in zip((5, 4, 3, 2, 1, 0), (1, 0, 1, 1, 0, 1)):
            columns[f"v(code{bit})"].append(supply * level)
        columns["vdd_level"].append(supply)
        columns["vref_source"].append(0.3)
        columns["en_time"].append(start)
    return columns


class Wake(unittest.TestCase):
    def run_wake(self, columns=None, **kwargs):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "wake.txt", columns or wake_columns(**kwargs))
            return measure.measure_wake(folder)

    def test_known_wake(self):
        figures = self.run_wake()
        self.assertAlmostEqual(figures["offset_mv"], 0.2, delta=0.005)
        self.assertEqual(figures["code"], 0b101101)
        self.assertAlmostEqual(figures["idd_ua"], 450.0, delta=0.1)
        self.assertAlmostEqual(figures["settle_us"], 19.0, delta=0.01)
        self.assertAlmostEqual(figures["search_idd_ua"], 1000 + 2000 * 0.1 / 12, delta=2)
        self.assertAlmostEqual(figures["search_peak_ua"], 3000, delta=5)
        self.assertEqual(figures["trim_cycles"], 12)
        self.assertAlmostEqual(figures["vout_at_close_v"], 0.29, delta=1e-6)
        self.assertAlmostEqual(figures["vref_excursion_mv"], 0.0, delta=1e-9)

    def test_slow_output_sets_the_time(self):
        # band entry at 13.1 us + tau ln(0.5 / 0.3e-3), after rdy at 15.1 us
        figures = self.run_wake(rdy_us=15.0, tau=400e-9)
        entry = 13.1e-6 + 400e-9 * math.log(0.5 / (1e-3 * 0.3002))
        self.assertAlmostEqual(figures["settle_us"], (entry - 0.1e-6) * 1e6, delta=0.02)
        self.assertAlmostEqual(figures["ready_margin_us"], (15.1e-6 - entry) * 1e6, delta=0.02)

    def test_search_peak_runs_from_en_to_rdy(self):
        # a 2 mA pulse of 200 ns while the bias starts counts, one before en or after
        # rdy does not, and a pulse of 50 ns with 5 ns edges counts at 55 % of its height
        inside = self.run_wake(pulses=((0.5e-6, 0.7e-6, 2e-3), (5e-6, 5.1e-6, 1.5e-3)))
        self.assertAlmostEqual(inside["search_peak_ua"], 2000, delta=5)
        outside = self.run_wake(pulses=((0.0, 0.08e-6, 5e-3), (20e-6, 20.5e-6, 5e-3), (5e-6, 5.1e-6, 1.5e-3)))
        self.assertAlmostEqual(outside["search_peak_ua"], 1500, delta=5)
        short = self.run_wake(pulses=((5e-6, 5.05e-6, 3e-3),))
        self.assertAlmostEqual(short["search_peak_ua"], 1000 + 2000 * 0.55, delta=5)

    def test_trim_peak_counts_the_search_alone(self):
        # trim is high from 1.1 to 13.1 us: a pulse while the bias starts and one at loop
        # close count in search_peak_ua alone, one inside the search in both
        figures = self.run_wake(pulses=((0.5e-6, 0.7e-6, 2e-3), (5e-6, 5.2e-6, 1.5e-3),
                                        (13.2e-6, 13.4e-6, 3e-3)))
        self.assertAlmostEqual(figures["search_peak_ua"], 3000, delta=5)
        self.assertAlmostEqual(figures["trim_peak_ua"], 1500, delta=5)

    def test_vref_excursion_from_close_to_rdy(self):
        # trim falls at 13.1 us and rdy rises at 19.1 us; the larger dip of either sign
        # inside that span is taken, and one before the loop closes is not
        dips = ((10e-6, 11e-6, -5e-3), (15.5e-6, 15.6e-6, -1.2e-3), (16e-6, 16.1e-6, 0.7e-3))
        self.assertAlmostEqual(self.run_wake(dips=dips)["vref_excursion_mv"], 1.2, delta=1e-6)
        dips = ((15.5e-6, 15.6e-6, -0.7e-3), (16e-6, 16.1e-6, 1.2e-3), (19.5e-6, 19.6e-6, 4e-3))
        self.assertAlmostEqual(self.run_wake(dips=dips)["vref_excursion_mv"], 1.2, delta=1e-6)

    def test_missing_source_level_fails(self):
        columns = wake_columns()
        del columns["vref_source"]
        with self.assertRaises(measure.MeasureError):
            self.run_wake(columns=columns)

    def test_short_search_gives_its_cycles_alone(self):
        self.assertEqual(self.run_wake(trim_high_us=11.0), {"trim_cycles": 11})

    def test_search_of_the_earlier_length_gives_its_cycles_alone(self):
        self.assertEqual(self.run_wake(trim_high_us=13.0), {"trim_cycles": 13})

    def test_trim_never_high_gives_no_offset(self):
        self.assertEqual(self.run_wake(trim_high_us=0.0), {"trim_cycles": 0})

    def test_missing_rdy_gives_no_offset(self):
        self.assertEqual(self.run_wake(rdy_us=30.0), {"trim_cycles": 12})

    def test_run_ending_within_a_period_of_rdy_fails(self):
        # the table ends at 22 us, 1.1 us after rdy, short of the 1.2 us that a clock
        # period of average and its margin need
        with self.assertRaises(measure.MeasureError):
            self.run_wake(rdy_us=20.8)
        self.assertIn("offset_mv", self.run_wake(rdy_us=20.6))


class PeakAverage(unittest.TestCase):
    def test_square_pulse_in_both_orders(self):
        time = [k * 1e-9 for k in range(1001)]
        for first, second in ((2.0, 1.0), (1.0, 2.0)):
            values = [first if 100 <= k < 300 else second if 600 <= k < 800 else 0.0 for k in range(1001)]
            self.assertAlmostEqual(measure.peak_average(time, values, 0.0, 1e-6, 100e-9, 1e-9), 2.0, delta=1e-9)

    def test_window_outside_fails(self):
        time = [k * 1e-9 for k in range(101)]
        with self.assertRaises(measure.MeasureError):
            measure.peak_average(time, [0.0] * 101, 0.0, 50e-9, 100e-9)


class Tables(unittest.TestCase):
    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                measure.measure_ac(folder)

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "ac.txt"), "w") as table:
                table.write("frequency mag phase\n1e2 80 -1\n1e3 sixty -10\n1e9 -40 -200\n")
            with self.assertRaises(measure.MeasureError):
                measure.measure_ac(folder)

    def test_short_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "ac.txt"), "w") as table:
                table.write("frequency mag phase\n1e2 80 -1\n1e3 60\n1e9 -40 -200\n")
            with self.assertRaises(measure.MeasureError):
                measure.measure_ac(folder)


class Powerdown(unittest.TestCase):
    def columns(self, rdy_at):
        columns = {"time": [], "v(rdy)": [], "i(vsupply)": [], "vdd_level": [], "pd_time": []}
        for k in range(3201):
            t = k * 10e-9
            columns["time"].append(t)
            columns["v(rdy)"].append(1.32 if t > rdy_at else 0.0)
            current = -420e-6 if t < 22e-6 else -3e-6 - 30e-6 * math.exp(-(t - 22e-6) / 0.5e-6)
            columns["i(vsupply)"].append(current)
            columns["vdd_level"].append(1.32)
            columns["pd_time"].append(22e-6)
        return columns

    def test_known_current(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "powerdown.txt", self.columns(19e-6))
            figures = measure.measure_powerdown(folder)
        self.assertAlmostEqual(figures["idd_ua"], 3.0, delta=0.01)
        self.assertAlmostEqual(figures["awake_ua"], 420.0, delta=0.1)

    def test_never_woke_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "powerdown.txt", self.columns(40e-6))
            with self.assertRaises(measure.MeasureError):
                measure.measure_powerdown(folder)


class Noise(unittest.TestCase):
    def test_density_between_points(self):
        frequency = [1e3, 1e4 / 1.2, 1.2e4, 1e5]
        density = [100e-9, 60e-9, 40e-9, 20e-9]
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "noise.txt", {"frequency": frequency, "inoise_spectrum": density})
            figures = measure.measure_noise(folder)
        self.assertAlmostEqual(figures["vn_10k_nv"], 50.0, delta=1e-6)


def step_columns(rise_tau, fall_tau, fall=7e-6, stop=12e-6, spacing=1e-9):
    columns = {"time": [], "v(vout)": [], "fall_time": [], "stop_time": []}
    for k in range(int(round(stop / spacing)) + 1):
        t = k * spacing
        if t < 2.005e-6:
            v = 0.25
        elif t < fall + 5e-9:
            v = 0.35 - 0.1 * math.exp(-(t - 2.005e-6) / rise_tau)
        else:
            v = 0.25 + 0.1 * math.exp(-(t - fall - 5e-9) / fall_tau)
        columns["time"].append(t)
        columns["v(vout)"].append(v)
        columns["fall_time"].append(fall)
        columns["stop_time"].append(stop)
    return columns


class Step(unittest.TestCase):
    def test_worse_edge_in_either_order(self):
        for rise_tau, fall_tau in ((80e-9, 120e-9), (120e-9, 80e-9)):
            with tempfile.TemporaryDirectory() as folder:
                write_table(folder, "step.txt", step_columns(rise_tau, fall_tau))
                figures = measure.measure_step(folder)
            worst = max(rise_tau, fall_tau) * math.log(1000)
            self.assertAlmostEqual(figures["settle_ns"], worst * 1e9, delta=2.0)
            self.assertAlmostEqual(figures["rise_ns"], rise_tau * math.log(1000) * 1e9, delta=2.0)

    def test_edges_read_from_the_table(self):
        # the class-AB timing, falling edge at 12 us; a fall time of 7 us would read the
        # rising step's tail as the falling edge
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "step.txt", step_columns(400e-9, 250e-9, 12e-6, 22e-6, 4e-9))
            figures = measure.measure_step(folder)
        self.assertAlmostEqual(figures["rise_ns"], 400e-9 * math.log(1000) * 1e9, delta=8.0)
        self.assertAlmostEqual(figures["fall_ns"], 250e-9 * math.log(1000) * 1e9, delta=8.0)

    def test_missing_edge_times_fail(self):
        columns = step_columns(80e-9, 80e-9)
        del columns["fall_time"]
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "step.txt", columns)
            with self.assertRaises(measure.MeasureError):
                measure.measure_step(folder)


def load_columns(dip_on, dip_off, tau=0.4e-6, error=0.0, spacing=5e-9):
    """vout at 0.3 V with an exponential dip of dip_on one sample after the load edge at 2 us
    and a bump of dip_off one sample after the edge at 12 us, the first leaving error behind."""
    columns = {"time": [], "v(vout)": [], "on_time": [], "off_time": []}
    for k in range(int(round(22e-6 / spacing)) + 1):
        t = k * spacing
        v = 0.3
        if t > 2.005e-6 - 1e-12:
            v += -dip_on * math.exp(-(t - 2.005e-6) / tau) + error
        if t > 12.005e-6 - 1e-12:
            v += dip_off * math.exp(-(t - 12.005e-6) / tau) - error
        columns["time"].append(t)
        columns["v(vout)"].append(v)
        columns["on_time"].append(2e-6)
        columns["off_time"].append(12e-6)
    return columns


class LoadStep(unittest.TestCase):
    def test_larger_move_in_either_order(self):
        for on, off in ((6e-3, 3e-3), (3e-3, 6e-3)):
            with tempfile.TemporaryDirectory() as folder:
                write_table(folder, "loadstep.txt", load_columns(on, off))
                figures = measure.measure_loadstep(folder)
            self.assertAlmostEqual(figures["away_mv"], 6.0, delta=0.01)
            self.assertLess(figures["back_mv"], 0.001)

    def test_error_left_after_the_load_edge(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "loadstep.txt", load_columns(5e-3, 5e-3, error=-0.5e-3))
            figures = measure.measure_loadstep(folder)
        self.assertAlmostEqual(figures["back_mv"], 0.5, delta=0.01)

    def test_short_run_fails(self):
        columns = load_columns(5e-3, 5e-3)
        keep = [k for k, t in enumerate(columns["time"]) if t <= 15e-6]
        short = {name: [values[k] for k in keep] for name, values in columns.items()}
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "loadstep.txt", short)
            with self.assertRaises(measure.MeasureError):
                measure.measure_loadstep(folder)


def start_columns(tau_vout, tau_current, ripple=0.0, spacing=5e-9):
    columns = {"time": [], "v(vout)": [], "i(vsupply)": [], "arm_time": []}
    for k in range(int(round(12e-6 / spacing)) + 1):
        t = k * spacing
        if t < 2e-6:
            v, i = 0.01, 100e-6
        else:
            v = 0.3 - 0.29 * math.exp(-(t - 2e-6) / tau_vout)
            i = 600e-6 - 500e-6 * math.exp(-(t - 2e-6) / tau_current)
            i += ripple * 600e-6 * math.sin(2 * math.pi * t / 0.2e-6) / 2
        columns["time"].append(t)
        columns["v(vout)"].append(v)
        columns["i(vsupply)"].append(-i)
        columns["arm_time"].append(2e-6)
    return columns


class DriveStart(unittest.TestCase):
    def test_slower_of_vout_and_current_in_either_order(self):
        for tau_vout, tau_current in ((0.4e-6, 0.2e-6), (0.2e-6, 0.4e-6)):
            with tempfile.TemporaryDirectory() as folder:
                write_table(folder, "abstart.txt", start_columns(tau_vout, tau_current))
                figures = measure.measure_abstart(folder)
            vout_time = 0.4e-6 * math.log(0.29 / (0.3e-3)) if tau_vout > tau_current else 0.0
            current_time = 0.4e-6 * math.log(500 / 6.0) if tau_current > tau_vout else 0.0
            self.assertAlmostEqual(figures["start_us"], max(vout_time, current_time) * 1e6,
                                   delta=0.01)
            self.assertAlmostEqual(figures["idd_ua"], 600.0, delta=0.1)

    def test_ripple_against_the_mean(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "abstart.txt", start_columns(0.2e-6, 0.2e-6, ripple=0.004))
            figures = measure.measure_abstart(folder)
        self.assertAlmostEqual(figures["ripple_pct"], 0.4, delta=0.01)

    def test_missing_arm_time_fails(self):
        columns = start_columns(0.2e-6, 0.2e-6)
        del columns["arm_time"]
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "abstart.txt", columns)
            with self.assertRaises(measure.MeasureError):
                measure.measure_abstart(folder)


if __name__ == "__main__":
    unittest.main()
