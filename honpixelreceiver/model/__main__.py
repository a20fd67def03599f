"""python -m honpixelreceiver.model ber|curve|bench"""

import argparse
import json
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from honpixelreceiver import chip_errors, compare, shaped_noise
from honpixelreceiver.model import ModelError, bench, decision, spice

CONFIG = "signoff/honpixelreceiver.toml"
COMPARE_RATE = 1e-2
COMPARE_CHIPS = 1600
COMPARE_RUNS = 4


def compare_with_transistors():
    """The model's chip error rate and the transistors' at the signal the model puts at 1e-2.

    Both are for the nominal pixel at zero ambient. The transistors' noise is a seeded current
    at pd shaped from the .noise density, since ngspice's devices are silent in a transient.
    """
    start = time.monotonic()
    env = spice.environment()
    result = bench.measure(env, ambients=[bench.COMPARE_AMBIENT_A], samples=0)[0]
    signal = decision.solve_signal(lambda s: bench.nominal_chip_rate(result, s), COMPARE_RATE)
    model_rate = bench.nominal_chip_rate(result, signal)
    transistors = compare.transistor_rate(signal, result["comparator_tau_ns"], chips=COMPARE_CHIPS,
                                          jobs=COMPARE_RUNS, workdir=env["folder"] / "transient",
                                          header=env["header"], netlist=env["netlist"])
    if transistors.chips < COMPARE_CHIPS:
        raise ModelError(f"only {transistors.chips} chips were judged, against {COMPARE_CHIPS}")
    if transistors.errors == 0:
        raise ModelError(f"no chip errors in {transistors.chips} chips at {signal * 1e9:.2f} nA, "
                         "so the transistors' rate and the ratio are not measured")
    print(f"signal_na = {signal * 1e9:.4g}")
    print(f"model_rate = {model_rate:.4g}")
    print(f"model_sigma_na = {result['sigma_a'] * 1e9:.4g}")
    print(f"comparator_tau_ns = {result['comparator_tau_ns']:.4g}")
    print(f"errors = {transistors.errors}")
    print(f"chips = {transistors.chips}")
    print(f"transistor_rate = {transistors.rate:.4g}")
    print(f"rate_ratio = {model_rate / transistors.rate:.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"compare: the model's decks, the noise deck and {COMPARE_RUNS} transient runs took "
          f"{usage.ru_utime + usage.ru_stime:.0f} s of CPU in {time.monotonic() - start:.0f} s")


def record_for(corner, ambient):
    """The model bench's record at a corner, simulated now into build/model/."""
    out = spice.ROOT / "build" / "model" / f"{corner}_iamb_{ambient:g}"
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0",
               "--out", str(out)]
    if ambient not in bench.AMBIENTS:
        command += ["--at", f"iamb={ambient:g}"]
    result = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True)
    records = sorted(out.glob("spec/model/*/model.json"))
    if result.returncode != 0 or len(records) != 1:
        raise ModelError(f"{' '.join(command)} failed (exit {result.returncode}, "
                         f"{len(records)} records):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return json.loads(records[0].read_text())


def entry_for(record, ambient):
    for entry in record["ambients"]:
        if abs(entry["ambient_a"] - ambient) <= 1e-12:
            return entry
    raise ModelError(f"the record at {record['corner']} has no ambient of {ambient:g} A")


def bit_error_rate(entry, signal):
    compression = float(np.interp(signal, entry["compression"]["peak_a"],
                                  entry["compression"]["ratio"]))
    chip = decision.worst_chip_error(signal, entry["pattern_loss"], compression,
                                     entry["sigma_na"] * 1e-9, entry["offset_3sigma_na"] * 1e-9,
                                     entry["hysteresis_na"] * 1e-9)
    return decision.bit_error(chip)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m honpixelreceiver.model")
    commands = parser.add_subparsers(dest="command", required=True)
    ber = commands.add_parser("ber", help="bit error rate of a pixel at 3 sigma of offset")
    ber.add_argument("--signal", type=float, required=True, help="peak signal current (A)")
    curve = commands.add_parser("curve", help="bit error rate against the signal")
    for command in (ber, curve):
        command.add_argument("--ambient", type=float, default=0.5e-6, help="ambient current (A)")
        command.add_argument("--corner", default="tt")
    commands.add_parser("bench", help="the model bench, run by signoff as a command bench")
    commands.add_parser("compare", help="the model against a long transient, a command bench too")
    args = parser.parse_args(argv)

    try:
        if args.command == "bench":
            bench.main()
            return 0
        if args.command == "compare":
            compare_with_transistors()
            return 0
        record = record_for(args.corner, args.ambient)
        entry = entry_for(record, args.ambient)
        if args.command == "ber":
            print(f"ber = {bit_error_rate(entry, args.signal):.3e}")
        else:
            print(f"# {args.corner}, ambient {args.ambient:g} A, pixel at 3 sigma of offset")
            print("signal_na ber")
            for signal in bench.CURVE_SIGNALS:
                print(f"{signal * 1e9:.4g} {bit_error_rate(entry, signal):.3e}")
    except (ModelError, compare.CompareError, chip_errors.ChipErrorsError,
            shaped_noise.ShapedNoiseError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
