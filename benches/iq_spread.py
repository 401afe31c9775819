import re
import sys

from command import BenchFailure, bench_body, environment, figure, simulate, write_deck


def typical_header(text):
    swapped, count = re.subn(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text, flags=re.MULTILINE | re.IGNORECASE)
    if count == 0:
        raise BenchFailure("the header holds no mismatch library, so there is no sample to compare")
    return swapped


def quiescent(deck):
    value = figure(simulate(deck), "iq_ua", deck.name)
    if not value > 0:
        raise BenchFailure(f"{deck.name}: iq_ua = {value}")
    return value


def main():
    run_dir, header, netlist, vdd = environment()
    typical = run_dir / "header_typical.spice"
    typical.write_text(typical_header(header.read_text()))

    body = bench_body("benches/quiescent.sp")
    sample_deck = run_dir / "iq_sample.sp"
    typical_deck = run_dir / "iq_typical.sp"
    write_deck(sample_deck, "laurel-rail output quiescent current, mismatch sample", header, netlist, body, {"vdd": vdd})
    write_deck(typical_deck, "laurel-rail output quiescent current, typical", typical, netlist, body, {"vdd": vdd})

    iq_sample = quiescent(sample_deck)
    iq_typical = quiescent(typical_deck)
    print(f"iq_ratio = {iq_sample / iq_typical:.5g}")
    print(f"iq_ua = {iq_sample:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, OSError) as error:
        sys.exit(f"iq_spread: {error}")
