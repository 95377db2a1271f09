# ------------------------------------------------------------------------------
# siapush_model.py   behavioural model of the push-push VCO
# ------------------------------------------------------------------------------
import math

import numpy as np


class ParameterError(ValueError):
    """A parameter record that is missing, garbled or out of range."""


# ==============================================================================
# Coupled tank
# ==============================================================================
def coupled_root(w1, w2, k, kc=0.0):
    """Lower root of (1 - k^2)(1 - kc^2) w^4 - (w1^2 + w2^2 + 2 k kc w1 w2) w^2 + w1^2 w2^2 = 0.

    k is the magnetic coupling of the two tanks and kc their capacitive
    coupling (zero for the plain two-tank equation).
    """
    if not (w1 > 0 and w2 > 0):
        raise ParameterError("uncoupled resonances must be positive")
    if not (abs(k) < 1 and abs(kc) < 1):
        raise ParameterError("coupling factors must lie inside (-1, 1)")
    a = (1 - k * k) * (1 - kc * kc)
    b = w1 * w1 + w2 * w2 + 2 * k * kc * w1 * w2
    c = w1 * w1 * w2 * w2
    # written as 2c / (b + sqrt) to keep the small root exact
    return math.sqrt(2 * c / (b + math.sqrt(b * b - 4 * a * c)))


def mode_ratio(w, inductance, capacitance):
    """Secondary over primary voltage of the mode at w (2 x 2 L and C).

    The capacitance matrix need not be symmetric: the pair's drain-to-gate
    and gate-to-drain transcapacitances differ.
    """
    l1, m = inductance[0, 0], inductance[0, 1]
    c11, c12, c21, c22 = capacitance[0, 0], capacitance[0, 1], capacitance[1, 0], capacitance[1, 1]
    return (1 - w * w * (l1 * c11 + m * c21)) / (w * w * (l1 * c12 + m * c22))


def tank_root(inductance, capacitance, iterations=50):
    """Lower root and mode ratio of the two tanks given as 2 x 2 L and C.

    The cross capacitances are folded into each tank with the mode ratio r
    (C1 = C11 + C12 r, C2 = C22 + C21 / r), which leaves the plain coupled
    equation with the magnetic k alone. r and the root are iterated together.
    """
    l1, m, l2 = inductance[0, 0], inductance[0, 1], inductance[1, 1]
    if min(l1, l2, capacitance[0, 0], capacitance[1, 1]) <= 0:
        raise ParameterError("tank inductance and capacitance must be positive")
    k = m / math.sqrt(l1 * l2)
    ratio = math.sqrt(l1 * capacitance[0, 0] / (l2 * capacitance[1, 1]))
    w = None
    for _ in range(iterations):
        c1 = capacitance[0, 0] + capacitance[0, 1] * ratio
        c2 = capacitance[1, 1] + capacitance[1, 0] / ratio
        if c1 <= 0 or c2 <= 0:
            raise ParameterError("folded tank capacitance is not positive")
        w_new = coupled_root(1 / math.sqrt(l1 * c1), 1 / math.sqrt(l2 * c2), k)
        ratio = mode_ratio(w_new, inductance, capacitance)
        if not ratio > 0:
            raise ParameterError(f"the lower mode has a gate ratio of {ratio:.3f}")
        if w is not None and abs(w_new - w) < 1e-9 * w:
            return w_new, ratio
        w = w_new
    raise ParameterError("the tank root did not converge")


# ==============================================================================
# Large-signal averages
# ==============================================================================
def describing_capacitance(voltage, capacitance, bias, amplitude, points=64):
    """First-harmonic capacitance of C(v) under v = bias + amplitude cos(theta).

    The fundamental current of q(v(t)) is C_eff dv/dt with
    C_eff = (1/pi) * integral of C(v(theta)) sin^2(theta) over one period.
    """
    voltage = np.asarray(voltage, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if voltage.ndim != 1 or len(voltage) < 2 or len(voltage) != len(capacitance):
        raise ParameterError("C-V curve needs two or more matching points")
    if np.any(np.diff(voltage) <= 0):
        raise ParameterError("C-V curve voltages must rise")
    if not np.all(np.isfinite(capacitance)):
        raise ParameterError("C-V curve holds a value that is not a number")
    low, high = bias - abs(amplitude), bias + abs(amplitude)
    if low < voltage[0] - 1e-9 or high > voltage[-1] + 1e-9:
        raise ParameterError(f"swing {low:.3f} to {high:.3f} V leaves the C-V curve "
                             f"({voltage[0]:.3f} to {voltage[-1]:.3f} V)")
    theta = (np.arange(points) + 0.5) * 2 * math.pi / points
    values = np.interp(bias + amplitude * np.cos(theta), voltage, capacitance)
    return float(2.0 / points * np.sum(values * np.sin(theta) ** 2))


def series(first, second):
    return first * second / (first + second)


# ==============================================================================
# Transformer
# ==============================================================================
def lossy_inductor(resistance, inductance, w):
    """Admittance matrix of a coupled R + jwL pair at w."""
    return np.linalg.inv(resistance + 1j * w * inductance)


def parallel_inductance(resistance, inductance, w):
    """Inductance matrix whose susceptance equals that of R + jwL at w."""
    susceptance = np.imag(lossy_inductor(resistance, inductance, w))
    return np.linalg.inv(-w * susceptance)


# ==============================================================================
# Amplitude
# ==============================================================================
def mode_conductance(conductance, ratio):
    """Loss of the mode referred to the drains: G11 + 2 G12 r + G22 r^2."""
    return conductance[0, 0] + 2 * conductance[0, 1] * ratio + conductance[1, 1] * ratio * ratio


def current_limited_peak(tail_current, resistance):
    """Differential drain peak of a fully switched pair, (2/pi) I R across the drains."""
    return 2.0 / math.pi * tail_current * resistance


def phasor(theta, values, order):
    """Complex amplitude of one harmonic from samples at equal phase steps.

    The samples are the midpoints of equal steps over half a period (even
    orders only, or an odd-symmetric wave) or over a whole one.
    """
    theta = np.asarray(theta, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(theta) < 4 or len(theta) != len(values):
        raise ParameterError("a harmonic needs four or more matching samples")
    span = len(theta) * (theta[1] - theta[0])
    if abs(span - 2 * math.pi) > 1e-3 and abs(span - math.pi) > 1e-3:
        raise ParameterError("samples must cover half a period or a whole one")
    return complex(2.0 / len(theta) * np.sum(values * np.exp(-1j * order * theta)))


def pair_swings(rows):
    """Frozen-swing rows split by drain swing: {ad: (theta, idp, idn, vcs)}."""
    rows = np.asarray(rows, dtype=float)
    out = {}
    for swing in np.unique(np.round(rows[:, 0], 9)):
        pick = rows[np.abs(rows[:, 0] - swing) < 1e-9]
        pick = pick[np.argsort(pick[:, 2])]
        out[float(swing)] = (pick[:, 2], pick[:, 3], pick[:, 4], pick[:, 5])
    return out


def pair_fundamental(theta, drain_p, drain_n):
    """In-phase fundamental of the differential drain current, (idp - idn) / 2.

    The samples cover half a period, over which the current is odd about pi.
    Negative values deliver power to the tank.
    """
    return phasor(theta, 0.5 * (np.asarray(drain_p) - np.asarray(drain_n)), 1).real


def balance_swing(swings, currents, conductance):
    """Drain swing where the pair's fundamental current meets the tank loss.

    Steady state holds -I1(ad) = 2 ad G, with G the mode loss referred to the
    drains and ad the single-ended drain peak; linear between the samples and
    beyond the outer ones.
    """
    swings = np.asarray(swings, dtype=float)
    excess = -np.asarray(currents, dtype=float) - 2 * swings * conductance
    for i in range(len(swings) - 1):
        if excess[i] >= 0 > excess[i + 1] or excess[i] > 0 >= excess[i + 1]:
            return float(swings[i] + excess[i] * (swings[i + 1] - swings[i]) / (excess[i] - excess[i + 1]))
    i = 0 if excess[0] < 0 else len(swings) - 2
    slope = (excess[i + 1] - excess[i]) / (swings[i + 1] - swings[i])
    if slope >= 0:
        raise ParameterError("the pair current does not limit the swing")
    swing = float(swings[i] - excess[i] / slope)
    if swing <= 0:
        raise ParameterError("the pair cannot overcome the tank loss")
    return swing


def source_harmonic(swings, order, ad):
    """Harmonic of the frozen CS level at drain swing ad, linear between swings."""
    keys = sorted(swings)
    values = [phasor(swings[k][0], swings[k][3], order) for k in keys]
    return complex(np.interp(ad, keys, np.real(values)) + 1j * np.interp(ad, keys, np.imag(values)))


# ==============================================================================
# Operating point
# ==============================================================================
def interpolate_matrix(freq, matrices, f):
    """2 x 2 complex matrix at f, linear between the tabulated frequencies."""
    if not freq[0] <= f <= freq[-1]:
        raise ParameterError(f"{f / 1e9:.2f} GHz lies outside the tabulated "
                             f"{freq[0] / 1e9:.1f} to {freq[-1] / 1e9:.1f} GHz")
    out = np.empty((2, 2), dtype=complex)
    for i in range(2):
        for j in range(2):
            out[i, j] = (np.interp(f, freq, matrices[:, i, j].real)
                         + 1j * np.interp(f, freq, matrices[:, i, j].imag))
    return out


def varactor_curve(params, vtune):
    """Coupling capacitor, and varactor C and G against VG1 - VTUNE, at vtune."""
    table = params["varactor"]
    # rows are printed to about five digits, so a point within 1 mV of the
    # first or last row takes that row
    rows = np.unique(np.round(table[:, 0], 6))
    if not rows[0] - 1e-3 <= vtune <= rows[-1] + 1e-3:
        raise ParameterError(f"VTUNE {vtune:.3f} V lies outside the C-V rows "
                             f"({rows[0]:.2f} to {rows[-1]:.2f} V)")
    vtune = min(max(vtune, rows[0]), rows[-1])
    curves = []
    for row in rows:
        pick = table[np.abs(table[:, 0] - row) < 1e-6]
        pick = pick[np.argsort(pick[:, 1])]
        curves.append(pick)
    if any(len(c) != len(curves[0]) or np.any(np.abs(c[:, 1] - curves[0][:, 1]) > 1e-6)
           for c in curves):
        raise ParameterError("varactor rows do not share one voltage grid")
    upper = min(np.searchsorted(rows, vtune - 1e-9), len(rows) - 1)
    lower = max(upper - 1, 0)
    share = 0.0 if upper == lower else (vtune - rows[lower]) / (rows[upper] - rows[lower])
    curve = (1 - share) * curves[lower] + share * curves[upper]
    w = 2 * math.pi * params["fref"]
    coupling = float(np.mean(-curve[:, 4])) / w
    capacitance = curve[:, 3] / w - coupling
    return coupling, curve[:, 1], capacitance, curve[:, 2]


def solve(params, code, vtune, pair=None, iterations=60):
    """Frequency, amplitude and mode of the VCO at one code and VTUNE.

    The transformer enters as its R and L from the lowest tabulated point and
    its coil capacitance from the band, the core as its admittance with the
    varactor nodes held, and each varactor as its C-V curve averaged over the
    swing at its own node.
    """
    if code not in range(8):
        raise ParameterError(f"code {code} lies outside 0 to 7")
    w_low = 2 * math.pi * params["low_hz"]
    resistance = params["z_low"].real
    inductance = params["z_low"].imag / w_low
    coupling, u_grid, c_var, g_var = varactor_curve(params, vtune)
    u_bias = params["vbv"] - vtune
    on = params["admittance"][(code, True)]
    off = params["admittance"][(code, False)]

    f0 = 13.75e9
    drain_swing = 0.4
    ratio = 1.3
    for _ in range(iterations):
        w = 2 * math.pi * f0
        y_tank = np.linalg.inv(interpolate_matrix(params["band_hz"], params["z_band"], f0))
        y_coil = lossy_inductor(resistance, inductance, w)
        l_par = parallel_inductance(resistance, inductance, w)
        c_tank = np.imag(y_tank - y_coil) / w
        y_on = interpolate_matrix(on["freq"], on["y"], f0)
        y_off = interpolate_matrix(off["freq"], off["y"], f0)

        # varactor averaged over the swing at VG1, which the coupling
        # capacitor divides from the gate swing
        gate_swing = ratio * drain_swing
        c_eff = float(np.interp(u_bias, u_grid, c_var))
        for _ in range(20):
            node_swing = gate_swing * coupling / (coupling + c_eff)
            c_eff = describing_capacitance(u_grid, c_var, u_bias, node_swing)
        branch = series(coupling, c_eff)
        y_node = float(np.interp(u_bias, u_grid, g_var)) + 1j * w * c_eff
        y_branch = 1j * w * coupling * y_node / (1j * w * coupling + y_node)

        capacitance = c_tank + np.imag(y_on) / w
        capacitance[1, 1] += (branch - coupling) / 2
        conductance = np.real(y_tank) + np.real(y_off)
        conductance[1, 1] += np.real(y_branch) / 2

        w_new, ratio = tank_root(l_par, capacitance)
        f_new = w_new / (2 * math.pi)
        resistance_mode = 1 / mode_conductance(conductance, ratio)
        if pair is None:
            drain_swing = current_limited_peak(params["tail_a"], resistance_mode) / 2
        else:
            swings = pair_swings(pair)
            drain_swing = balance_swing(
                list(swings), [pair_fundamental(*swings[k][:3]) for k in swings], 1 / resistance_mode)
        converged = abs(f_new - f0) < 1e3
        f0 = f_new
        if converged:
            break
    else:
        raise ParameterError(f"code {code}: the operating point did not converge")
    return {
        "code": code,
        "vtune_v": vtune,
        "f2_ghz": 2e-9 * f0,
        "amplitude_v": 2 * drain_swing,
        "gate_ratio": ratio,
        "rp_diff_ohm": resistance_mode,
        "varactor_f": c_eff,
        "node_swing_v": node_swing,
        "f0_hz": f0,
        "coupling_f": coupling,
    }


# ==============================================================================
# Drain common mode, f0 leakage and detector offset
# ==============================================================================
def interpolate(freq, values, f):
    if not freq[0] <= f <= freq[-1]:
        raise ParameterError(f"{f / 1e9:.2f} GHz lies outside the tabulated "
                             f"{freq[0] / 1e9:.1f} to {freq[-1] / 1e9:.1f} GHz")
    return complex(np.interp(f, freq, np.real(values)) + 1j * np.interp(f, freq, np.imag(values)))


def source_voltage(params, open_circuit, f):
    """CS voltage of the pair, a source of open-circuit voltage and the pair's
    own admittance, into the CS load (tail, buffer and wiring) at f."""
    pair = interpolate(params["cs_hz"], params["y_cs_on"], f) - interpolate(params["cs_hz"], params["y_cs_off"], f)
    load = interpolate(params["cs_hz"], params["y_cs_off"], f)
    return open_circuit * pair / (pair + load), load


def drain_common_mode(params, open_circuit, f):
    """Common-mode drain voltage at f from the CS current that the drains return.

    The tail is a current source, so the harmonic current into the CS load is
    drawn from the drains and returns through the primary centre tap. The
    drains' common mode sees the coil's common-mode impedance in parallel with
    the core's common-mode load.
    """
    source, load = source_voltage(params, open_circuit, f)
    current = source * load
    impedance = 1 / (1 / interpolate(params["cm_hz"], params["z_cm"], f)
                     + interpolate(params["core_cm_hz"], params["y_cm"], f))
    return -impedance * current


def drain_third(params, result, swings):
    """Differential 3f0 across the drains from the pair's third-harmonic current.

    The current is that of the frozen swing, and the load is the tank's 2 x 2
    admittance at 3f0 with the tail off, so that the pair's small-signal gain
    is not counted twice.
    """
    ad = result["amplitude_v"] / 2
    f = 3 * result["f0_hz"]
    keys = sorted(swings)
    currents = [phasor(swings[k][0], 0.5 * (swings[k][1] - swings[k][2]), 3) for k in keys]
    current = complex(np.interp(ad, keys, np.real(currents)) + 1j * np.interp(ad, keys, np.imag(currents)))
    w = 2 * math.pi * f
    admittance = (np.linalg.inv(interpolate_matrix(params["band_hz"], params["z_band"], f))
                  + interpolate_matrix(params["admittance"][(result["code"], False)]["freq"],
                                       params["admittance"][(result["code"], False)]["y"], f))
    admittance[1, 1] += 1j * w * (series(result["coupling_f"], result["varactor_f"])
                                  - result["coupling_f"]) / 2
    # the pair draws its current out of the tank
    return -np.linalg.inv(admittance)[0, 0] * current


def model_drains(params, result, pair):
    """DC and four harmonics of each drain in detector_replay's form, and the
    differential peak of the modelled drains."""
    swings = pair_swings(pair)
    ad = result["amplitude_v"] / 2
    f0 = result["f0_hz"]
    second = drain_common_mode(params, source_harmonic(swings, 2, ad), 2 * f0)
    fourth = drain_common_mode(params, source_harmonic(swings, 4, ad), 4 * f0)
    third = drain_third(params, result, swings) / 2
    level = params["supply"]
    common = np.array([second.real, -second.imag])
    last = np.array([fourth.real, -fourth.imag])
    odd = np.array([third.real, -third.imag])
    positive = np.array([level, ad, 0.0, *common, *odd, *last])
    negative = np.array([level, -ad, 0.0, *common, *(-odd), *last])
    theta = np.linspace(0, 2 * math.pi, 720, endpoint=False)
    across = 2 * ad * np.cos(theta) + 2 * (odd[0] * np.cos(3 * theta) + odd[1] * np.sin(3 * theta))
    return positive, negative, abs(second), abs(fourth), float(np.max(across))


def rejection_db(params, offset_rows, f0):
    """f0 rejection at RFOUT from a frozen swing with a gate offset on one side.

    The rows cover a whole period at the operating drain swing. Each
    harmonic of the CS level is divided into the CS load and carried to RFOUT
    by the buffer's own transfer.
    """
    rows = np.asarray(offset_rows, dtype=float)
    order = np.argsort(rows[:, 2])
    theta, level = rows[order, 2], rows[order, 5]
    out = []
    for harmonic in (1, 2):
        f = harmonic * f0
        source, _ = source_voltage(params, phasor(theta, level, harmonic), f)
        out.append(abs(source * interpolate(params["cs_hz"], params["to_output"], f)))
    if out[0] <= 0:
        raise ParameterError("the offset gave no f0 at CS")
    return 20 * math.log10(out[1] / out[0])


# ==============================================================================
# Driven correction of the core
# ==============================================================================
def varactor_branch(params, vtune, gate_swing, w):
    """Admittance of one varactor branch (coupling capacitor and varactor
    averaged over its swing) at the gate swing, and the coupling capacitance."""
    coupling, u_grid, c_var, g_var = varactor_curve(params, vtune)
    u_bias = params["vbv"] - vtune
    c_eff = float(np.interp(u_bias, u_grid, c_var))
    for _ in range(20):
        node_swing = gate_swing * coupling / (coupling + c_eff)
        c_eff = describing_capacitance(u_grid, c_var, u_bias, node_swing)
    y_node = float(np.interp(u_bias, u_grid, g_var)) + 1j * w * c_eff
    return 1j * w * coupling * y_node / (1j * w * coupling + y_node), coupling, c_eff, node_swing


def small_signal_core(params, code, vtune, f, gate_swing):
    """2 x 2 admittance of the core at f, per differential volt: the core
    bench's admittance with the tail on and the varactor branch at the swing."""
    on = params["admittance"][(code, True)]
    w = 2 * math.pi * f
    y = interpolate_matrix(on["freq"], on["y"], f).astype(complex)
    branch, coupling, _, _ = varactor_branch(params, vtune, gate_swing, w)
    y[1, 1] += (branch - 1j * w * coupling) / 2
    return y


def drive_correction(params, code, vtune, drive):
    """Large-signal change of the core's admittance at each port, from one
    run of the drive bench.

    drive holds the drive's f, vd, ratio, lead (degrees) and the fundamental
    currents into drains and gates. The transformer's own current (from the
    tank bench) is taken off, and what the core draws beyond its
    small-signal admittance at the same voltages is the change.
    """
    f, vd = drive["f"], drive["vd"]
    volts = np.array([2 * vd, 2 * vd * drive["ratio"] * np.exp(1j * math.radians(drive["lead"]))])
    y_tank = np.linalg.inv(interpolate_matrix(params["band_hz"], params["z_band"], f))
    core = np.array([drive["i_drain"], drive["i_gate"]]) - y_tank @ volts
    model = small_signal_core(params, code, vtune, f, vd * drive["ratio"]) @ volts
    return (core - model) / volts


def solve_driven(params, code, vtune, drives, first, iterations=40):
    """Frequency, amplitude and mode with the core's driven change.

    The oscillation condition det(Y_tank + Y_core + diag(dY)) = 0 is solved
    for f and the drain swing, with dY linear in the drain swing between the
    drive runs (two or more) and beyond them. first is the quasi-static
    solution, which starts the search.
    """
    if len(drives) < 2:
        raise ParameterError(f"code {code}: the driven correction needs two drive runs")
    swings = np.array([d["vd"] for d in drives])
    order = np.argsort(swings)
    swings = swings[order]
    changes = np.array([drive_correction(params, code, vtune, drives[i]) for i in order])

    def change(vd):
        # linear in the drain swing, the end segments carried beyond the runs
        i = min(max(int(np.searchsorted(swings, vd)), 1), len(swings) - 1)
        return changes[i - 1] + (vd - swings[i - 1]) * (changes[i] - changes[i - 1]) / (swings[i] - swings[i - 1])

    def matrix(f, vd, ratio):
        y = np.linalg.inv(interpolate_matrix(params["band_hz"], params["z_band"], f)).astype(complex)
        y = y + small_signal_core(params, code, vtune, f, vd * ratio)
        dy = change(vd)
        y[0, 0] += dy[0]
        y[1, 1] += dy[1]
        return y

    def mode(y):
        vector = np.array([-y[0, 1], y[0, 0]])
        return vector[1] / vector[0]

    f, vd, ratio = first["f0_hz"], first["amplitude_v"] / 2, first["gate_ratio"]
    for _ in range(iterations):
        def residual(x):
            value = np.linalg.det(matrix(x[0], x[1], ratio))
            return np.array([value.real, value.imag])
        x = np.array([f, vd])
        value = residual(x)
        jacobian = np.empty((2, 2))
        for k, step in enumerate((1e5, 1e-4)):
            moved = x.copy()
            moved[k] += step
            jacobian[:, k] = (residual(moved) - value) / step
        x = x - np.linalg.solve(jacobian, value)
        if not (0.5 * first["f0_hz"] < x[0] < 1.5 * first["f0_hz"] and 0 < x[1] < 1.0):
            raise ParameterError(f"code {code}: the driven operating point left the range "
                                 f"({2e-9 * x[0]:.2f} GHz, {2 * x[1]:.3f} V)")
        shape = mode(matrix(x[0], x[1], ratio))
        done = abs(x[0] - f) < 1e2 and abs(x[1] - vd) < 1e-6 and abs(abs(shape) - ratio) < 1e-6
        f, vd, ratio = float(x[0]), float(x[1]), float(abs(shape))
        if done:
            break
    else:
        raise ParameterError(f"code {code}: the driven operating point did not converge")
    _, coupling, c_eff, node_swing = varactor_branch(params, vtune, vd * ratio, 2 * math.pi * f)
    result = dict(first)
    result.update({
        "f2_ghz": 2e-9 * f,
        "amplitude_v": 2 * vd,
        "gate_ratio": ratio,
        "gate_lead_deg": math.degrees(np.angle(shape)),
        "varactor_f": c_eff,
        "node_swing_v": node_swing,
        "f0_hz": f,
        "coupling_f": coupling,
        "quasi_static_f2_ghz": first["f2_ghz"],
        "quasi_static_amplitude_v": first["amplitude_v"],
    })
    return result
