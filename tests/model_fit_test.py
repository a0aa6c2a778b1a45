# Model fit and two-tone arithmetic

import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import model_fit  # noqa: E402

FREQS = np.linspace(2.40e9, 2.48e9, 9)
COILS = {"ls_in": 0.6e-9, "ls_out": 0.8e-9, "lp": 7.7e-9}
KNOWN = {"cs": 3.1e-12, "cp": 2.3e-13, "cx": 4e-14, "ct": 9e-14, "cy": 3e-14,
         "ron_s": 1.6, "ron_p": 11.0, "gs_off": 7e-5, "gp_off": 8e-5}


def two_tone(gain, cubic, amplitude, resistance):
    """Output tones and third-order products of y = gain x + cubic x^3 for two equal tones."""
    step = 1.0 / (64 * 2.44e9)
    count = int(round(2e-6 / step))
    times = np.arange(count) * step
    tones = (2.4395e9, 2.4405e9)
    x = amplitude * (np.sin(2 * math.pi * tones[0] * times) + np.sin(2 * math.pi * tones[1] * times))
    y = gain * x + cubic * x ** 3
    outputs = [model_fit.tone_amplitude(y, step, f) for f in tones]
    products = [model_fit.tone_amplitude(y, step, f) for f in (2 * tones[0] - tones[1], 2 * tones[1] - tones[0])]
    return outputs, products


class TwoTone(unittest.TestCase):
    def test_cubic_known_iip3(self):
        print("two-tone: cubic of known IIP3")
        resistance = 100.0
        gain, cubic = 0.8, -0.02
        a_iip3 = math.sqrt(4.0 / 3.0 * gain / abs(cubic))
        expected = 10 * math.log10(a_iip3 ** 2 / (2 * resistance) / 1e-3)
        amplitude = a_iip3 / 30
        input_dbm = 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)
        tones, products = two_tone(gain, cubic, amplitude, resistance)
        self.assertAlmostEqual(model_fit.iip3_dbm(input_dbm, tones, products, resistance), expected, delta=0.05)

    def test_expanding_cubic_gives_same_iip3(self):
        print("two-tone: the sign of the cubic does not change IIP3")
        tones, products = two_tone(0.8, 0.02, 0.2, 100.0)
        other_tones, other_products = two_tone(0.8, -0.02, 0.2, 100.0)
        self.assertAlmostEqual(model_fit.iip3_dbm(0.0, tones, products, 100.0),
                               model_fit.iip3_dbm(0.0, other_tones, other_products, 100.0), delta=0.05)

    def test_worse_side_in_both_orders(self):
        print("two-tone: the larger product sets IIP3, either side")
        low = model_fit.iip3_dbm(0.0, [1.0, 1.0], [1e-3, 2e-3], 100.0)
        high = model_fit.iip3_dbm(0.0, [1.0, 1.0], [2e-3, 1e-3], 100.0)
        self.assertAlmostEqual(low, high, places=9)
        self.assertAlmostEqual(low, 0.0 + 20 * math.log10(1.0 / 2e-3) / 2, places=9)

    def test_tone_amplitude_known(self):
        print("two-tone: amplitude of a sine over whole periods")
        step = 1e-12
        times = np.arange(4000) * step
        samples = 0.37 * np.cos(2 * math.pi * 1e9 * times + 0.3) + 0.1
        self.assertAlmostEqual(model_fit.tone_amplitude(samples, step, 1e9), 0.37, places=9)

    def test_window_drift_known(self):
        print("two-tone: drift of a tone that grows by 1 dB across its window")
        step = 1e-12
        times = np.arange(4000) * step
        envelope = np.where(times < 2e-9, 1.0, 10 ** (1 / 20))
        samples = envelope * np.sin(2 * math.pi * 1e9 * times)
        self.assertAlmostEqual(model_fit.window_drift_db(samples, step, 1e9), 1.0, places=6)
        self.assertAlmostEqual(model_fit.window_drift_db(samples[::-1], step, 1e9), -1.0, places=6)

    def test_garbled_inputs_fail(self):
        print("two-tone: missing, garbled and partial inputs fail")
        with self.assertRaises(model_fit.FitError):
            model_fit.tone_amplitude([0.0, float("nan")] * 10, 1e-12, 1e9)
        with self.assertRaises(model_fit.FitError):
            model_fit.tone_amplitude(np.zeros(1500), 1e-12, 1e9)
        with self.assertRaises(model_fit.FitError):
            model_fit.tone_amplitude([], 1e-12, 1e9)
        with self.assertRaises(model_fit.FitError):
            model_fit.iip3_dbm(0.0, [1.0], [1e-3], 100.0)
        with self.assertRaises(model_fit.FitError):
            model_fit.window_drift_db(np.zeros(4000), 1e-12, 1e9)
        with self.assertRaises(model_fit.FitError):
            model_fit.iip3_dbm(0.0, [1.0, 1.0], [0.0, 1e-3], 100.0)


class Worst(unittest.TestCase):
    def test_unequal_words_both_orders(self):
        print("worst: unequal words in both orders")
        self.assertEqual(model_fit.worst({"00": 26.0, "11": 30.0}, "min"), ("00", 26.0))
        self.assertEqual(model_fit.worst({"11": 30.0, "00": 26.0}, "min"), ("00", 26.0))
        self.assertEqual(model_fit.worst({"01": 0.2, "10": 0.9}, "max"), ("10", 0.9))
        self.assertEqual(model_fit.worst({"10": 0.9, "01": 0.2}, "max"), ("10", 0.9))

    def test_empty_fails(self):
        print("worst: no words fails")
        with self.assertRaises(model_fit.FitError):
            model_fit.worst({}, "min")


class Network(unittest.TestCase):
    def test_series_resistance_known(self):
        print("network: 10 ohm in series between 50 ohm ports")
        values = {"cs": 1e-20, "cp": 1e-20, "cx": 0.0, "ct": 0.0, "cy": 0.0,
                  "ron_s": 5.0, "ron_p": 1.0, "gs_off": 0.0, "gp_off": 0.0}
        coils = {"ls_in": 0.0, "ls_out": 0.0, "lp": 1.0}
        result = model_fit.s_parameters(values, coils, "lp", [2.44e9])
        self.assertAlmostEqual(abs(result["s21"][0]), 100.0 / 110.0, places=6)
        self.assertAlmostEqual(result["s11"][0].real, 10.0 / 110.0, places=6)

    def test_linear_fit_recovers_network(self):
        print("network: the fit recovers a known network")
        data = {state: model_fit.s_parameters(KNOWN, COILS, state, FREQS) for state in ("lp", "hp")}
        values, worst = model_fit.fit_linear(data, COILS, FREQS)
        self.assertLess(worst, 0.01)
        for name in ("cs", "cp", "ron_s", "ron_p"):
            self.assertAlmostEqual(values[name] / KNOWN[name], 1.0, delta=0.02, msg=name)

    def test_linear_fit_rejects_short_data(self):
        print("network: a state with too few points fails")
        data = {state: model_fit.s_parameters(KNOWN, COILS, state, FREQS) for state in ("lp", "hp")}
        data["hp"]["s21"] = data["hp"]["s21"][:5]
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_linear(data, COILS, FREQS)


class TurnOn(unittest.TestCase):
    def test_dead_zone_describing_function(self):
        print("turn-on: a sharp onset gives the dead-zone describing function")
        onset, amplitude = 1.0, 3.0
        ratio = onset / amplitude
        expected = 0.5 * (1 - 2 / math.pi * (math.asin(ratio) + ratio * math.sqrt(1 - ratio ** 2)))
        self.assertAlmostEqual(model_fit.describing_conductance(amplitude, 0.5, onset, 1e-4), expected, delta=1e-4)

    def test_odd_and_flat_at_zero(self):
        print("turn-on: odd, with no slope at zero")
        voltages = np.array([-1.5, -0.2, 0.0, 0.2, 1.5])
        current = model_fit.turn_on_current(voltages, 0.3, 1.0, 0.1)
        self.assertTrue(np.allclose(current, -current[::-1]))
        small = model_fit.turn_on_current(np.array([1e-6]), 0.3, 1.0, 0.1)[0]
        self.assertLess(abs(small), 1e-12)

    def test_fit_recovers_compression(self):
        print("turn-on: the fit reproduces a known compression curve")
        emfs = [math.sqrt(8 * 100 * 1e-3 * 10 ** (p / 10)) / 2 for p in (0, 10, 13, 16, 19, 22)]
        known = (0.05, 2.0, 0.15)
        small = abs(model_fit.describing_gain(KNOWN, COILS, "lp", 2.44e9, 1e-3, known))
        curve = [20 * math.log10(abs(model_fit.describing_gain(KNOWN, COILS, "lp", 2.44e9, e, known)) / small)
                 for e in emfs]
        self.assertLess(curve[-1], -0.5)
        turn_on, rms = model_fit.fit_turn_on(KNOWN, COILS, "lp", 2.44e9, emfs, curve)
        self.assertLess(rms, 0.01)

    def test_fit_rejects_mismatched_points(self):
        print("turn-on: mismatched points fail")
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_turn_on(KNOWN, COILS, "lp", 2.44e9, [0.1, 0.2, 0.3], [0.0, -0.1])


SWAP_COILS = {"ls_in": 1.4e-9, "ls_out": 2.5e-9}
SWAP_KNOWN = {"ron_straight": 3.0, "ron_cross": 3.5, "c_straight": 7e-14, "c_cross": 1.0e-13,
              "c_in": 1.3e-13, "c_out": 1.0e-13, "g_off": 1.2e-4}


def swap_four_port(values, coils, state, freq):
    """Single-ended 4-port of the swap and its coils by nodal analysis, ports in_p, in_n, out_p, out_n."""
    omega = 2 * math.pi * freq
    on = 1.0 if state == "straight" else 0.0
    straight = 1j * omega * values["c_straight"] + on / values["ron_straight"] + values["g_off"]
    cross = 1j * omega * values["c_cross"] + (1 - on) / values["ron_cross"] + values["g_off"]

    # nodes c1_p, c1_n, c2_p, c2_n
    admittance = np.zeros((4, 4), dtype=complex)
    for a, b, y in ((0, 2, straight), (1, 3, straight), (0, 3, cross), (1, 2, cross)):
        admittance[a, a] += y
        admittance[b, b] += y
        admittance[a, b] -= y
        admittance[b, a] -= y
    for node, name in ((0, "c_in"), (1, "c_in"), (2, "c_out"), (3, "c_out")):
        admittance[node, node] += 1j * omega * values[name]
    coil = [model_fit.coil_impedance(coils["ls_in"], omega)] * 2 + [model_fit.coil_impedance(coils["ls_out"], omega)] * 2
    impedance = np.linalg.inv(admittance) + np.diag(coil)
    return (impedance - 50 * np.eye(4)) @ np.linalg.inv(impedance + 50 * np.eye(4))


class Swap(unittest.TestCase):
    def test_resistive_lattice_known(self):
        print("swap: 10 ohm paths between 100 ohm ports, straight and crossed")
        values = {"ron_straight": 10.0, "ron_cross": 10.0, "c_straight": 0.0, "c_cross": 0.0,
                  "c_in": 0.0, "c_out": 0.0, "g_off": 0.0}
        coils = {"ls_in": 0.0, "ls_out": 0.0}
        straight = model_fit.swap_sparameters(values, coils, "straight", [2.44e9])
        cross = model_fit.swap_sparameters(values, coils, "cross", [2.44e9])
        self.assertAlmostEqual(straight["s21"][0].real, 100.0 / 110.0, places=9)
        self.assertAlmostEqual(cross["s21"][0].real, -100.0 / 110.0, places=9)
        self.assertAlmostEqual(straight["s11"][0].real, 1.0 / 11.0, places=9)
        self.assertAlmostEqual(cross["s22"][0].real, 1.0 / 11.0, places=9)

    def test_lattice_matches_nodal_analysis(self):
        print("swap: the lattice agrees with a nodal analysis of both lines, each state")
        for state in ("straight", "cross"):
            matrix = np.array([swap_four_port(SWAP_KNOWN, SWAP_COILS, state, f) for f in FREQS])
            differential = model_fit.mixed_mode(matrix)
            lattice = model_fit.swap_sparameters(SWAP_KNOWN, SWAP_COILS, state, FREQS)
            for key in ("s11", "s21", "s22"):
                self.assertLess(np.max(np.abs(differential[key] - lattice[key])), 1e-9, msg=f"{state} {key}")

    def test_path_capacitance_known(self):
        print("swap: the paths' capacitance from the 4-port, unequal paths in both states")
        expected = SWAP_KNOWN["c_straight"] + SWAP_KNOWN["c_cross"]
        for state in ("straight", "cross"):
            matrix = np.array([swap_four_port(SWAP_KNOWN, SWAP_COILS, state, f) for f in FREQS])
            self.assertAlmostEqual(model_fit.path_capacitance(matrix, SWAP_COILS, FREQS) / expected, 1.0, places=6)

    def test_off_amplitude_is_line_voltage(self):
        print("swap: an off path holds the whole differential voltage, either state")
        values = dict(SWAP_KNOWN, ron_straight=1e-6, ron_cross=1e-6, c_straight=0.0, c_cross=0.0,
                      c_in=0.0, c_out=0.0, g_off=0.0)
        coils = {"ls_in": 0.0, "ls_out": 0.0}
        for state in ("straight", "cross"):
            nodes = model_fit.swap_voltages(values, coils, state, 2.44e9, 2.0)
            self.assertAlmostEqual(model_fit.swap_off_amplitude(nodes, state), 1.0, places=6, msg=state)

    def test_fit_recovers_swap(self):
        print("swap: the fit recovers unequal straight and cross paths")
        data = {state: model_fit.swap_sparameters(SWAP_KNOWN, SWAP_COILS, state, FREQS)
                for state in ("straight", "cross")}
        path_sum = SWAP_KNOWN["c_straight"] + SWAP_KNOWN["c_cross"]
        values, worst = model_fit.fit_swap(data, SWAP_COILS, FREQS, path_sum)
        self.assertLess(worst, 0.01)
        for name in ("ron_straight", "ron_cross", "c_straight", "c_cross", "c_in", "c_out"):
            self.assertAlmostEqual(values[name] / SWAP_KNOWN[name], 1.0, delta=0.02, msg=name)

    def test_fit_swap_turn_on(self):
        print("swap: the turn-on fit reproduces a known compression curve, each state")
        emfs = [2 * math.sqrt(8 * 100 * 1e-3 * 10 ** (p / 10)) / 2 for p in (0, 12, 16, 20)]
        known = (0.05, 2.7, 0.25)
        for state in ("straight", "cross"):
            small = abs(model_fit.swap_describing_gain(SWAP_KNOWN, SWAP_COILS, state, 2.44e9, 1e-3, known))
            curve = [20 * math.log10(abs(model_fit.swap_describing_gain(SWAP_KNOWN, SWAP_COILS, state, 2.44e9,
                                                                        e, known)) / small) for e in emfs]
            self.assertLess(curve[-1], -1.0)
            turn_on, rms = model_fit.fit_swap_turn_on(SWAP_KNOWN, SWAP_COILS, state, 2.44e9, emfs, curve)
            self.assertLess(rms, 0.01, msg=state)

    def test_bad_inputs_fail(self):
        print("swap: short, garbled and missing inputs fail")
        data = {state: model_fit.swap_sparameters(SWAP_KNOWN, SWAP_COILS, state, FREQS)
                for state in ("straight", "cross")}
        data["cross"]["s21"] = data["cross"]["s21"][:5]
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_swap(data, SWAP_COILS, FREQS, 1.7e-13)
        good = {state: model_fit.swap_sparameters(SWAP_KNOWN, SWAP_COILS, state, FREQS)
                for state in ("straight", "cross")}
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_swap(good, SWAP_COILS, FREQS, 0.0)
        matrix = np.array([swap_four_port(SWAP_KNOWN, SWAP_COILS, "straight", f) for f in FREQS])
        garbled = matrix.copy()
        garbled[3, 1, 2] = np.nan
        with self.assertRaises(model_fit.FitError):
            model_fit.path_capacitance(garbled, SWAP_COILS, FREQS)
        with self.assertRaises(model_fit.FitError):
            model_fit.path_capacitance(matrix[:, :2, :2], SWAP_COILS, FREQS)
        with self.assertRaises(model_fit.FitError):
            model_fit.mixed_mode(matrix[0])
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_swap_turn_on(SWAP_KNOWN, SWAP_COILS, "straight", 2.44e9, [0.1, 0.2, 0.3], [0.0, -0.1])


class Gate(unittest.TestCase):
    def test_time_constant_known(self):
        print("gate: time constant of an exponential edge")
        times = np.linspace(0, 400e-9, 4001)
        self.assertAlmostEqual(model_fit.rise_time_constant(times, 1.8 * (1 - np.exp(-times / 25e-9))) / 25e-9,
                               1.0, delta=0.01)
        falling = model_fit.rise_time_constant(times, 1.8 * np.exp(-times / 40e-9))
        self.assertAlmostEqual(falling / 40e-9, 1.0, delta=0.01)

    def test_flat_edge_fails(self):
        print("gate: an edge that does not move fails")
        with self.assertRaises(model_fit.FitError):
            model_fit.rise_time_constant(np.linspace(0, 1e-7, 50), np.ones(50))

    def test_threshold_known(self):
        print("gate: threshold of a known on-fraction curve")
        gate = np.linspace(0, 1.8, 37)
        fitted = model_fit.fit_threshold(gate, 0.6 * model_fit.on_fraction(gate, 0.55, 0.04, 1.8), 1.8)
        self.assertAlmostEqual(fitted["vth"], 0.55, delta=0.01)


class Settling(unittest.TestCase):
    def phase_step(self, tau):
        freq, step = 2.44e9, 1.0 / (32 * 2.44e9)
        times = np.arange(int(400e-9 / step)) * step
        phase = np.where(times < 100e-9, 0.0, 90.0 * (1 - np.exp(-(times - 100e-9) / tau)))
        samples = np.cos(2 * math.pi * freq * times + np.radians(phase))
        return model_fit.cycle_phases(samples, step, freq)

    def test_first_order_step_known(self):
        print("settling: a first-order 90 deg step settles to 2 deg in tau ln 45")
        mids, phases = self.phase_step(20e-9)
        settled = model_fit.settle_time(mids, phases, 100e-9, 2.0)
        self.assertAlmostEqual(settled / (20e-9 * math.log(45.0)), 1.0, delta=0.02)

    def test_phase_sign_follows_lead(self):
        print("settling: a lead reads as a positive phase")
        mids, phases = self.phase_step(5e-9)
        self.assertGreater(phases[-1] - phases[0], 85.0)

    def test_unsettled_and_still_fail(self):
        print("settling: a run that ends unsettled, or never moves, fails")
        mids, phases = self.phase_step(200e-9)
        with self.assertRaises(model_fit.FitError):
            model_fit.settle_time(mids, phases, 100e-9, 2.0)
        with self.assertRaises(model_fit.FitError):
            model_fit.settle_time(mids, np.zeros(mids.size), 100e-9, 2.0)


if __name__ == "__main__":
    unittest.main(verbosity=1)
