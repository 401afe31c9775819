import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from command import BenchFailure, bench_body, environment, figure, simulate, write_deck  # noqa: E402
from measure import MeasureError, netlist  # noqa: E402

# devices by the subcircuit that holds them in lr_core
PLACES = {"lr_summing": "xsum", "lr_output": "xout"}


def devices(cells):
    """Every kit MOS of the summing circuit and the output pair but the ncopy diode and shorted dummies."""
    found = {model: [] for model in netlist.MOS_MODELS}
    for cell, place in PLACES.items():
        for model in netlist.MOS_MODELS:
            for device in netlist.kit_devices(cells, cell, model):
                drain, gate, source, _ = device.nodes
                if drain == source or (cell == "lr_summing" and gate == "ncopy" and "ncopy" in (drain, source)):
                    continue
                found[model].append(f"{place}.{device.name}")
    if not all(found.values()):
        raise BenchFailure(f"found {len(found['sg13_hv_nmos'])} nmos and {len(found['sg13_hv_pmos'])} pmos devices")
    return found


def control(found):
    # psp reports vds and vdss of a pmos with the sign of an nmos, positive in saturation
    lines = [".control", "op", "let margin_mv = 1e6", "set tightest = none"]
    for model, names in found.items():
        lines += [f"foreach device {' '.join(names)}",
                  "  unlet margin",
                  f"  let margin = (abs(@n.xdut.xcore.{{$device}}.n{model}[vds]) - @n.xdut.xcore.{{$device}}.n{model}[vdss]) * 1e3",
                  "  if margin < margin_mv",
                  "    let margin_mv = margin",
                  "    set tightest = $device",
                  "  end",
                  "end"]
    lines += ["print margin_mv", 'echo "tightest device: xdut.xcore.$tightest"', ".endc"]
    return "\n".join(lines)


def main():
    run_dir, header, cells, vdd = environment()
    found = devices(cells)
    params = {"vdd": vdd}
    if "SIGNOFF_VICM" in os.environ:
        params["vicm"] = os.environ["SIGNOFF_VICM"]
    deck = run_dir / "headroom.sp"
    write_deck(deck, "laurel-rail saturation margins of the summing circuit and output pair", header, cells,
               bench_body("benches/headroom.sp", control(found)), params)
    text = simulate(deck)
    print(f"margin_mv = {figure(text, 'margin_mv', deck.name):.5g}")
    print(f"devices = {sum(len(names) for names in found.values())}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, MeasureError, OSError) as error:
        sys.exit(f"headroom: {error}")
