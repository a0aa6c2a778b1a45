"""HP/LP unit model: network, fits and two-tone arithmetic."""

import math

import numpy as np

Q_COIL = 15.0
F_Q = 2.44e9
Z_LINE = 50.0

# linear parameters of one line, fitted in log space
LINEAR = ("cs", "cp", "cx", "ct", "cy", "ron_s", "ron_p", "gs_off", "gp_off")
START = {"cs": 2.9e-12, "cp": 1.5e-13, "cx": 5e-14, "ct": 1.5e-13, "cy": 5e-14,
         "ron_s": 1.6, "ron_p": 6.3, "gs_off": 1e-4, "gp_off": 1e-4}

# The shunt arm and the T node trade off against each other, so the fit starts from a grid of both.
STARTS_CP = (1e-13, 2e-13, 3e-13)
STARTS_CT = (5e-14, 1.5e-13, 4e-13)


class FitError(Exception):
    pass


def coil_impedance(inductance, omega):
    return 1j * omega * inductance + 2 * math.pi * F_Q * inductance / Q_COIL


def arm_admittances(values, state, omega, extra_s=0.0, extra_p=0.0):
    """Series-arm and shunt-arm admittances in state 'lp' (series on) or 'hp' (shunt on)."""
    on_s, on_p = (1.0, 0.0) if state == "lp" else (0.0, 1.0)
    series = 1j * omega * values["cs"] + on_s / values["ron_s"] + values["gs_off"] + extra_s
    shunt = 1j * omega * values["cp"] + on_p / values["ron_p"] + values["gp_off"] + extra_p
    return series, shunt


def line_voltages(values, coils, state, freq, emf, extra=(0.0, 0.0, 0.0)):
    """Node voltages of one line between 50 ohm ends for a source EMF (phasors).

    extra adds conductance across the first series arm, the second and the shunt arm."""
    omega = 2 * math.pi * freq
    series_1, shunt = arm_admittances(values, state, omega, extra[0], extra[2])
    series_2, _ = arm_admittances(values, state, omega, extra[1], 0.0)
    z_in = coil_impedance(coils["ls_in"], omega)
    z_out = coil_impedance(coils["ls_out"], omega)
    y_x = 1j * omega * values["cx"]
    y_y = 1j * omega * values["cy"] + 1 / coil_impedance(coils["lp"], omega)
    z_shunt = 1 / shunt + 1 / y_y
    y_t = 1j * omega * values["ct"] + 1 / z_shunt

    # walk back from a 1 V load
    v_out = 1.0
    current = v_out / Z_LINE
    v_xo = v_out + current * z_out
    current += v_xo * y_x
    v_t = v_xo + current / series_2
    current += v_t * y_t
    v_x = v_t + current / series_1
    current += v_x * y_x
    v_in = v_x + current * z_in
    scale = emf / (v_in + current * Z_LINE)
    v_y = v_t - (v_t / z_shunt) / shunt
    return {name: value * scale for name, value in
            (("in", v_in), ("x", v_x), ("t", v_t), ("y", v_y), ("xo", v_xo), ("out", v_out))}


def s_parameters(values, coils, state, freqs):
    """S11, S21 and S22 of one line between 50 ohm ports, per frequency."""
    result = {"s11": [], "s21": [], "s22": []}
    for freq in freqs:
        forward = line_voltages(values, coils, state, freq, 2.0)
        result["s21"].append(forward["out"])
        result["s11"].append(forward["in"] - 1.0)
        mirrored = dict(coils, ls_in=coils["ls_out"], ls_out=coils["ls_in"])
        reverse = line_voltages(values, mirrored, state, freq, 2.0)
        result["s22"].append(reverse["in"] - 1.0)
    return {key: np.array(value) for key, value in result.items()}


def levenberg_marquardt(residual, start, iterations=200, tolerance=1e-12):
    """Least squares by Levenberg-Marquardt with a forward-difference Jacobian."""
    point = np.array(start, dtype=float)
    error = residual(point)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((error.size, point.size))
        for k in range(point.size):
            step = 1e-6 * max(1.0, abs(point[k]))
            moved = point.copy()
            moved[k] += step
            jacobian[:, k] = (residual(moved) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        while damping < 1e12:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = point + delta
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error)
            if np.isfinite(trial_cost) and trial_cost < cost:
                improved = True
                relative = (cost - trial_cost) / max(cost, 1e-300)
                point, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
        if not improved or relative < tolerance:
            break
    return point, cost


def fit_linear(data, coils, freqs):
    """Fit the line's network to S11, S21 and S22 of both states."""
    for state in ("lp", "hp"):
        for key in ("s11", "s21", "s22"):
            values = np.asarray(data[state][key])
            if values.shape != (len(freqs),) or not np.all(np.isfinite(values)):
                raise FitError(f"{state} {key}: expected {len(freqs)} finite points")

    # keep each value within four decades of its start while searching
    def unpack(point):
        return {name: START[name] * math.exp(min(max(value - math.log(START[name]), -9.2), 9.2))
                for name, value in zip(LINEAR, point)}

    def residual(point):
        values = unpack(point)
        parts = []
        for state in ("lp", "hp"):
            model = s_parameters(values, coils, state, freqs)
            for key in ("s11", "s21", "s22"):
                difference = model[key] - data[state][key]
                parts.extend([difference.real, difference.imag])
        return np.concatenate(parts)

    best = None
    for cp in STARTS_CP:
        for ct in STARTS_CT:
            start = dict(START, cp=cp, ct=ct)
            point, cost = levenberg_marquardt(residual, [math.log(start[name]) for name in LINEAR])
            if best is None or cost < best[1]:
                best = (point, cost)
    values = unpack(best[0])
    worst = 0.0
    for state in ("lp", "hp"):
        model = s_parameters(values, coils, state, freqs)
        worst = max(worst, float(np.max(np.abs(phase_difference(model["s21"], data[state]["s21"])))))
    return values, worst


def phase_difference(a, b):
    """Phase of a against b in degrees, wrapped to +/-180."""
    return np.degrees(np.angle(np.asarray(a) / np.asarray(b)))


def turn_on_current(voltage, conductance, onset, smoothing):
    """Odd current of an off switch that turns on past its onset voltage, less its slope at zero.

    Far above the onset it conducts as the channel's conductance, far below it follows sinh."""
    voltage = np.asarray(voltage, dtype=float)
    above = np.logaddexp(0.0, (voltage - onset) / smoothing)
    below = np.logaddexp(0.0, (-voltage - onset) / smoothing)
    slope = 2.0 * math.exp(-onset / smoothing) / (1.0 + math.exp(-onset / smoothing))
    return conductance * (smoothing * (above - below) - slope * voltage)


# angles of a half sine period for the describing function
HALF_PERIOD = (np.arange(256) + 0.5) * math.pi / 256


def describing_conductance(amplitude, conductance, onset, smoothing):
    """Conductance that carries the fundamental of the turn-on current at this sine amplitude."""
    if amplitude <= 0.0:
        return 0.0
    current = turn_on_current(amplitude * np.sin(HALF_PERIOD), conductance, onset, smoothing)
    return float(2.0 / amplitude * np.mean(current * np.sin(HALF_PERIOD)))


def arm_amplitudes(nodes):
    """Amplitudes across the first series arm, the second and the shunt arm."""
    return [abs(nodes["x"] - nodes["t"]), abs(nodes["t"] - nodes["xo"]), abs(nodes["t"] - nodes["y"])]


def describing_gain(values, coils, state, freq, emf, turn_on, iterations=40):
    """Line gain v_out/emf with the off switches' turn-on current as amplitude-dependent conductance.

    turn_on holds conductance, onset and smoothing of the off switch of this state. The off arms'
    amplitudes are solved by Newton's method, halving any step that does not shrink the error."""
    arms = [0, 1] if state == "hp" else [2]

    def nodes_at(amplitudes):
        extra = [0.0, 0.0, 0.0]
        for arm, amplitude in zip(arms, amplitudes):
            extra[arm] = describing_conductance(amplitude, *turn_on)
        return line_voltages(values, coils, state, freq, emf, extra)

    def error(amplitudes):
        measured = arm_amplitudes(nodes_at(amplitudes))
        return np.array([measured[arm] for arm in arms]) - amplitudes

    amplitudes = np.array([arm_amplitudes(nodes_at(np.zeros(len(arms))))[arm] for arm in arms])
    amplitudes = settle_amplitudes(error, amplitudes, iterations, emf)
    return nodes_at(amplitudes)["out"] / emf


def settle_amplitudes(error, amplitudes, iterations, emf):
    """Off-switch amplitudes where error() vanishes, by Newton's method with step halving."""
    current = error(amplitudes)
    for _ in range(iterations):
        if np.max(np.abs(current)) < 1e-9 * max(1.0, float(np.max(amplitudes))):
            return amplitudes
        jacobian = np.empty((amplitudes.size, amplitudes.size))
        for k in range(amplitudes.size):
            moved = amplitudes.copy()
            moved[k] += 1e-7 * max(1.0, amplitudes[k])
            jacobian[:, k] = (error(moved) - current) / (moved[k] - amplitudes[k])
        step = np.linalg.solve(jacobian, -current)
        for _ in range(30):
            trial = np.maximum(amplitudes + step, 0.0)
            trial_error = error(trial)
            if np.max(np.abs(trial_error)) < np.max(np.abs(current)):
                break
            step *= 0.5
        amplitudes, current = trial, trial_error
    raise FitError(f"the describing function did not settle at an EMF of {emf:.3g} V")


# search range of the turn-on onset and smoothing, in volts
TURN_ON_LOW = (0.05, 0.01)
TURN_ON_HIGH = (10.0, 1.0)

# An off swap path holds the whole line voltage across a stack of two, so its onset starts higher.
SWAP_ONSETS = (1.0, 2.0, 4.0)


def fit_turn_on(values, coils, state, freq, emfs, compression_db):
    """Turn-on current of the off switch from the gain compression measured at each source EMF."""
    # A switch that turns on conducts at most as it does when driven on.
    most = 1.0 / (values["ron_s"] if state == "hp" else values["ron_p"])

    def gain(emf, turn_on):
        return describing_gain(values, coils, state, freq, emf, turn_on)

    return fit_odd_term(gain, most, emfs, compression_db)


def fit_odd_term(gain, most, emfs, compression_db, onsets=(0.5, 1.0, 2.0)):
    """Conductance, onset and smoothing of a turn-on current that reproduce the measured compression.

    gain(emf, turn_on) is the network's gain with that turn-on current, and most bounds its
    conductance."""
    emfs = np.asarray(emfs, dtype=float)
    compression_db = np.asarray(compression_db, dtype=float)
    if emfs.size < 3 or emfs.size != compression_db.size or not np.all(np.isfinite(compression_db)):
        raise FitError("the turn-on fit needs at least three matching EMF and compression points")
    small = abs(gain(emfs[0] * 1e-3, (0.0, 1.0, 0.1)))
    low = (most * 1e-4,) + TURN_ON_LOW
    high = (most,) + TURN_ON_HIGH

    def unpack(point):
        return tuple(math.exp(min(max(value, math.log(bottom)), math.log(top)))
                     for value, bottom, top in zip(point, low, high))

    def residual(point):
        turn_on = unpack(point)
        model = [20 * math.log10(abs(gain(e, turn_on)) / small) for e in emfs]
        return np.array(model) - compression_db

    best = None
    for onset in onsets:
        for smoothing in (0.1,):
            start = [math.log(0.3 * most), math.log(onset), math.log(smoothing)]
            point, cost = levenberg_marquardt(residual, start, iterations=40)
            if best is None or cost < best[1]:
                best = (point, cost)
    point, cost = best
    return unpack(point), math.sqrt(cost / emfs.size)


# polarity swap: parameters of the lattice, fitted in log space
SWAP_LINEAR = ("ron_straight", "ron_cross", "c_straight", "c_cross", "c_in", "c_out", "g_off")
SWAP_START = {"ron_straight": 3.2, "ron_cross": 3.2, "c_straight": 2e-13, "c_cross": 2e-13,
              "c_in": 3e-13, "c_out": 3e-13, "g_off": 1e-4}
STARTS_NODE = (1e-13, 3e-13, 8e-13)
Z_DIFF = 2 * Z_LINE


def swap_admittances(values, state, omega, extra=0.0):
    """Straight and cross path admittances in state 'straight' or 'cross'.

    extra adds conductance to the paths that are off in this state."""
    on = 1.0 if state == "straight" else 0.0
    straight = (1j * omega * values["c_straight"] + on / values["ron_straight"] + values["g_off"]
                + (1.0 - on) * extra)
    cross = (1j * omega * values["c_cross"] + (1.0 - on) / values["ron_cross"] + values["g_off"]
             + on * extra)
    return straight, cross


def swap_voltages(values, coils, state, freq, emf, extra=0.0):
    """Differential voltages of the swap between its coils and 100 ohm ends, for a differential EMF.

    Both lines are alike, so the lattice's differential admittances are half the sum of its paths at
    each port and half their difference across it."""
    omega = 2 * math.pi * freq
    straight, cross = swap_admittances(values, state, omega, extra)
    y_11 = (straight + cross + 1j * omega * values["c_in"]) / 2
    y_22 = (straight + cross + 1j * omega * values["c_out"]) / 2
    y_21 = (cross - straight) / 2
    z_in = 2 * coil_impedance(coils["ls_in"], omega)
    z_out = 2 * coil_impedance(coils["ls_out"], omega)

    # walk back from a 1 V load
    v_out = 1.0
    current = v_out / Z_DIFF
    v_2 = v_out + current * z_out
    v_1 = (-current - y_22 * v_2) / y_21
    current = y_11 * v_1 + y_21 * v_2
    v_in = v_1 + current * z_in
    scale = emf / (v_in + current * Z_DIFF)
    return {name: value * scale for name, value in
            (("in", v_in), ("c1", v_1), ("c2", v_2), ("out", v_out))}


def swap_off_amplitude(nodes, state):
    """Amplitude across each off path: c1_p to c2_n when straight, c1_p to c2_p when crossed."""
    sign = 1.0 if state == "straight" else -1.0
    return abs(nodes["c1"] + sign * nodes["c2"]) / 2


def swap_sparameters(values, coils, state, freqs):
    """Differential S11, S21 and S22 of the swap with its coils between 100 ohm ports."""
    result = {"s11": [], "s21": [], "s22": []}
    mirrored = {"ls_in": coils["ls_out"], "ls_out": coils["ls_in"]}
    reverse_values = dict(values, c_in=values["c_out"], c_out=values["c_in"])
    for freq in freqs:
        forward = swap_voltages(values, coils, state, freq, 2.0)
        result["s21"].append(forward["out"])
        result["s11"].append(forward["in"] - 1.0)
        reverse = swap_voltages(reverse_values, mirrored, state, freq, 2.0)
        result["s22"].append(reverse["in"] - 1.0)
    return {key: np.array(value) for key, value in result.items()}


def mixed_mode(matrix):
    """Differential S11, S21 and S22 from a single-ended 4-port whose ports are in_p, in_n, out_p, out_n."""
    matrix = np.asarray(matrix)
    if matrix.ndim != 3 or matrix.shape[1:] != (4, 4):
        raise FitError("mixed-mode conversion needs a 4 by 4 S-matrix at each frequency")
    modes = np.array([[1, -1, 0, 0], [0, 0, 1, -1]]) / math.sqrt(2)
    differential = modes @ matrix @ modes.T
    return {"s11": differential[:, 0, 0], "s21": differential[:, 1, 0], "s22": differential[:, 1, 1]}


def path_capacitance(matrix, coils, freqs):
    """Sum of the straight and cross path capacitances from a single-ended 4-port.

    The port coils are taken off, and the common-mode transfer admittance between the c1 and c2
    nodes is the sum of one straight and one cross path, doubled. The differential S-parameters
    can't separate this sum from the node capacitance, so the swap fit takes it from here."""
    matrix = np.asarray(matrix)
    freqs = np.asarray(freqs, dtype=float)
    if matrix.shape != (freqs.size, 4, 4) or not np.all(np.isfinite(matrix)):
        raise FitError(f"path capacitance needs a finite 4 by 4 S-matrix at each of {freqs.size} frequencies")
    sums = []
    for freq, s in zip(freqs, matrix):
        omega = 2 * math.pi * freq
        identity = np.eye(4)
        impedance = Z_LINE * (identity + s) @ np.linalg.inv(identity - s)
        coil = [coil_impedance(coils["ls_in"], omega)] * 2 + [coil_impedance(coils["ls_out"], omega)] * 2
        admittance = np.linalg.inv(impedance - np.diag(coil))
        transfer = -np.sum(admittance[2:, :2]) / 2
        sums.append(transfer.imag / omega)
    total = float(np.mean(sums))
    if not total > 0.0:
        raise FitError(f"the paths' capacitance comes out as {total:.3g} F, not positive")
    return total


def fit_swap(data, coils, freqs, path_sum):
    """Fit the swap's lattice to S11, S21 and S22 of both states, with the paths' capacitances summing
    to path_sum."""
    for state in ("straight", "cross"):
        for key in ("s11", "s21", "s22"):
            values = np.asarray(data[state][key])
            if values.shape != (len(freqs),) or not np.all(np.isfinite(values)):
                raise FitError(f"{state} {key}: expected {len(freqs)} finite points")
    if not path_sum > 0.0:
        raise FitError("the paths' capacitance must be positive")

    # keep each value within four decades of its start while searching
    def unpack(point):
        return {name: SWAP_START[name] * math.exp(min(max(value - math.log(SWAP_START[name]), -9.2), 9.2))
                for name, value in zip(SWAP_LINEAR, point)}

    def residual(point):
        values = unpack(point)
        parts = []
        for state in ("straight", "cross"):
            model = swap_sparameters(values, coils, state, freqs)
            for key in ("s11", "s21", "s22"):
                difference = model[key] - data[state][key]
                parts.extend([difference.real, difference.imag])
        parts.append([math.log((values["c_straight"] + values["c_cross"]) / path_sum)])
        return np.concatenate(parts)

    best = None
    for node in STARTS_NODE:
        start = dict(SWAP_START, c_in=node, c_out=node, c_straight=path_sum / 2, c_cross=path_sum / 2)
        point, cost = levenberg_marquardt(residual, [math.log(start[name]) for name in SWAP_LINEAR])
        if best is None or cost < best[1]:
            best = (point, cost)
    values = unpack(best[0])
    worst = 0.0
    for state in ("straight", "cross"):
        model = swap_sparameters(values, coils, state, freqs)
        worst = max(worst, float(np.max(np.abs(phase_difference(model["s21"], data[state]["s21"])))))
    return values, worst


def swap_describing_gain(values, coils, state, freq, emf, turn_on, iterations=40):
    """Swap gain v_out/emf with the off paths' turn-on current as amplitude-dependent conductance.

    emf is differential. Both off paths see the same amplitude, so one amplitude is solved."""
    def nodes_at(amplitudes):
        extra = describing_conductance(amplitudes[0], *turn_on)
        return swap_voltages(values, coils, state, freq, emf, extra)

    def error(amplitudes):
        return np.array([swap_off_amplitude(nodes_at(amplitudes), state)]) - amplitudes

    amplitudes = np.array([swap_off_amplitude(nodes_at(np.zeros(1)), state)])
    amplitudes = settle_amplitudes(error, amplitudes, iterations, emf)
    return nodes_at(amplitudes)["out"] / emf


def fit_swap_turn_on(values, coils, state, freq, emfs, compression_db):
    """Turn-on current of the off paths from the swap's compression at each differential EMF."""
    most = 1.0 / (values["ron_cross"] if state == "straight" else values["ron_straight"])

    def gain(emf, turn_on):
        return swap_describing_gain(values, coils, state, freq, emf, turn_on)

    return fit_odd_term(gain, most, emfs, compression_db, SWAP_ONSETS)


def tone_amplitude(samples, step, freq):
    """Amplitude of one tone from uniform samples over a whole number of its periods."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8 or not np.all(np.isfinite(samples)):
        raise FitError("tone amplitude needs at least 8 finite samples")
    cycles = samples.size * step * freq
    if abs(cycles - round(cycles)) > 1e-3:
        raise FitError(f"window holds {cycles:.4f} periods of {freq:g} Hz, not a whole number")
    times = np.arange(samples.size) * step
    return 2.0 / samples.size * abs(np.sum(samples * np.exp(-2j * math.pi * freq * times)))


def window_drift_db(samples, step, freq):
    """Change of a tone's amplitude from the first half of a window to the second, in dB."""
    samples = np.asarray(samples, dtype=float)
    half = samples.size // 2
    first = tone_amplitude(samples[:half], step, freq)
    second = tone_amplitude(samples[half:2 * half], step, freq)
    if first <= 0.0 or second <= 0.0:
        raise FitError("a half window holds no tone")
    return 20 * math.log10(second / first)


def dbm(amplitude, resistance):
    """Power in dBm of a sine of this peak amplitude across a resistance."""
    if amplitude <= 0.0:
        raise FitError("a tone of zero amplitude has no power in dBm")
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def iip3_dbm(input_dbm, tones, products, resistance):
    """Input IP3 from one two-tone run, the worse of the two sides.

    tones and products are the output amplitudes at f1, f2 and at 2 f1 - f2, 2 f2 - f1."""
    if len(tones) != 2 or len(products) != 2:
        raise FitError("IIP3 needs two tones and two third-order products")
    sides = [input_dbm + (dbm(tone, resistance) - dbm(product, resistance)) / 2
             for tone, product in zip(tones, products)]
    return min(sides)


def worst(figures, pick):
    """The worst of a word's figures: 'min' or 'max', naming which word gave it."""
    if not figures:
        raise FitError("no figures to choose from")
    chooser = min if pick == "min" else max
    word = chooser(figures, key=lambda name: figures[name])
    return word, figures[word]


def rise_time_constant(times, values):
    """First-order time constant of one edge, from its 10 % and 90 % crossings."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 10 or times.size != values.size or not np.all(np.isfinite(values)):
        raise FitError("an edge needs at least 10 matching finite samples")
    start, final = values[0], values[-1]
    swing = final - start
    if abs(swing) < 1e-3:
        raise FitError("the edge does not move")
    progress = (values - start) / swing
    crossings = []
    for level in (0.1, 0.9):
        above = np.nonzero(progress >= level)[0]
        if above.size == 0 or above[0] == 0:
            raise FitError(f"the edge never crosses {level:.0%}")
        k = above[0]
        fraction = (level - progress[k - 1]) / (progress[k] - progress[k - 1])
        crossings.append(times[k - 1] + fraction * (times[k] - times[k - 1]))
    return (crossings[1] - crossings[0]) / math.log(9.0)


def on_fraction(gate, vth, vslope, vdd):
    """The model's switch conductance against gate voltage, 1 at vdd."""
    return np.logaddexp(0.0, (np.asarray(gate) - vth) / vslope) / np.logaddexp(0.0, (vdd - vth) / vslope)


def fit_threshold(gate, conductance, vdd):
    """vth and vslope of the on fraction from a conductance sweep of the gate."""
    gate = np.asarray(gate, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if gate.size < 5 or gate.size != conductance.size or not np.all(np.isfinite(conductance)):
        raise FitError("the threshold fit needs at least 5 matching finite points")
    top = conductance[np.argmin(np.abs(gate - vdd))]
    if not top > 0.0 or abs(gate.max() - vdd) > 1e-6 * vdd + 1e-9:
        raise FitError("the gate sweep must reach vdd with the switch conducting")
    measured = conductance / top

    # keep vslope between 10 mV and 1 V while searching
    def slope(value):
        return math.exp(min(max(value, math.log(1e-2)), 0.0))

    def residual(point):
        return on_fraction(gate, point[0], slope(point[1]), vdd) - measured

    point, cost = levenberg_marquardt(residual, [0.5 * vdd, math.log(0.05)])
    return {"vth": float(point[0]), "vslope": slope(point[1])}


def cycle_phases(samples, step, freq):
    """Phase in degrees of each whole RF cycle of uniform samples, and the cycles' mid times."""
    samples = np.asarray(samples, dtype=float)
    per_cycle = 1.0 / (freq * step)
    if abs(per_cycle - round(per_cycle)) > 1e-6 or round(per_cycle) < 8:
        raise FitError("a cycle must hold a whole number of at least 8 samples")
    per_cycle = int(round(per_cycle))
    cycles = samples.size // per_cycle
    if cycles < 2 or not np.all(np.isfinite(samples)):
        raise FitError("phase tracking needs at least two cycles of finite samples")
    blocks = samples[:cycles * per_cycle].reshape(cycles, per_cycle)
    basis = np.exp(-2j * math.pi * np.arange(per_cycle) / per_cycle)
    phases = np.degrees(np.unwrap(np.angle(blocks @ basis)))
    mids = (np.arange(cycles) + 0.5) * per_cycle * step
    return mids, phases


def settle_time(mids, phases, change, tolerance_deg):
    """Time after a change until the phase stays within the tolerance of its final value."""
    mids = np.asarray(mids, dtype=float)
    phases = np.asarray(phases, dtype=float)
    # The last fifth of the run must be flat to a tenth of the tolerance.
    tail = phases[mids >= mids[-1] - 0.2 * (mids[-1] - change)]
    if np.ptp(tail) > 0.1 * tolerance_deg:
        raise FitError("the phase had not settled by the end of the run")
    final = phases[-1]
    outside = np.nonzero(np.abs(phases - final) > tolerance_deg)[0]
    if outside.size == 0 or mids[outside[-1]] < change:
        raise FitError("the phase never moved by more than the tolerance after the change")
    return mids[outside[-1] + 1] - change
