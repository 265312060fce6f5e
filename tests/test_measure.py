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


def sweep(loop, start=0.1, stop=1e9, per_decade=50):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    frequency = [start * 10 ** (k / per_decade) for k in range(count)]
    values = [loop(2j * math.pi * f) for f in frequency]
    magnitude = [20 * math.log10(abs(value)) for value in values]
    phase = []
    previous = 0.0
    for value in values:
        angle = math.degrees(cmath.phase(value))
        while angle - previous > 180:
            angle -= 360
        while angle - previous < -180:
            angle += 360
        phase.append(angle)
        previous = angle
    return frequency, magnitude, phase


def two_pole(gain, pole1, pole2):
    return lambda s: gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def bump(frequency, damping, height):
    def shape(s):
        w = 2 * math.pi * frequency
        return 1 + height * 2 * damping * w * s / (s * s + 2 * damping * w * s + w * w)
    return shape


def exact_margins(loop, start=1.0, stop=1e9):
    """Margins at every unity crossing, found by bisection on the function itself."""
    points = [start * 10 ** (k / 2000) for k in range(int(2000 * math.log10(stop / start)) + 1)]
    margins = []
    for low, high in zip(points, points[1:]):
        above_low = abs(loop(2j * math.pi * low)) >= 1
        if above_low == (abs(loop(2j * math.pi * high)) >= 1):
            continue
        for _ in range(60):
            middle = math.sqrt(low * high)
            if (abs(loop(2j * math.pi * middle)) >= 1) == above_low:
                low = middle
            else:
                high = middle
        angle = math.degrees(cmath.phase(loop(2j * math.pi * low)))
        margins.append(180 - abs(angle))
    return margins


class LoopMargin(unittest.TestCase):
    def test_two_pole_margin(self):
        # unity near 3 MHz with a second pole at 6 MHz: margin 90 - atan(fu/6M)
        loop = two_pole(1e5, 30.0, 6e6)
        gain, ugf, margin, count = measure.loop_margin(*sweep(loop))
        unity = 2.72e6
        self.assertAlmostEqual(gain, 100.0, delta=0.01)
        self.assertEqual(count, 1)
        self.assertAlmostEqual(ugf / 1e6, unity / 1e6, delta=0.05)
        expected = 180 - 90 - math.degrees(math.atan(ugf / 6e6))
        self.assertAlmostEqual(margin, expected, delta=0.5)

    def test_worst_crossing_wins_in_either_order(self):
        # a late bump re-crosses unity: the later crossings are the worse ones
        base = two_pole(1e5, 30.0, 60e6)
        late = bump(40e6, 0.15, 20.0)
        loop = lambda s: base(s) * late(s)
        _, ugf, margin, count = measure.loop_margin(*sweep(loop))
        exact = exact_margins(loop)
        self.assertEqual(count, len(exact))
        self.assertGreaterEqual(count, 3)
        self.assertLess(ugf, 5e6)
        self.assertGreater(exact[0], 100)
        self.assertAlmostEqual(margin, min(exact), delta=1.0)
        self.assertLess(margin, exact[0] - 20)

        # a bump that stays below unity, with a poor first crossing: the first is the worst
        early = two_pole(1e5, 30.0, 2.5e6)
        small = bump(40e6, 0.05, 3.0)
        loop = lambda s: early(s) * small(s)
        _, _, margin, count = measure.loop_margin(*sweep(loop))
        exact = exact_margins(loop)
        self.assertEqual(count, 1)
        self.assertAlmostEqual(margin, exact[0], delta=0.5)

    def test_hand_made_crossings_in_both_orders(self):
        frequency = [1e3, 1e4, 1e5, 1e6, 1e7]
        magnitude = [40.0, -10.0, 10.0, -10.0, -30.0]
        # three crossings, in the first, second and third interval
        phase_first_worst = [-90.0, -130.0, -100.0, -100.0, -120.0]
        _, _, margin, count = measure.loop_margin(frequency, magnitude, phase_first_worst)
        self.assertEqual(count, 3)
        self.assertAlmostEqual(margin, 180 - (90 + 40 * 40 / 50), delta=1e-9)
        phase_last_worst = [-90.0, -95.0, -100.0, -160.0, -170.0]
        _, _, margin, count = measure.loop_margin(frequency, magnitude, phase_last_worst)
        self.assertEqual(count, 3)
        self.assertAlmostEqual(margin, 180 - 130, delta=1e-9)

    def test_never_crossing_fails(self):
        loop = lambda s: 0.5 / (1 + s / 1e3)
        with self.assertRaises(measure.MeasureError):
            measure.loop_margin(*sweep(loop))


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


def wake_columns(trim_high_us=14.0, rdy_us=19.0, offset=0.2e-3, tau=300e-9, supply=1.2):
    start = 0.1e-6
    trim_up = 1.1e-6
    trim_down = trim_up + trim_high_us * 1e-6
    rdy_at = start + rdy_us * 1e-6
    columns = {name: [] for name in (
        "time", "v(vout)", "v(vref)", "v(rdy)", "v(xdut.trim)", "i(vsupply)",
        "v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)",
        "vdd_level", "en_time")}
    step = 5e-9
    for k in range(int(22e-6 / step) + 1):
        t = k * step
        if t < trim_down:
            vout = supply if (int(t * 1e6) % 2) else 0.0
        else:
            vout = 0.3 + offset + 0.5 * math.exp(-(t - trim_down) / tau)
        columns["time"].append(t)
        columns["v(vout)"].append(vout)
        columns["v(vref)"].append(0.3)
        columns["v(rdy)"].append(supply if t > rdy_at else 0.0)
        columns["v(xdut.trim)"].append(supply if trim_up < t < trim_down else 0.0)
        if trim_up < t < trim_down:
            # 1 mA through the search, with a 100 ns pulse of 3 mA at 5 us
            columns["i(vsupply)"].append(-3e-3 if 5e-6 <= t <= 5.1e-6 else -1e-3)
        else:
            columns["i(vsupply)"].append(-450e-6)
        for bit, level in zip((5, 4, 3, 2, 1, 0), (1, 0, 1, 1, 0, 1)):
            columns[f"v(code{bit})"].append(supply * level)
        columns["vdd_level"].append(supply)
        columns["en_time"].append(start)
    return columns


class Wake(unittest.TestCase):
    def run_wake(self, **kwargs):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "wake.txt", wake_columns(**kwargs))
            return measure.measure_wake(folder)

    def test_known_wake(self):
        figures = self.run_wake()
        self.assertAlmostEqual(figures["offset_mv"], 0.2, delta=0.005)
        self.assertEqual(figures["code"], 0b101101)
        self.assertAlmostEqual(figures["idd_ua"], 450.0, delta=0.1)
        self.assertAlmostEqual(figures["settle_us"], 19.0, delta=0.01)
        self.assertAlmostEqual(figures["search_idd_ua"], 1000 + 2000 * 0.1 / 14, delta=2)
        self.assertAlmostEqual(figures["search_peak_ua"], 3000, delta=150)
        self.assertEqual(figures["trim_cycles"], 14)

    def test_slow_output_sets_the_time(self):
        # band entry at 15.1 us + tau ln(0.5 / 0.3e-3), after rdy at 17.1 us
        figures = self.run_wake(rdy_us=17.0, tau=400e-9)
        entry = 15.1e-6 + 400e-9 * math.log(0.5 / (1e-3 * 0.3002))
        self.assertAlmostEqual(figures["settle_us"], (entry - 0.1e-6) * 1e6, delta=0.02)

    def test_short_search_gives_its_cycles_alone(self):
        self.assertEqual(self.run_wake(trim_high_us=13.0), {"trim_cycles": 13})

    def test_trim_never_high_gives_no_offset(self):
        self.assertEqual(self.run_wake(trim_high_us=0.0), {"trim_cycles": 0})

    def test_missing_rdy_gives_no_offset(self):
        self.assertEqual(self.run_wake(rdy_us=30.0), {"trim_cycles": 14})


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


class Step(unittest.TestCase):
    def test_worse_edge_in_either_order(self):
        for rise_tau, fall_tau in ((80e-9, 120e-9), (120e-9, 80e-9)):
            columns = {"time": [], "v(vout)": []}
            for k in range(12001):
                t = k * 1e-9
                if t < 2.005e-6:
                    v = 0.25
                elif t < 7.005e-6:
                    v = 0.35 - 0.1 * math.exp(-(t - 2.005e-6) / rise_tau)
                else:
                    v = 0.25 + 0.1 * math.exp(-(t - 7.005e-6) / fall_tau)
                columns["time"].append(t)
                columns["v(vout)"].append(v)
            with tempfile.TemporaryDirectory() as folder:
                write_table(folder, "step.txt", columns)
                figures = measure.measure_step(folder)
            worst = max(rise_tau, fall_tau) * math.log(1000)
            self.assertAlmostEqual(figures["settle_ns"], worst * 1e9, delta=2.0)
            self.assertAlmostEqual(figures["rise_ns"], rise_tau * math.log(1000) * 1e9, delta=2.0)


if __name__ == "__main__":
    unittest.main()
