"""Parameters of the laurel-rail Verilog-A model (model/lr_amp.va) from its block characterisation."""

import math

import numpy as np

from measure import MeasureError, _real_scalar, _real_vector, loop

FOLD_NODES = ("dnl", "dnr", "dpl", "dpr")
LOAD_OHM = 5e3
LOAD_F = 50e-12
SMALL_DIFFERENCE = 1e-3


def minimize(function, start, scale, iterations=600):
    """Nelder-Mead simplex, a fixed number of iterations so that every run does the same work."""
    start = np.asarray(start, dtype=float)
    simplex = [start] + [start + np.eye(start.size)[index] * scale[index] for index in range(start.size)]
    values = [function(point) for point in simplex]
    for _ in range(iterations):
        order = np.argsort(values)
        simplex = [simplex[index] for index in order]
        values = [values[index] for index in order]
        centroid = np.mean(simplex[:-1], axis=0)
        reflected = centroid + (centroid - simplex[-1])
        value = function(reflected)
        if value < values[0]:
            expanded = centroid + 2 * (centroid - simplex[-1])
            expanded_value = function(expanded)
            simplex[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            simplex[-1], values[-1] = reflected, value
        else:
            contracted = centroid + 0.5 * (simplex[-1] - centroid)
            contracted_value = function(contracted)
            if contracted_value < values[-1]:
                simplex[-1], values[-1] = contracted, contracted_value
            else:
                simplex = [simplex[0] + 0.5 * (point - simplex[0]) for point in simplex]
                values = [values[0]] + [function(point) for point in simplex[1:]]
    best = int(np.argmin(values))
    return simplex[best], values[best]


def logistic(argument):
    return 0.5 * (1 + np.tanh(np.asarray(argument) / 2))


# input stage

def _currents(plot, label):
    try:
        return {node: _real_vector(plot[f"i(v{node})"].real, f"{label} i(v{node})") for node in FOLD_NODES}
    except KeyError as error:
        raise MeasureError(f"{label}: {error.args[0]}") from None


def input_stage(common_mode_plots, difference_plot, ac_plot, vdd):
    """Transconductance against the common mode, fold-node drive at mid-supply, each pair's lag and the offset.

    common_mode_plots are three dc sweeps of the common mode at a difference of +1 mV, -1 mV and 0,
    difference_plot a sweep of the difference from -1 V to 1 V at mid-supply, ac_plot the fold-node
    currents at mid-supply per volt of difference.
    """
    vdd = _real_scalar(vdd, "vdd")
    if len(common_mode_plots) != 3:
        raise MeasureError(f"{len(common_mode_plots)} common-mode sweeps, three expected")
    sweeps = [_real_vector(plot[plot.scale].real, "common mode") for plot in common_mode_plots]
    vcm = sweeps[0]
    if vcm.size < 20 or any(sweep.shape != vcm.shape or np.any(sweep != vcm) for sweep in sweeps):
        raise MeasureError("the three common-mode sweeps must share one axis of at least 20 points")
    if vcm[0] > 0.1 or vcm[-1] < vdd - 0.1 or np.any(np.diff(vcm) <= 0):
        raise MeasureError(f"the common mode must rise from the lower to the upper rail, not {vcm[0]:g} to {vcm[-1]:g} V")
    high, low, rest = (_currents(plot, "common-mode sweep") for plot in common_mode_plots)

    node_gm = {node: (high[node] - low[node]) / (2 * SMALL_DIFFERENCE) for node in FOLD_NODES}
    gm_n = node_gm["dnl"] - node_gm["dnr"]
    gm_p = node_gm["dpl"] - node_gm["dpr"]
    gm_in = gm_n + gm_p
    if np.any(gm_in <= 0):
        raise MeasureError("the input transconductance is not positive over the whole common-mode range")

    difference = _real_vector(difference_plot[difference_plot.scale].real, "difference")
    if difference.size < 11 or difference[0] > -0.99 or difference[-1] < 0.99 or np.any(np.diff(difference) <= 0):
        raise MeasureError("the difference sweep must rise from -1 V to 1 V")
    steered = _currents(difference_plot, "difference sweep")
    centre = int(np.argmin(np.abs(difference)))
    if abs(difference[centre]) > 1e-9:
        raise MeasureError("the difference sweep has no point at 0 V")
    rise = {node: steered[node][-1] - steered[node][centre] for node in FOLD_NODES}
    fall = {node: steered[node][0] - steered[node][centre] for node in FOLD_NODES}
    signal = sum((steered[node] - steered[node][centre]) * sign for node, sign in zip(FOLD_NODES, (1, -1, 1, -1)))

    mid = vdd / 2
    drive = {node: float(np.interp(mid, vcm, node_gm[node])) for node in FOLD_NODES}
    gm_mid = float(np.interp(mid, vcm, gm_in))
    imbalance = sum(np.interp(mid, vcm, rest[node]) * sign for node, sign in zip(FOLD_NODES, (1, -1, 1, -1)))
    return {
        "vcm": vcm, "gm_in": gm_in, "gm_n": gm_n, "gm_p": gm_p, "drive": drive, "gm_char": gm_mid,
        "gm_n_char": drive["dnl"] - drive["dnr"], "gm_p_char": drive["dpl"] - drive["dpr"],
        "rise": rise, "fall": fall, "vos": float(-imbalance / gm_mid), "sharpness": fit_sharpness(difference, signal),
        **pair_lags(ac_plot),
    }


def knee_curve(x, sharpness):
    return x / (1 + np.abs(x) ** sharpness) ** (1 / sharpness)


def fit_sharpness(difference, signal):
    """Sharpness of the pairs' saturation, i = gm vd / (1 + |gm vd / I|^sharpness)^(1 / sharpness), from both directions."""
    centre = int(np.argmin(np.abs(difference)))
    slope = (signal[centre + 1] - signal[centre - 1]) / (difference[centre + 1] - difference[centre - 1])
    if slope <= 0 or signal[-1] <= 0 or signal[0] >= 0:
        raise MeasureError("the pairs' signal current does not rise through zero with the difference")
    x = np.concatenate([slope * difference[difference > 0] / signal[-1], slope * difference[difference < 0] / -signal[0]])
    y = np.concatenate([signal[difference > 0] / signal[-1], signal[difference < 0] / -signal[0]])
    candidates = np.linspace(1.0, 6.0, 501)
    errors = [float(np.sum((knee_curve(x, sharpness) - y) ** 2)) for sharpness in candidates]
    return float(candidates[int(np.argmin(errors))])


def pair_lags(ac_plot, at=10e6):
    """Each pair's delay from its transadmittance gm (1 - s tau) near the unity-gain frequency."""
    frequency = _real_vector(ac_plot[ac_plot.scale].real, "frequency")
    if frequency.size < 5 or frequency[0] > at / 10 or frequency[-1] < at or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"the input stage's ac sweep must rise through {at / 10:g} to {at:g} Hz")
    try:
        currents = {node: np.asarray(ac_plot[f"i(v{node})"]) for node in FOLD_NODES}
    except KeyError as error:
        raise MeasureError(f"input stage ac sweep: {error.args[0]}") from None
    lags = {}
    for pair, left, right in (("n", "dnl", "dnr"), ("p", "dpl", "dpr")):
        admittance = currents[left] - currents[right]
        if not np.all(np.isfinite(admittance)):
            raise MeasureError(f"the {pair}mos pair's transadmittance is not finite")
        value = complex(np.interp(at, frequency, admittance.real), np.interp(at, frequency, admittance.imag))
        if value.real <= 0:
            raise MeasureError(f"the {pair}mos pair's transconductance at {at:g} Hz is not positive")
        lags[f"tau_in_{pair}"] = max(-value.imag / value.real / (2 * np.pi * at), 0.0)
    return lags


def pair_curves(point, vcm):
    gn_mid, gn_high, gp_low, gp_mid, v_low, w_low, v_high, w_high = point
    low_side = logistic((vcm - v_low) / abs(w_low))
    high_side = logistic((vcm - v_high) / abs(w_high))
    gm_n = gn_mid * low_side + (gn_high - gn_mid) * high_side
    gm_p = gp_low - (gp_low - gp_mid) * low_side - gp_mid * high_side
    return gm_n, gm_p


def fit_gm(vcm, gm_n, gm_p, vdd):
    """Each pair's plateaus and the two logistic hand-overs of model/lr_amp.va, with the rms error of the sum."""
    vcm = _real_vector(vcm, "common mode")
    gm_n = _real_vector(gm_n, "gm_n")
    gm_p = _real_vector(gm_p, "gm_p")
    vdd = _real_scalar(vdd, "vdd")
    if not vcm.size == gm_n.size == gm_p.size:
        raise MeasureError("the common mode and the two pairs' gm differ in length")
    used = (vcm >= 0.1) & (vcm <= vdd - 0.1)
    if used.sum() < 10:
        raise MeasureError("fewer than 10 points of gm_in inside the common-mode range")
    x, n, p = vcm[used], gm_n[used], gm_p[used]
    total = n + p

    def cost(point):
        model_n, model_p = pair_curves(point, x)
        return float(np.mean(((model_n - n) ** 2 + (model_p - p) ** 2) / total ** 2))

    start = [np.interp(vdd / 2, x, n), np.interp(vdd - 0.2, x, n), np.interp(0.2, x, p), np.interp(vdd / 2, x, p),
             vdd * 0.3, 0.05, vdd * 0.6, 0.05]
    scale = [0.05 * start[0]] * 4 + [0.1, 0.02, 0.1, 0.02]
    best, _ = minimize(cost, start, scale)
    best, _ = minimize(cost, best, scale)
    gn_mid, gn_high, gp_low, gp_mid, v_low, w_low, v_high, w_high = best
    model_n, model_p = pair_curves(best, x)
    error = math.sqrt(float(np.mean(((model_n + model_p - total) / total) ** 2)))
    parameters = {"gn_mid": gn_mid, "gn_high": gn_high, "gp_low": gp_low, "gp_mid": gp_mid,
                  "v_low": v_low, "w_low": abs(w_low), "v_high": v_high, "w_high": abs(w_high)}
    return parameters, error


# summing circuit, class-AB control and output stage

def output_filter(frequency, rout):
    admittance = 1 / rout + 1 / LOAD_OHM + 2j * np.pi * frequency * LOAD_F
    return (1 / rout) / admittance


def stage_model(frequency, gm, a0, cc, f_pair, q_pair, rout, tau=0.0, gm_mid=None):
    omega = 2 * np.pi * frequency
    leak = (gm if gm_mid is None else gm_mid) / a0
    integrator = gm / ((leak + 1j * omega * cc) * (1 + 1j * omega * tau))
    pair = 1 / (1 - (frequency / f_pair) ** 2 + 1j * frequency / (f_pair * q_pair))
    return integrator * pair * output_filter(frequency, rout)


def _response(frequency, gain, label):
    gain = np.asarray(gain)
    if gain.shape != frequency.shape or not np.all(np.isfinite(gain)):
        raise MeasureError(f"the {label} response must be finite and match its frequency axis")
    if abs(np.degrees(np.angle(gain[0]))) > 20:
        raise MeasureError(f"the {label} phase at {frequency[0]:g} Hz is {np.degrees(np.angle(gain[0])):.1f} deg, not flat")
    return gain


def fit_stage(frequency, gain_n, gain_p, gm_n, gm_p, rout):
    """a0, cc, the pole pair and each pair's path lag, matched over the decade around unity gain.

    gain_n and gain_p are the output per volt of difference through the nmos and the pmos pair's
    fold nodes alone, driven with their mid-supply gm_n and gm_p.
    """
    frequency = _real_vector(frequency, "frequency")
    gm_n, gm_p, rout = (_real_scalar(value, label) for value, label in ((gm_n, "gm_n"), (gm_p, "gm_p"), (rout, "rout")))
    if frequency.size < 50 or frequency[0] > 10 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the stage response needs at least 50 rising frequencies from 10 Hz or below")
    gain_n = _response(frequency, gain_n, "nmos path")
    gain_p = _response(frequency, gain_p, "pmos path")
    gain = gain_n + gain_p
    gm = gm_n + gm_p
    ugf = loop.loop_figures(frequency, gain)["ugf_hz"]
    used = (frequency >= ugf / 10) & (frequency <= 6 * ugf)
    if used.sum() < 10:
        raise MeasureError("fewer than 10 points around the unity-gain frequency")
    a0 = float(abs(gain[0]) / abs(output_filter(frequency[0], rout)))
    f = frequency[used]
    weight = np.where(f <= 2 * ugf, 1.0, 0.3)

    def curves(point):
        cc, f_pair, q_pair, tau_n, tau_p = (math.exp(item) for item in point)
        return (stage_model(f, gm_n, a0, cc, f_pair, q_pair, rout, tau_n, gm),
                stage_model(f, gm_p, a0, cc, f_pair, q_pair, rout, tau_p, gm))

    def cost(point):
        model_n, model_p = curves(point)
        total = 0.0
        for model, measured in ((model_n, gain_n[used]), (model_p, gain_p[used]), (model_n + model_p, gain[used])):
            error = np.log(model / measured)
            total += float(np.sum(weight * (error.real ** 2 + error.imag ** 2)))
        return total

    start = [math.log(gm / (2 * np.pi * ugf)), math.log(4 * ugf), math.log(0.7), math.log(1e-9), math.log(1e-9)]
    best, _ = minimize(cost, start, [0.1, 0.3, 0.3, 1.0, 1.0], iterations=1500)
    best, value = minimize(cost, best, [0.02, 0.05, 0.05, 0.3, 0.3], iterations=1500)
    cc, f_pair, q_pair, tau_n, tau_p = (math.exp(item) for item in best)
    model = (stage_model(frequency, gm_n, a0, cc, f_pair, q_pair, rout, tau_n, gm)
             + stage_model(frequency, gm_p, a0, cc, f_pair, q_pair, rout, tau_p, gm))
    fitted = loop.loop_figures(frequency, model)
    measured = loop.loop_figures(frequency, gain)
    return ({"a0": a0, "cc": cc, "f_pair": f_pair, "q_pair": q_pair, "tau_n": tau_n, "tau_p": tau_p},
            {"ugf_hz": ugf, "model_ugf_hz": fitted["ugf_hz"], "pm_deg": measured["pm_deg"],
             "model_pm_deg": fitted["pm_deg"], "rms_log_error": math.sqrt(value / (3 * weight.sum()))})


def slew_rate(time, value, start, swing=1.0):
    """Rate in V/s between 10 % and 90 % of a move of swing volts from start, positive for both directions."""
    time = _real_vector(time, "time")
    value = _real_vector(value, "output")
    if time.size != value.size or time.size < 10 or np.any(np.diff(time) <= 0):
        raise MeasureError("the slewing transient needs at least 10 increasing time points")
    moved = (value - start) / swing
    crossings = []
    for level in (0.1, 0.9):
        beyond = np.flatnonzero(moved >= level)
        if beyond.size == 0 or beyond[0] == 0:
            raise MeasureError(f"the output never moves {level:.0%} of {swing:g} V from {start:g} V")
        k = int(beyond[0])
        fraction = (level - moved[k - 1]) / (moved[k] - moved[k - 1])
        crossings.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
    return 0.8 * abs(swing) / (crossings[1] - crossings[0])


def fit_rail(levels, gains, rail_gain, vdd, upper):
    """knee and slope of the open-loop gain toward one rail, g = 1 / (1 + (knee / d)^slope) at d volts from it.

    ln(1 / g - 1) is then a line in ln d, fitted over the held levels whose gain lies between 0.3 % and 95 %
    of the gain at mid-supply.
    """
    levels = _real_vector(levels, "levels")
    gains = _real_vector(gains, "gains") / _real_scalar(rail_gain, "rail_gain")
    distance = (vdd - levels) if upper else levels
    used = (gains > 0.003) & (gains < 0.95) & (distance > 0)
    if used.sum() < 2:
        raise MeasureError(f"fewer than two held levels near the {'upper' if upper else 'lower'} rail "
                           "with the gain between 0.3 % and 95 % of mid-supply")
    slope, intercept = np.polyfit(np.log(distance[used]), np.log(1 / gains[used] - 1), 1)
    if slope >= 0:
        raise MeasureError("the open-loop gain does not fall toward the rail")
    return math.exp(intercept / -slope), -slope


def noise_density(frequency, density):
    """White density and flicker corner from en^2 = white^2 (1 + corner / f), a line in 1 / f."""
    frequency = _real_vector(frequency, "frequency")
    density = _real_vector(density, "density")
    if frequency.size < 4 or frequency.size != density.size or np.any(density <= 0):
        raise MeasureError("the noise spectrum needs at least four positive points")
    # relative weights, so the white floor is not lost under the flicker at the lowest frequencies
    slope, intercept = np.polyfit(1 / frequency, density ** 2, 1, w=1 / density ** 2)
    if intercept <= 0 or slope < 0:
        raise MeasureError("the noise spectrum is not white plus flicker")
    return math.sqrt(intercept), slope / intercept


def model_card(name, parameters):
    lines = [f".model {name} lr_amp_va"]
    lines += [f"+ {key}={value:.8g}" for key, value in sorted(parameters.items())]
    return "\n".join(lines) + "\n"
