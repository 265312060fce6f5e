import cmath
import math
import os
import tempfile
import unittest

from benches.spread import SpreadError
from benches import dac
from benches.measure import MeasureError
from model import bench, blocks, noise, rnmc, spectrum, spice, trim, trim_yield


def stages(**changes):
    # a stage2 gain of 1e5 keeps the inner capacitor at cc2
    values = dict(gm1=100e-6, go1=1e-6, gm2=300e-6, go2=3e-9, gm3=5e-3, go3=50e-6,
                  gof=1e3, cc1=4e-12, cc2=1e-18, cload=100e-12)
    values.update(changes)
    return rnmc.Stages(**values)


class LoopTest(unittest.TestCase):
    def test_single_pole(self):
        # cc2 and rv tiny put p2, p3 and both zeros decades away: an integrator at gm1/cc1
        loop = rnmc.Loop(stages())
        expected = 100e-6 / 4e-12 / (2 * math.pi)
        self.assertAlmostEqual(loop.unity_frequency() / expected, 1.0, delta=0.001)
        self.assertAlmostEqual(loop.phase_margin(), 90.0, delta=0.1)
        self.assertAlmostEqual(loop.gain_db(), 20 * math.log10(100 * 1e5 * 100), places=6)

    def test_two_poles_with_known_margin(self):
        # p2 placed at gm1/cc1: unity at 0.786 of it, 51.8 degrees of margin
        omega_t = 100e-6 / 4e-12
        cc2 = 5e-3 * 4e-12 / (omega_t * (100e-12 + 4e-12))
        loop = rnmc.Loop(stages(cc2=cc2))
        self.assertAlmostEqual(loop.wp2 / omega_t, 1.0, delta=1e-3)
        self.assertAlmostEqual(loop.unity_frequency() * 2 * math.pi / omega_t,
                               math.sqrt((math.sqrt(5) - 1) / 2), delta=2e-3)
        self.assertAlmostEqual(loop.phase_margin(), 51.83, delta=0.1)

    def test_signs_of_poles_and_zeros(self):
        # each singularity alone at 1 Mrad/s turns the phase by 45 degrees there, a phase lead
        # for the follower zero and a lag for the poles and the right-half-plane zero
        far = 1e30
        for name, expected in (("wz1", 45.0), ("wz2", -45.0), ("wp2", -45.0), ("wp3", -45.0), ("wp1", -45.0)):
            loop = rnmc.Loop(stages())
            loop.a0 = 1.0
            loop.wp1 = loop.wp2 = loop.wp3 = loop.wz1 = loop.wz2 = far
            setattr(loop, name, 1e6)
            phase = math.degrees(cmath.phase(loop.gain(1e6 / (2 * math.pi))))
            self.assertAlmostEqual(phase, expected, delta=1e-6, msg=name)

    def test_margin_matches_gain_phase(self):
        loop = rnmc.Loop(stages(gm1=140.8e-6, go1=3.4e-6, gm2=319.7e-6, go2=8.79e-6, gm3=5.453e-3,
                                go3=299e-6, gof=701.6e-6, cc1=4.064e-12, cc2=1.018e-12))
        unity = loop.unity_frequency()
        self.assertAlmostEqual(abs(loop.gain(unity)), 1.0, delta=1e-6)
        self.assertAlmostEqual(loop.phase_margin(), 180 + math.degrees(cmath.phase(loop.gain(unity))), delta=1e-6)

    def test_right_half_plane_zero_costs_phase(self):
        # stage2's gain moves the second pole too, so the zero alone is moved here
        far = rnmc.Loop(stages())
        near = rnmc.Loop(stages())
        near.wz2 = 10 * 100e-6 / 4e-12
        self.assertLess(near.phase_margin(), far.phase_margin() - 1.0)

    def test_second_pole_with_finite_stage2_gain(self):
        # a2 = 100 / 10 = 10, so the inner capacitor is 1 + (4 + 1) / 10 = 1.5 pF; gamma = 6
        # p2 = 6m 4p / (1.5p 100p + 4p 1p (1 + 6 + 0.1)) = 24e-15 / 178.4e-24
        # p3 = 10 178.4e-24 / (4p 1p 100p 1k)
        loop = rnmc.Loop(stages(gm2=100e-6, go2=10e-6, gm3=6e-3, gof=1e-3, cc1=4e-12, cc2=1e-12))
        self.assertAlmostEqual(loop.inner / 1.5e-12, 1.0, delta=1e-6)
        self.assertAlmostEqual(loop.wp2 / 1.345291e8, 1.0, delta=1e-5)
        self.assertAlmostEqual(loop.wp3 / 4.46e9, 1.0, delta=1e-5)

    def test_second_pole_in_class_ab(self):
        # a2 = 310 / 10 = 31, so the inner capacitor is 1 + (30 + 1) / 31 = 2 pF, twice cc2;
        # gamma = 12m / 0.6m = 20
        # p2 = 12m 30p / (2p 10n + 30p 1p (1 + 20 + 1/31)) = 3.6e-13 / 2.0630968e-20
        # p3 = 31 2.0630968e-20 / (30p 1p 10n 1.6667k)
        loop = rnmc.Loop(stages(gm2=310e-6, go2=10e-6, gm3=12e-3, go3=300e-6, gof=0.6e-3,
                                cc1=30e-12, cc2=1e-12, cload=10e-9))
        self.assertAlmostEqual(loop.inner / 2e-12, 1.0, delta=1e-6)
        self.assertAlmostEqual(loop.wp2 / 1.744950e7, 1.0, delta=1e-5)
        self.assertAlmostEqual(loop.wp3 / 1.279120e9, 1.0, delta=1e-5)

    def test_no_unity_crossing_fails(self):
        loop = rnmc.Loop(stages(gm1=1e-12))
        with self.assertRaises(ValueError):
            loop.unity_frequency()


class NoiseTest(unittest.TestCase):
    def test_flicker_interpolation(self):
        frequencies = [10.0, 1000.0]
        values = [1e-6, 1e-7]
        self.assertAlmostEqual(noise.interpolate(frequencies, values, 100.0) / math.sqrt(1e-6 * 1e-7), 1.0, places=9)

    def test_outside_spectrum_fails(self):
        with self.assertRaises(ValueError):
            noise.interpolate([10.0, 1000.0], [1e-6, 1e-7], 1e4)

    def test_first_stage_and_source(self):
        fitted = blocks.Blocks(stages(), 0.0, 0.0, 1e9, {}, {
            1: ([1.0, 1e6], [30e-9, 30e-9]), 2: ([1.0, 1e6], [0.0 + 1e-30, 1e-30]), 3: ([1.0, 1e6], [1e-30, 1e-30])})
        density = noise.input_density(1e4, fitted, 1e3, 27.0)
        source = math.sqrt(4 * noise.BOLTZMANN * 300.15 * 1e3)
        self.assertAlmostEqual(density, math.sqrt(30e-9 ** 2 + source ** 2), delta=1e-12)


# block values of the model bench at tt (signoff sim signoff/hoylen.toml model --corner tt),
# from the run's stages.json, and c1 and c2 read from its forward and backward tables at
# 100 kHz as blocks.extract reads them
TYPICAL = dict(gm1=140.78e-6, go1=3.4026e-6, gm2=319.73e-6, go2=8.7892e-6, gm3=5.4532e-3, go3=299.04e-6,
               gof=701.62e-6, cc1=4.0643e-12, cc2=1.0182e-12, cload=100e-12)
TYPICAL_C1 = 0.3368e-12
TYPICAL_C2 = 0.4564e-12

# the same at ab = 1 and 10 nF, from stages_ab.json
TYPICAL_AB = dict(gm1=140.78e-6, go1=3.4014e-6, gm2=319.92e-6, go2=8.784e-6, gm3=12.112e-3, go3=370.46e-6,
                  gof=690.0e-6, cc1=30.039e-12, cc2=1.0182e-12, cload=10e-9)


def determinant(matrix):
    rows = [list(row) for row in matrix]
    result = 1.0
    for k in range(len(rows)):
        pivot = max(range(k, len(rows)), key=lambda r: abs(rows[r][k]))
        if rows[pivot][k] == 0:
            return 0.0
        if pivot != k:
            rows[k], rows[pivot] = rows[pivot], rows[k]
            result = -result
        result *= rows[k][k]
        for r in range(k + 1, len(rows)):
            factor = rows[r][k] / rows[k][k]
            for c in range(k, len(rows)):
                rows[r][c] -= factor * rows[k][c]
    return result


def nodal(values, s, c1=0.0, c2=0.0):
    """Admittance matrix of v1, v2, vf and vout, the follower being v2 behind 1/gof."""
    v = values
    return [
        [v["go1"] + s * (c1 + v["cc1"] + v["cc2"]), 0, -s * v["cc2"], -s * v["cc1"]],
        [v["gm2"], v["go2"] + s * c2, 0, 0],
        [-s * v["cc2"], -v["gof"], v["gof"] + s * v["cc2"], 0],
        [-s * v["cc1"], -v["gm3"], 0, v["go3"] + s * (v["cload"] + v["cc1"])],
    ]


def to_output(matrix, currents):
    """Numerator of vout by Cramer's rule, for these currents into the four nodes."""
    return determinant([row[:3] + [current] for row, current in zip(matrix, currents)])


def polynomial(function, radius, points=8):
    """Coefficients in s of a polynomial of degree below points, from samples on a circle."""
    samples = [function(radius * cmath.exp(2j * math.pi * n / points)) for n in range(points)]
    return [sum(value * cmath.exp(-2j * math.pi * k * n / points) for n, value in enumerate(samples))
            / points / radius ** k for k in range(points)]


def polynomial_roots(coefficients, radius):
    """Roots by Durand-Kerner iteration in s / radius, after dropping vanishing top terms."""
    scaled = [c * radius ** k for k, c in enumerate(coefficients)]
    largest = max(abs(c) for c in scaled)
    while abs(scaled[-1]) < 1e-9 * largest:
        scaled.pop()
    monic = [c / scaled[-1] for c in scaled]
    value = lambda x: sum(c * x ** k for k, c in enumerate(monic))
    roots = [(0.4 + 0.9j) ** k for k in range(len(monic) - 1)]
    for _ in range(500):
        roots = [x - value(x) / math.prod(x - y for j, y in enumerate(roots) if j != i) for i, x in enumerate(roots)]
    if any(abs(value(x)) > 1e-9 * max(1.0, abs(x)) ** (len(monic) - 1) for x in roots):
        raise ArithmeticError("roots did not converge")
    return sorted((x * radius for x in roots), key=abs)


def exact_roots(values, radius):
    poles = polynomial_roots(polynomial(lambda s: determinant(nodal(values, s)), radius), radius)
    zeros = polynomial_roots(polynomial(
        lambda s: to_output(nodal(values, s), [values["gm1"], 0, 0, 0]), radius), radius)
    return poles, zeros


class TypicalLoopTest(unittest.TestCase):
    def compare(self, loop, poles, zeros, tolerances):
        self.assertEqual((len(poles), len(zeros)), (3, 2))
        for name, model_root, exact, tolerance in (
                ("wp1", -loop.wp1, poles[0], tolerances[0]), ("wp2", -loop.wp2, poles[1], tolerances[1]),
                ("wp3", -loop.wp3, poles[2], tolerances[2]), ("wz1", -loop.wz1, zeros[0], 1e-6),
                ("wz2", loop.wz2, zeros[1], 1e-6)):
            self.assertLess(abs(model_root / exact - 1), tolerance, msg=f"{name} {model_root:.4g} {exact:.4g}")

    def test_poles_and_zeros(self):
        # the model leaves out c1 and c2, so the reference does too
        loop = rnmc.Loop(rnmc.Stages(**TYPICAL))
        self.assertAlmostEqual(loop.gamma, 7.772, delta=0.01)
        poles, zeros = exact_roots(TYPICAL, 1e8)

        # p2 and p3 are separated-pole approximations, 3.1 and 1.6 % from the exact roots here.
        # Without the stage2 gain term p2 reads 6.8 % high.
        self.compare(loop, poles, zeros, (0.03, 0.04, 0.025))

        # the same roots in Hz from the cubic expanded by hand from the nodal equations, as a
        # check on the helpers above
        exact_hz = [abs(root) / (2 * math.pi) for root in poles + zeros]
        for figure, expected in zip(exact_hz, (197.7, 23.92e6, 1470.8e6, 109.67e6, 7768e6)):
            self.assertAlmostEqual(figure / expected, 1.0, delta=1e-3)

    def test_poles_and_zeros_in_class_ab(self):
        # at 10 nF the stage2 term halves p2, and the model keeps it within 2 %
        loop = rnmc.Loop(rnmc.Stages(**TYPICAL_AB))
        poles, zeros = exact_roots(TYPICAL_AB, 1e7)
        self.compare(loop, poles, zeros, (0.01, 0.02, 0.02))
        exact_hz = [abs(root) / (2 * math.pi) for root in poles + zeros]
        for figure, expected in zip(exact_hz, (15.067, 3.0539e6, 249.06e6, 107.85e6, 2337.2e6)):
            self.assertAlmostEqual(figure / expected, 1.0, delta=1e-3)

    def test_gain(self):
        loop = rnmc.Loop(rnmc.Stages(**TYPICAL))
        exact = to_output(nodal(TYPICAL, 0.0), [TYPICAL["gm1"], 0, 0, 0]) / determinant(nodal(TYPICAL, 0.0))
        self.assertAlmostEqual(loop.a0 / abs(exact), 1.0, delta=1e-9)
        self.assertAlmostEqual(loop.gain_db(), 88.77, delta=0.01)


class BenchTest(unittest.TestCase):
    def loop_table(self, loop, wp2):
        """Phase of loop with its second pole moved to wp2, in degrees from 1 Hz to 1 GHz."""
        moved = rnmc.Loop(loop.stages)
        moved.wp2 = wp2
        frequencies = [10 ** (k / 50) for k in range(451)]
        return frequencies, [math.degrees(cmath.phase(moved.gain(frequency))) for frequency in frequencies]

    def test_implied_pole(self):
        loop = rnmc.Loop(rnmc.Stages(**TYPICAL_AB))
        for factor in (0.5, 1.0, 1.7):
            frequencies, phases = self.loop_table(loop, loop.wp2 * factor)
            implied = bench.implied_pole(loop, frequencies, phases)
            self.assertAlmostEqual(implied / (loop.wp2 * factor / (2 * math.pi)), 1.0, delta=1e-3, msg=f"{factor}")

    def test_implied_pole_without_lag_fails(self):
        # the phase of the model's other singularities alone leaves nothing for a second pole
        loop = rnmc.Loop(rnmc.Stages(**TYPICAL_AB))
        frequencies, phases = self.loop_table(loop, 1e30)
        with self.assertRaises(MeasureError):
            bench.implied_pole(loop, frequencies, phases)

    def test_implied_pole_garbled_table_fails(self):
        loop = rnmc.Loop(rnmc.Stages(**TYPICAL_AB))
        frequencies, phases = self.loop_table(loop, loop.wp2)
        for columns in ((frequencies[:100], phases[:100]), (frequencies, phases[:-1]),
                        (frequencies, [value + 180 for value in phases])):
            with self.assertRaises(MeasureError):
                bench.implied_pole(loop, *columns)

    def test_class_ab_names(self):
        self.assertEqual(bench.class_ab_name("ugf_error_pct"), "ugf_error_ab_pct")
        self.assertEqual(bench.class_ab_name("transistor_pm_deg"), "transistor_pm_ab_deg")
        self.assertEqual(bench.class_ab_name("gamma"), "gamma_ab")
        self.assertEqual(bench.class_ab_name("transistor_crossings"), "transistor_crossings_ab")

    def test_block_deck_of_each_mode(self):
        decks = {ab: blocks.DECK.format(header="h", netlist="n", cload="10n", vref=0.3, ab=ab,
                                        noise="" if ab else blocks.NOISE) for ab in (0, 1)}
        self.assertIn(".param cload=10n vref=0.3 ab=1", decks[1])
        self.assertIn("noise v(sense1)", decks[0])
        self.assertNotIn("noise v(", decks[1])
        for deck in decks.values():
            self.assertIn("xdrive3 vdd 0 ab hi 0 v2c lg3 vbn3 hoylen_abdrive", deck)


class TypicalNoiseTest(unittest.TestCase):
    def referral(self, stage, frequency):
        """|vout per volt at a stage's input| over |vout per volt at the buffer's input|.

        Closing the loop divides both by the same 1 + loop gain, so the open-loop ratio is the
        closed-loop input referral.
        """
        s = 2j * math.pi * frequency
        matrix = nodal(TYPICAL, s, TYPICAL_C1, TYPICAL_C2)
        currents = {1: [TYPICAL["gm1"], 0, 0, 0], 2: [0, -TYPICAL["gm2"], 0, 0], 3: [0, 0, 0, TYPICAL["gm3"]]}
        return abs(to_output(matrix, currents[stage]) / to_output(matrix, currents[1]))

    def density(self, stage, frequency):
        quiet = ([1.0, 1e8], [1e-30, 1e-30])
        spectra = {k: quiet for k in (1, 2, 3)}
        spectra[stage] = ([1.0, 1e8], [100e-9, 100e-9])
        fitted = blocks.Blocks(rnmc.Stages(**TYPICAL), TYPICAL_C1, TYPICAL_C2, 1e9, {}, spectra)
        return noise.input_density(frequency, fitted, 0.0, 27.0)

    def test_each_stage_referred_to_the_input(self):
        for stage in (1, 2, 3):
            for frequency in (10e3, 1e6, 10e6):
                expected = 100e-9 * self.referral(stage, frequency)
                self.assertAlmostEqual(self.density(stage, frequency) / expected, 1.0, delta=0.01,
                                       msg=f"stage{stage} at {frequency:g} Hz")

    def test_hand_figures_of_the_referral(self):
        # at 10 kHz, go1 / gm1 with a little of v1's capacitance for stage2. For stage3 the
        # in-phase part is go1 go2 / (gm1 gm2) = 6.64e-4, and the quadrature part is the
        # follower's 2 pi f cc2 / gm1 = 4.54e-4 plus 0.69e-4 from v1's capacitance
        self.assertAlmostEqual(self.referral(2, 10e3), 0.02429, delta=0.0001)
        self.assertAlmostEqual(self.referral(3, 10e3), 8.45e-4, delta=0.05e-4)


class TrimTest(unittest.TestCase):
    def test_known_codes(self):
        self.assertEqual(trim.trimmed_error(0.0, 0.375)[0], 32)
        code, error = trim.trimmed_error(5.0, 0.375)
        self.assertEqual(code, 19)
        self.assertAlmostEqual(error, 0.125, places=9)

    def test_sign(self):
        self.assertEqual(trim.trimmed_error(-5.0, 0.375)[0], 45)

    def test_nearest_code_within_range(self):
        for start in [x * 0.05 for x in range(-230, 240)]:
            code, error = trim.trimmed_error(start, 0.375)
            self.assertLessEqual(abs(error), 0.375 / 2 + 1e-9, f"start {start}")

    def test_beyond_range_saturates(self):
        self.assertEqual(trim.trimmed_error(20.0, 0.375)[0], 0)
        self.assertEqual(trim.trimmed_error(-20.0, 0.375)[0], 63)


class ReaderTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_table(self):
        path = self.write(" frequency mag\n 1 2\n 10 3\n")
        self.assertEqual(spice.read_table(path), {"frequency": [1.0, 10.0], "mag": [2.0, 3.0]})

    def test_garbled_table_fails(self):
        for text in (" frequency mag\n 1 2\n 10\n", " frequency mag\n 1 x\n", " frequency mag\n 1 nan\n", ""):
            with self.assertRaises(spice.SimulationError):
                spice.read_table(self.write(text))

    def test_missing_table_fails(self):
        with self.assertRaises(spice.SimulationError):
            spice.read_table("/nonexistent/forward.txt")

    def test_values(self):
        log = "v1_v = 0.383\nnoise\nv2_v = 0.76\n"
        self.assertEqual(spice.read_values(log, ["v1_v", "v2_v"]), {"v1_v": 0.383, "v2_v": 0.76})
        with self.assertRaises(spice.SimulationError):
            spice.read_values(log, ["v1_v", "vf_v"])
        with self.assertRaises(spice.SimulationError):
            spice.read_values("v1_v = abc\n", ["v1_v"])

    def test_crossing(self):
        frequencies = [1e6, 1e7, 1e8, 1e9]
        magnitudes = [1.0, 1.0, 0.1, 0.01]
        self.assertAlmostEqual(blocks.crossing(frequencies, magnitudes, 0.1 ** 0.5) / 10 ** 7.5, 1.0, places=9)
        with self.assertRaises(spice.SimulationError):
            blocks.crossing(frequencies, magnitudes, 0.001)

    def test_load_units(self):
        self.assertAlmostEqual(blocks.cload_farads("100p"), 100e-12, delta=1e-24)
        self.assertAlmostEqual(blocks.cload_farads("1.5n"), 1.5e-9, delta=1e-21)
        with self.assertRaises(ValueError):
            blocks.cload_farads("big")


if __name__ == "__main__":
    unittest.main()


class DacTest(unittest.TestCase):
    def test_linear_dac(self):
        errors = [0.4 * (code - 32) for code in range(64)]
        figures = dac.linearity(errors)
        self.assertAlmostEqual(figures["step_mv"], 0.4, places=9)
        self.assertAlmostEqual(figures["range_mv"], 0.4 * 63 / 2 + 0.2, places=9)
        self.assertAlmostEqual(figures["dnl_max_lsb"], 0.0, places=9)

    def test_one_code_off(self):
        errors = [0.4 * (code - 32) for code in range(64)]
        errors[40] += 0.2
        figures = dac.linearity(errors)
        self.assertAlmostEqual(figures["dnl_max_lsb"], 0.5, places=9)
        self.assertAlmostEqual(figures["inl_max_lsb"], 0.5, places=9)

    def test_open_loop_fails(self):
        errors = [0.4 * (code - 32) for code in range(64)]
        errors[63] = 700.0
        with self.assertRaises(ValueError):
            dac.linearity(errors)

    def test_falling_dac_fails(self):
        with self.assertRaises(ValueError):
            dac.linearity([-0.4 * code for code in range(64)])


class YieldTest(unittest.TestCase):
    def test_uniform_levels_match_the_search(self):
        levels = [0.375 * (code - 32) for code in range(64)]
        for start in (-11.0, -3.3, 0.0, 0.2, 4.9, 11.7):
            self.assertAlmostEqual(trim_yield.trimmed(start, levels), trim.trimmed_error(start, 0.375)[1], places=9)

    def test_levels_file(self):
        path = os.path.join(os.path.dirname(__file__), "cases", "dac_codes_uniform.txt")
        levels = trim_yield.read_levels(path)
        self.assertEqual(len(levels), 64)
        self.assertAlmostEqual(levels[63] - levels[0], 63 * 0.375, places=6)

    def test_garbled_levels_fail(self):
        good = "code error_mv\n" + "".join(f"{code} {0.375 * (code - 32):.6f}\n" for code in range(64))
        for text in (good.replace("error_mv", "error"), good.replace("\n5 ", "\n6 ", 1),
                     good.replace("-11.625000", "x"), "code error_mv\n0 1.0\n"):
            handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
            handle.write(text)
            handle.close()
            self.addCleanup(os.unlink, handle.name)
            with self.assertRaises(SpreadError):
                trim_yield.read_levels(handle.name)

    def test_missing_levels_fail(self):
        with self.assertRaises(SpreadError):
            trim_yield.read_levels("/nonexistent/dac_codes.txt")


class SearchNoiseTest(unittest.TestCase):
    def test_white_noise(self):
        frequencies = [10 ** (k / 10) for k in range(0, 61)]
        fitted = blocks.Blocks(stages(), 0.0, 0.0, 1e9, {}, {1: (frequencies, [10e-9] * len(frequencies))})
        self.assertAlmostEqual(spectrum.search_noise(fitted, 1e4) / (10e-9 * math.sqrt(1e4 - 1)), 1.0, places=6)
