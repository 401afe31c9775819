import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from command import BenchFailure, bench_body, environment, figure, simulate, write_deck  # noqa: E402
from step_post import edge, edge_starts  # noqa: E402

from measure import MeasureError, rawfile  # noqa: E402
from model import fit  # noqa: E402

MODEL_NAME = "lr_amp_fit"

# steps of 0.5 ns at most: the ring after an edge has a period near 25 ns, and 5 ns steps cut its last peak
# under the 1 mV band (doc/failures/model_step_time_step.rst); 450 ns between the edges lets the first settle
STEP_END = 1e-6
STEP_EDGES = {"t_rise": "100n", "t_fall": "550n"}
STEP_CONTROL = """
.control
save v(src) v(out)
tran 0.1n 1u 0 0.5n
write step.raw v(src) v(out)
.endc
"""

NOISE_CONTROL = """
.control
op
let iq_ua = -i(vdd) * 1e6
print iq_ua
noise v(out) vin dec 5 10 1meg 1
setplot noise1
write noise.raw inoise_spectrum
.endc
"""


def plots(path, count):
    found = rawfile.read_raw(path)
    if len(found) != count:
        raise BenchFailure(f"{path.name} holds {len(found)} plots, {count} expected")
    return found


def run(run_dir, name, title, header, netlist, body, params):
    deck = run_dir / f"{name}.sp"
    write_deck(deck, title, header, netlist, body, params)
    return simulate(deck)


def characterise(run_dir, header, netlist, vdd):
    # input stage alone
    run(run_dir, "input_block", "laurel-rail model characterisation, input stage", header, netlist,
        bench_body("model/input_block.sp"), {"vdd": vdd})
    stage_input = fit.input_stage(plots(run_dir / "input_cm.raw", 3), plots(run_dir / "input_diff.raw", 1)[0],
                                  plots(run_dir / "input_ac.raw", 1)[0], vdd)
    gm_parameters, gm_error = fit.fit_gm(stage_input["vcm"], stage_input["gm_n"], stage_input["gm_p"], vdd)

    # summing circuit and output stage, driven with the input stage's own currents
    params = {"vdd": vdd}
    params.update({f"g_{node}": value for node, value in stage_input["drive"].items()})
    params.update({f"rise_{node}": value for node, value in stage_input["rise"].items()})
    params.update({f"fall_{node}": value for node, value in stage_input["fall"].items()})
    log = run(run_dir, "second_stage", "laurel-rail model characterisation, second stage", header, netlist,
              bench_body("model/second_stage.sp"), params)
    path_n = plots(run_dir / "stage_ac_n.raw", 1)[0]
    path_p = plots(run_dir / "stage_ac_p.raw", 1)[0]
    frequency = path_n[path_n.scale].real
    if not np.array_equal(frequency, path_p[path_p.scale].real):
        raise BenchFailure("the two paths' responses differ in frequency")
    gain_n, gain_p = path_n["v(out)"], path_p["v(out)"]
    gain = gain_n + gain_p
    rail_points = np.array([[float(item) for item in line.split()[1:3]]
                            for line in log.splitlines() if line.startswith("rail_point ")])
    if rail_points.shape != (14, 2):
        raise BenchFailure(f"second_stage.log holds {len(rail_points)} rail points, 14 expected")
    rail_gain = abs(np.interp(10, frequency, np.abs(gain)))
    upper = rail_points[:, 0] > vdd / 2
    knee_high, slope_high = fit.fit_rail(rail_points[upper, 0], rail_points[upper, 1], rail_gain, vdd, True)
    knee_low, slope_low = fit.fit_rail(rail_points[~upper, 0], rail_points[~upper, 1], rail_gain, vdd, False)

    slews = {}
    # each transient starts on its step's start level, held by the stage deck
    for direction, swing in (("rise", 1.0), ("fall", -1.0)):
        transient = plots(run_dir / f"stage_{direction}.raw", 1)[0]
        slews[direction] = fit.slew_rate(transient[transient.scale].real, transient["v(out)"].real,
                                         transient["v(out)"].real[0], swing)

    # the output pole pair is fitted with the load, so rout only keeps out a node of its own
    rout = 1.0
    stage, agreement = fit.fit_stage(frequency, gain_n, gain_p, stage_input["gm_n_char"], stage_input["gm_p_char"],
                                     rout)
    # the stage was driven with the measured gm, and the fitted curves' mid value can differ slightly from it
    stage["cc"] *= (gm_parameters["gn_mid"] + gm_parameters["gp_mid"]) / stage_input["gm_char"]
    stage["tau_n"] += stage_input["tau_in_n"]
    stage["tau_p"] += stage_input["tau_in_p"]

    # input noise of the whole amplifier
    noise_log = run(run_dir, "noise", "laurel-rail model characterisation, input noise", header, netlist,
                    bench_body("benches/noise.sp", control=NOISE_CONTROL), {"vdd": vdd})
    spectrum = plots(run_dir / "noise.raw", 1)[0]
    noise_white, noise_corner = fit.noise_density(spectrum[spectrum.scale].real,
                                                  spectrum["inoise_spectrum"].real)
    iq = figure(noise_log, "iq_ua", "noise.log") * 1e-6

    parameters = dict(gm_parameters)
    parameters.update(stage)
    parameters.update({
        "vos": stage_input["vos"], "sharpness": stage_input["sharpness"],
        "slew_rise": slews["rise"], "slew_fall": slews["fall"],
        "knee_high": knee_high, "slope_high": slope_high, "knee_low": knee_low, "slope_low": slope_low, "rout": rout,
        "noise_white": noise_white, "noise_corner": noise_corner, "iq": iq,
    })
    return parameters, {"gm_fit_rms_pct": 100 * gm_error, **agreement}


def model_definition(run_dir, parameters):
    path = run_dir / "lr_amp_model.spice"
    path.write_text(fit.model_card(MODEL_NAME, parameters)
                    + ".subckt lr_amp vdd vss inp inn out ibias\n"
                    + f"ndut vdd vss inp inn out ibias {MODEL_NAME}\n.ends lr_amp\n")
    return path


def settling(raw):
    plot = plots(raw, 1)[0]
    time = plot["time"].real
    if time[-1] < STEP_END * 0.9999:
        raise BenchFailure(f"{raw.name} stops at {time[-1]:g} s")
    out = plot["v(out)"].real
    rise, fall = edge_starts(time, plot["v(src)"].real)
    return edge(time, out, rise, fall)[0], edge(time, out, fall, time.size - 1)[0]


def main():
    run_dir, header, netlist, vdd = environment()
    parameters, agreement = characterise(run_dir, header, netlist, vdd)
    model = model_definition(run_dir, parameters)

    # the same step, source, load and edges on the transistors and on the model
    body = bench_body("benches/step.sp", control=STEP_CONTROL)
    (run_dir / "transistors").mkdir(exist_ok=True)
    (run_dir / "model").mkdir(exist_ok=True)
    run(run_dir / "transistors", "step", "laurel-rail follower step, transistors", header, netlist, body,
        {"vdd": vdd, **STEP_EDGES})
    cells = re.compile(r"^\.include\s+\S*/cells/lr_(amp|core)\.spice$")
    model_body = [f".include {model}"] + [line for line in body if not cells.match(line)]
    if len(model_body) != len(body) - 1:
        raise BenchFailure("the step bench no longer includes lr_amp and lr_core from cells/")
    run(run_dir / "model", "step", "laurel-rail follower step, model", header, netlist, model_body,
        {"vdd": vdd, **STEP_EDGES})

    transistor = settling(run_dir / "transistors" / "step.raw")
    behavioural = settling(run_dir / "model" / "step.raw")
    errors = [100 * abs(model_time - time) / time for model_time, time in zip(behavioural, transistor)]

    for key, value in sorted(parameters.items()):
        print(f"model_{key} = {value:.6g}")
    for key, value in agreement.items():
        print(f"fit_{key} = {value:.6g}")
    for edge_name, time, model_time in zip(("rise", "fall"), transistor, behavioural):
        print(f"settle_{edge_name}_us = {time * 1e6:.5g}")
        print(f"model_settle_{edge_name}_us = {model_time * 1e6:.5g}")
    print(f"settle_error_pct = {max(errors):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, MeasureError, OSError, KeyError) as error:
        sys.exit(f"model_step: {error}")
