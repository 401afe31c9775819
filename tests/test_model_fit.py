import math

import numpy as np
import pytest

from measure import MeasureError
from measure.rawfile import Plot
from model import fit

VDD = 3.3
VCM = np.linspace(0, VDD, 161)
PAIRS = {"gn_mid": 530e-6, "gn_high": 1110e-6, "gp_low": 915e-6, "gp_mid": 470e-6,
         "v_low": 0.95, "w_low": 0.03, "v_high": 2.05, "w_high": 0.04}
STAGE = {"a0": 1.5e5, "cc": 12.5e-12, "f_pair": 56e6, "q_pair": 1.5, "tau_n": 2.4e-9, "tau_p": 0.8e-9}
FREQUENCY = np.logspace(0, 9, 361)


def pair_point(values):
    return [values[key] for key in ("gn_mid", "gn_high", "gp_low", "gp_mid", "v_low", "w_low", "v_high", "w_high")]


def common_mode_plots(gm_n, gm_p, offset_current=0.0):
    # the fold-node currents of a sweep at a difference of +1 mV, -1 mV and 0
    plots = []
    for difference in (1e-3, -1e-3, 0.0):
        vectors = {"v(v-sweep)": VCM.copy(),
                   "i(vdnl)": gm_n * difference / 2 + offset_current, "i(vdnr)": -gm_n * difference / 2,
                   "i(vdpl)": gm_p * difference / 2, "i(vdpr)": -gm_p * difference / 2}
        plots.append(Plot("test", "DC transfer characteristic", "", vectors))
    return plots


def difference_plot(sharpness=3.0, current=106e-6, gm=1000e-6):
    difference = np.round(np.linspace(-1, 1, 201), 12)
    x = gm * difference / current
    signal = current * fit.knee_curve(x, sharpness)
    vectors = {"v(v-sweep)": difference, "i(vdnl)": signal / 4, "i(vdnr)": -signal / 4,
               "i(vdpl)": signal / 4, "i(vdpr)": -signal / 4}
    return Plot("test", "DC transfer characteristic", "", vectors)


def ac_plot(tau_n=1.1e-9, tau_p=0.6e-9, gm_n=530e-6, gm_p=470e-6):
    frequency = np.logspace(5, 8, 31)
    s = 2j * np.pi * frequency
    vectors = {"frequency": frequency.astype(complex),
               "i(vdnl)": gm_n * (1 - s * tau_n) / 2, "i(vdnr)": -gm_n * (1 - s * tau_n) / 2,
               "i(vdpl)": gm_p * (1 - s * tau_p) / 2, "i(vdpr)": -gm_p * (1 - s * tau_p) / 2}
    return Plot("test", "AC Analysis", "", vectors)


def stage_paths(values=STAGE, gm_n=530e-6, gm_p=470e-6, rout=1.0):
    gm = gm_n + gm_p
    shared = (values["a0"], values["cc"], values["f_pair"], values["q_pair"], rout)
    return (fit.stage_model(FREQUENCY, gm_n, *shared, values["tau_n"], gm),
            fit.stage_model(FREQUENCY, gm_p, *shared, values["tau_p"], gm))


def test_minimize_finds_the_minimum_of_a_bowl():
    best, value = fit.minimize(lambda point: (point[0] - 3) ** 2 + 4 * (point[1] + 1) ** 2, [0, 0], [1, 1])
    assert best == pytest.approx([3, -1], abs=1e-4)
    assert value < 1e-8


def test_pair_curves_recovered_within_one_percent():
    gm_n, gm_p = fit.pair_curves(pair_point(PAIRS), VCM)
    found, error = fit.fit_gm(VCM, gm_n, gm_p, VDD)
    for key in ("gn_mid", "gn_high", "gp_low", "gp_mid"):
        assert found[key] == pytest.approx(PAIRS[key], rel=0.01), key
    assert found["v_low"] == pytest.approx(PAIRS["v_low"], abs=0.01)
    assert found["v_high"] == pytest.approx(PAIRS["v_high"], abs=0.01)
    assert error < 0.005


def test_swapped_pairs_move_the_hand_overs_plateaus():
    gm_n, gm_p = fit.pair_curves(pair_point(PAIRS), VCM)
    found, _ = fit.fit_gm(VCM, gm_p, gm_n, VDD)
    assert found["gp_low"] < 0.5 * PAIRS["gp_low"]


def test_input_stage_reads_drive_lags_sharpness_and_offset():
    gm_n, gm_p = fit.pair_curves(pair_point(PAIRS), VCM)
    stage = fit.input_stage(common_mode_plots(gm_n, gm_p, offset_current=1e-6), difference_plot(sharpness=3.0),
                            ac_plot(), VDD)
    assert stage["gm_n_char"] == pytest.approx(np.interp(VDD / 2, VCM, gm_n), rel=1e-6)
    assert stage["gm_p_char"] == pytest.approx(np.interp(VDD / 2, VCM, gm_p), rel=1e-6)
    assert stage["sharpness"] == pytest.approx(3.0, abs=0.05)
    assert stage["tau_in_n"] == pytest.approx(1.1e-9, rel=0.01)
    assert stage["tau_in_p"] == pytest.approx(0.6e-9, rel=0.01)
    # 1 uA too much at dnl is nulled by a negative input offset of 1 uA over gm
    assert stage["vos"] == pytest.approx(-1e-6 / stage["gm_char"], rel=1e-6)
    assert stage["rise"]["dnl"] == pytest.approx(106e-6 / 4, rel=0.01)
    assert stage["fall"]["dnl"] == pytest.approx(-106e-6 / 4, rel=0.01)


def test_sharpness_of_tanh_and_of_a_hard_limit_differ():
    tanh_plot = difference_plot(sharpness=3.0)
    signal = 106e-6 * np.tanh(1000e-6 * tanh_plot["v(v-sweep)"] / 106e-6)
    for node, sign in zip(fit.FOLD_NODES, (1, -1, 1, -1)):
        tanh_plot.vectors[f"i(v{node})"] = sign * signal / 4
    tanh_sharpness = fit.fit_sharpness(tanh_plot["v(v-sweep)"], signal)
    assert 2.5 < tanh_sharpness < 3.1
    hard = difference_plot(sharpness=6.0)
    signal_hard = 4 * hard["i(vdnl)"]
    assert fit.fit_sharpness(hard["v(v-sweep)"], signal_hard) > 5.5


def test_stage_recovered_within_three_percent():
    gain_n, gain_p = stage_paths()
    found, agreement = fit.fit_stage(FREQUENCY, gain_n, gain_p, 530e-6, 470e-6, 1.0)
    assert found["a0"] == pytest.approx(STAGE["a0"], rel=0.01)
    for key in ("cc", "f_pair", "q_pair"):
        assert found[key] == pytest.approx(STAGE[key], rel=0.03), key
    assert found["tau_n"] == pytest.approx(STAGE["tau_n"], rel=0.1)
    assert found["tau_p"] == pytest.approx(STAGE["tau_p"], rel=0.2)
    assert agreement["model_pm_deg"] == pytest.approx(agreement["pm_deg"], abs=0.2)
    assert agreement["model_ugf_hz"] == pytest.approx(agreement["ugf_hz"], rel=0.005)


def test_stage_at_half_the_capacitance_is_told_apart():
    halved = dict(STAGE, cc=STAGE["cc"] / 2)
    gain_n, gain_p = stage_paths(halved)
    found, _ = fit.fit_stage(FREQUENCY, gain_n, gain_p, 530e-6, 470e-6, 1.0)
    assert found["cc"] == pytest.approx(STAGE["cc"] / 2, rel=0.03)


def test_swapped_paths_swap_the_lags():
    gain_n, gain_p = stage_paths()
    found, _ = fit.fit_stage(FREQUENCY, gain_p, gain_n, 470e-6, 530e-6, 1.0)
    assert found["tau_p"] > found["tau_n"]


def test_stage_with_an_inverted_sign_fails():
    gain_n, gain_p = stage_paths()
    with pytest.raises(MeasureError, match="not flat"):
        fit.fit_stage(FREQUENCY, -gain_n, -gain_p, 530e-6, 470e-6, 1.0)


def test_stage_with_nan_or_a_short_axis_fails():
    gain_n, gain_p = stage_paths()
    broken = gain_n.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        fit.fit_stage(FREQUENCY, broken, gain_p, 530e-6, 470e-6, 1.0)
    with pytest.raises(MeasureError):
        fit.fit_stage(FREQUENCY[:40], gain_n[:40], gain_p[:40], 530e-6, 470e-6, 1.0)


def test_rail_knee_recovered():
    distance = np.array([0.4, 0.3, 0.2, 0.15, 0.1, 0.07, 0.05])
    gains = 1e5 / (1 + (0.19 / distance) ** 3.8)
    knee, slope = fit.fit_rail(VDD - distance, gains, 1e5, VDD, True)
    assert knee == pytest.approx(0.19, rel=1e-6)
    assert slope == pytest.approx(3.8, rel=1e-6)
    knee, slope = fit.fit_rail(distance, gains, 1e5, VDD, False)
    assert knee == pytest.approx(0.19, rel=1e-6)


def test_rail_knee_on_the_wrong_side_fails():
    distance = np.array([0.4, 0.3, 0.2, 0.15, 0.1])
    gains = 1e5 / (1 + (0.19 / distance) ** 3.8)
    with pytest.raises(MeasureError):
        fit.fit_rail(distance, gains, 1e5, VDD, True)


def test_noise_white_and_corner_recovered():
    frequency = np.logspace(1, 6, 26)
    density = 8e-9 * np.sqrt(1 + 1e5 / frequency)
    white, corner = fit.noise_density(frequency, density)
    assert white == pytest.approx(8e-9, rel=1e-6)
    assert corner == pytest.approx(1e5, rel=1e-6)


def test_noise_that_falls_with_frequency_only_fails():
    frequency = np.logspace(1, 6, 26)
    with pytest.raises(MeasureError):
        fit.noise_density(frequency, 1e-6 / frequency)


def test_slew_rate_of_a_ramp_both_ways():
    time = np.linspace(0, 500e-9, 1001)
    ramp = np.clip((time - 100e-9) * 8e6, 0, 2)
    assert fit.slew_rate(time, 1.0 + ramp, 1.0, 1.0) == pytest.approx(8e6, rel=1e-3)
    assert fit.slew_rate(time, 2.0 - 0.5 * ramp, 2.0, -1.0) == pytest.approx(4e6, rel=1e-3)


def test_slew_rate_that_never_arrives_fails():
    time = np.linspace(0, 500e-9, 1001)
    with pytest.raises(MeasureError):
        fit.slew_rate(time, 1.0 + 0.5 * time / time[-1], 1.0, 1.0)


def test_missing_fold_node_fails():
    gm_n, gm_p = fit.pair_curves(pair_point(PAIRS), VCM)
    plots = common_mode_plots(gm_n, gm_p)
    del plots[1].vectors["i(vdpr)"]
    with pytest.raises(MeasureError, match="vdpr"):
        fit.input_stage(plots, difference_plot(), ac_plot(), VDD)


def test_garbled_common_mode_sweep_fails():
    gm_n, gm_p = fit.pair_curves(pair_point(PAIRS), VCM)
    plots = common_mode_plots(gm_n, gm_p)
    plots[0].vectors["i(vdnl)"][50] = math.nan
    with pytest.raises(MeasureError):
        fit.input_stage(plots, difference_plot(), ac_plot(), VDD)
    with pytest.raises(MeasureError, match="three expected"):
        fit.input_stage(plots[:2], difference_plot(), ac_plot(), VDD)


def test_difference_sweep_without_zero_fails():
    gm_n, gm_p = fit.pair_curves(pair_point(PAIRS), VCM)
    plot = difference_plot()
    plot.vectors["v(v-sweep)"] = plot["v(v-sweep)"] + 0.003
    with pytest.raises(MeasureError):
        fit.input_stage(common_mode_plots(gm_n, gm_p), plot, ac_plot(), VDD)


def test_model_card_lists_every_parameter():
    card = fit.model_card("lr_amp_fit", {"cc": 1.25e-11, "a0": 150000.0})
    assert card.splitlines() == [".model lr_amp_fit lr_amp_va", "+ a0=150000", "+ cc=1.25e-11"]
