"""The model bench: block simulations at one corner, and the figures the model draws from them."""

import json
import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from honpixelreceiver import wrdata
from honpixelreceiver.model import ModelError, decision, devices, netlist, noise, spice

AMBIENTS = (0.0, 0.5e-6)
MID_HZ = 1e6
# The noise bench asks for 40 points a decade from 100 kHz to 5 MHz, and ngspice's grid stops
# at its last point below 5 MHz, so the band the row holds the model to ends there.
BAND_HZ = (100e3, 100e3 * 10 ** (67 / 40))
STEP_A = 10e-9
STEP_START_NS, STEP_STOP_NS = 2000, 42000
TRIP_SAMPLES = 20
BER_TARGET = 1e-6
CURVE_SIGNALS = np.logspace(math.log10(5e-9), math.log10(4e-6), 41)
PATTERN_BITS = 1200


def pixel_devices(netlist_path):
    cells = netlist.read_subckts([netlist_path, spice.ROOT / "circuits" / "pixel.spice"])
    return netlist.flatten(cells, "pixel", "xdut", ["vdd", "0", "ibias", "pd", "0", "0", "rxd"])


def read(path, header):
    return wrdata.read_table(path, header, ModelError, what=Path(path).name)


def figures_run(env, pixel, ambient, folder):
    models, showmods = devices.model_lines(pixel)
    deck = spice.fill("figures.sp", header=env["header"], netlist=env["netlist"], ambient=ambient,
                      prints=devices.print_lines(pixel), showmods=showmods)
    text = spice.run(deck, folder, "figures")
    values = spice.printed(text)
    balance = spice.printed_value(values, "balance_mv", folder / "figures.log")
    reference_na = spice.printed_value(values, "reference_na", folder / "figures.log")
    if abs(balance) > 50:
        raise ModelError(f"{folder}: operating point {balance:.1f} mV off balance")
    point = devices.OperatingPoint(text, models, pixel)
    transfer = read(folder / "transfer.txt", ["frequency", "zre", "zim", "dre", "dim", "gre", "gim"])
    admittance = read(folder / "admittance.txt", ["frequency", "yre", "yim"])
    reference = read(folder / "reference.txt", ["frequency", "in_density"])
    # .noise steps its own grid, which drifts from the AC grid by a fraction of a percent
    for table, name in ((admittance, "admittance"), (reference, "reference")):
        if len(table) != len(transfer) or np.any(np.abs(table[:, 0] / transfer[:, 0] - 1) > 0.01):
            raise ModelError(f"{folder}: the {name} and transfer tables are on different frequencies")
    reference = np.column_stack([transfer[:, 0], np.exp(np.interp(
        np.log(transfer[:, 0]), np.log(reference[:, 0]), np.log(reference[:, 1])))])
    return point, transfer, admittance, reference, reference_na * 1e-9


def step_run(env, ambient, folder):
    deck = spice.fill("step.sp", header=env["header"], netlist=env["netlist"], ambient=ambient,
                      step=STEP_A, start=STEP_START_NS, edge=STEP_START_NS + 5, stop=STEP_STOP_NS)
    spice.run(deck, folder, "step")
    return read(folder / "step.txt", ["time", "decision", "vout"])


def compression_run(env, ambient, folder):
    deck = spice.fill("compression.sp", header=env["header"], netlist=env["netlist"],
                      ambient=ambient, low=-2.5e-6, high=2.5e-6, increment=25e-9)
    spice.run(deck, folder, "compression")
    return read(folder / "compression.txt", ["i-sweep", "vout"])


# the trip bench's triangle, and the same at a quarter of its slope
SLOW_TRIP = {
    "pwl(0 0 4u 0 8u 40m 16u -40m 24u 40m 32u -40m)":
        "pwl(0 0 16u 0 32u 40m 64u -40m 96u 40m 128u -40m)",
    "tran 2n 32u 0 5n": "tran 2n 128u 0 5n",
    "from=8u": "from=32u",
    "from=16u": "from=64u",
    "from=24u": "from=96u",
}
TRIP_RAMP_MV_PER_NS = 10e-3


def slowed(body):
    for fast, slow in SLOW_TRIP.items():
        if body.count(fast) != 1:
            raise ModelError(f"the trip bench no longer has exactly one '{fast}' to slow down")
        body = body.replace(fast, slow)
    return body


def trip_run(env, seed, folder, slow=False):
    """The trip bench's own deck, with mismatch on when seed is given."""
    header = Path(env["header"]).read_text() if seed is None else spice.mismatch_header(env["header"], seed)
    body = (spice.ROOT / "benches" / "trip.sp").read_text().split("\n", 1)[1]
    if slow:
        body = slowed(body)
    deck = f"model trip run\n{header}\n.include {env['netlist']}\n{body}"
    values = spice.printed(spice.run(deck, folder, "trip"))
    return {name: spice.printed_value(values, name, folder / "trip.log")
            for name in ("offset_mv", "hysteresis_mv", "coupling")}


def at_frequency(freq, values, target):
    return np.interp(math.log(target), np.log(freq), values.real) + 1j * np.interp(
        math.log(target), np.log(freq), values.imag)


def compression_curve(table):
    """Swing for each peak signal about zero input, over the small-signal swing."""
    current, vout = table[:, 0], table[:, 1]
    if current[0] > -1e-6 or current[-1] < 1e-6:
        raise ModelError("the compression sweep does not span +/-1 uA")
    slope = -np.gradient(vout, current)[np.argmin(np.abs(current))]
    if slope <= 0:
        raise ModelError("vout does not fall as the input current rises")
    half = np.linspace(0, min(-current[0], current[-1]), 101)[1:]
    swing = np.interp(-half, current, vout) - np.interp(half, current, vout)
    return 2 * half, swing / (2 * half * slope), slope


def comparator_window(fast_mv, slow_mv):
    """Static hysteresis (mV at the TIA output) and comparator delay (ns) from two ramps.

    The trip bench reads the static window plus the ramp times twice the delay, so a run at a
    quarter of the slope separates the two.
    """
    window = (4 * slow_mv - fast_mv) / 3
    if window < 0 or slow_mv > fast_mv:
        raise ModelError(f"trip hysteresis {fast_mv:.3f} mV at the bench's ramp and {slow_mv:.3f} mV "
                         "at a quarter of it give no positive static window")
    delay = (fast_mv - window) / 2 / TRIP_RAMP_MV_PER_NS
    return window, delay


def analyse(ambient, point, transfer, admittance, reference, reference_rms, window_mv, delay_ns,
            step, compression, trips, temp, tia):
    freq = transfer[:, 0]
    z = devices.complex_column(transfer, 1, 2)
    d = devices.complex_column(transfer, 3, 4)
    y = devices.complex_column(admittance, 1, 2)
    terms, total = noise.input_density(tia, point, freq, y, temp, ambient)
    model_rms = devices.band_rms(freq, total, *BAND_HZ)

    # decision: everything referred to the input through the transfer at 1 MHz
    z_mid = abs(at_frequency(freq, z, MID_HZ))
    d_mid = abs(at_frequency(freq, d, MID_HZ))
    weight = np.abs(d / d_mid) ** 2
    # the post amplifier's own noise reaches the decision from its pair's gate
    gate = devices.complex_column(transfer, 5, 6)
    post = noise.post_amplifier_noise(point, temp) * np.abs(d / gate / d_mid) ** 2
    sigma = devices.band_rms(freq, total * weight + post, freq[0], freq[-1])
    terms["post amplifier, at the decision"] = post
    sigma_reference = devices.band_rms(freq, reference[:, 1] ** 2 * weight, freq[0], freq[-1])

    time_ns = (step[:, 0] * 1e9) - STEP_START_NS
    after = time_ns >= 0
    response = (step[:, 1] - np.interp(0, time_ns, step[:, 1])) / (STEP_A * d_mid)
    response = response * (1 if np.max(response) >= -np.min(response) else -1)
    time_ns, response = time_ns[after], response[after]
    latency = decision.latency_ns(time_ns, response)
    chips = decision.pattern_chips(PATTERN_BITS)
    # rxd's edge comes a comparator delay after the decision crosses, and the chip is sampled
    # a fixed time after that edge
    margin, judged = decision.margins(time_ns, response, chips,
                                      latency + delay_ns + decision.SAMPLE_AFTER_EDGE_NS)
    loss = float((0.5 - np.min(margin)) / 0.5)

    peaks, compressed, z_dc = compression_curve(compression)
    nominal = trips[0]
    offsets = np.array([trip["offset_mv"] for trip in trips[1:]])
    offset_3sigma_mv = abs(offsets.mean()) + 3 * offsets.std(ddof=1) if len(offsets) > 1 else math.nan
    return {
        "ambient_a": ambient,
        "freq_hz": freq,
        "terms": terms,
        "model_density": total,
        "reference_density": reference[:, 1] ** 2,
        "transimpedance": np.abs(z),
        "model_rms_a": model_rms,
        "reference_rms_a": reference_rms,
        "sigma_a": sigma,
        "sigma_reference_a": sigma_reference,
        "z_mid_ohm": z_mid,
        "z_dc_ohm": z_dc,
        "latency_ns": latency,
        "loss": loss,
        "margins": margin,
        "judged_chips": judged,
        "compression_peak_a": peaks,
        "compression": compressed,
        "compression_curve": compression,
        # offset positive towards light: vout falls under light, so a trip above vstar favours it
        "offset_a": -nominal["offset_mv"] * 1e-3 / z_mid,
        "hysteresis_a": window_mv * 1e-3 / z_mid,
        "hysteresis_bench_mv": nominal["hysteresis_mv"],
        "comparator_delay_ns": delay_ns,
        "offset_3sigma_mv": offset_3sigma_mv,
        "offset_3sigma_a": offset_3sigma_mv * 1e-3 / z_mid,
        "offset_samples_mv": offsets,
    }


def worst_ber(result, signal):
    compression = float(np.interp(signal, result["compression_peak_a"], result["compression"]))
    chip = decision.worst_chip_error(signal, result["loss"], compression, result["sigma_a"],
                                     result["offset_3sigma_a"], result["hysteresis_a"])
    return decision.bit_error(chip)


def nominal_chip_rate(result, signal):
    """Mean chip error rate of the nominal pixel over the pattern (the transient's condition)."""
    compression = float(np.interp(signal, result["compression_peak_a"], result["compression"]))
    return decision.chip_error_rate(result["margins"] * signal * compression, result["sigma_a"],
                                    result["offset_a"] * 1.0, result["hysteresis_a"],
                                    result["judged_chips"])


def measure(env, ambients=AMBIENTS, samples=TRIP_SAMPLES, jobs=4):
    folder = env["folder"]
    pixel = pixel_devices(env["netlist"])
    tia = netlist.find_tia(pixel)
    runs = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for index, ambient in enumerate(ambients):
            runs[("figures", index)] = pool.submit(figures_run, env, pixel, ambient, folder / f"figures_{index}")
            runs[("step", index)] = pool.submit(step_run, env, ambient, folder / f"step_{index}")
            runs[("compression", index)] = pool.submit(compression_run, env, ambient,
                                                       folder / f"compression_{index}")
        seeds = [None] + list(range(1, samples + 1))
        for seed in seeds:
            runs[("trip", seed)] = pool.submit(trip_run, env, seed, folder / f"trip_{seed or 0}")
        runs[("trip", "slow")] = pool.submit(trip_run, env, None, folder / "trip_slow", True)
        done = {key: future.result() for key, future in runs.items()}
    trips = [done[("trip", seed)] for seed in seeds]
    window, delay = comparator_window(trips[0]["hysteresis_mv"], done[("trip", "slow")]["hysteresis_mv"])
    results = []
    for index, ambient in enumerate(ambients):
        point, transfer, admittance, reference, reference_rms = done[("figures", index)]
        results.append(analyse(ambient, point, transfer, admittance, reference, reference_rms,
                               window, delay, done[("step", index)],
                               done[("compression", index)], trips, env["temp"], tia))
    return results


def worst_sensitivity(pairs):
    """The (signal, result) with the largest signal needed for the target rate."""
    return max(pairs, key=lambda pair: pair[0])


def summary(results, corner):
    """The bench's figures and the record that the command line and the datasheet read."""
    zero = next(result for result in results if result["ambient_a"] == 0)
    error = 100 * (zero["model_rms_a"] - zero["reference_rms_a"]) / zero["reference_rms_a"]
    sensitivities = []
    for result in results:
        signal = decision.solve_signal(lambda s: worst_ber(result, s), BER_TARGET)
        sensitivities.append((signal, result))
    sensitivity, worst = worst_sensitivity(sensitivities)
    figures = {
        "noise_error_pct": abs(error),
        "noise_error_signed_pct": error,
        "noise_model_na": zero["model_rms_a"] * 1e9,
        "noise_reference_na": zero["reference_rms_a"] * 1e9,
        "sensitivity_na": sensitivity * 1e9,
        "decision_sigma_na": worst["sigma_a"] * 1e9,
        "offset_3sigma_mv": worst["offset_3sigma_mv"],
        "hysteresis_mv": worst["hysteresis_a"] * worst["z_mid_ohm"] * 1e3,
        "comparator_delay_ns": worst["comparator_delay_ns"],
        "worst_chip_pct": 100 * (1 - worst["loss"]),
        "ber_40na": worst_ber(worst, 40e-9),
    }
    record = {
        "corner": corner,
        "ambient_a": worst["ambient_a"],
        "figures": figures,
        "parameters": {
            "sigma_na": worst["sigma_a"] * 1e9,
            "transimpedance_mid_kohm": worst["z_mid_ohm"] / 1e3,
            "transimpedance_dc_kohm": worst["z_dc_ohm"] / 1e3,
            "offset_3sigma_na": worst["offset_3sigma_a"] * 1e9,
            "hysteresis_na": worst["hysteresis_a"] * 1e9,
            "pattern_loss": worst["loss"],
            "latency_ns": worst["latency_ns"],
        },
        "noise_density": {"freq_hz": list(zero["freq_hz"]),
                          "model_a2_hz": list(zero["model_density"]),
                          "spice_a2_hz": list(zero["reference_density"])},
        "noise_terms_na": {name: devices.band_rms(zero["freq_hz"], density, *BAND_HZ) * 1e9
                           for name, density in zero["terms"].items()},
        "transimpedance": {"freq_hz": list(zero["freq_hz"]), "ohm": list(zero["transimpedance"])},
        "compression": {"iin_a": list(worst["compression_curve"][:, 0]),
                        "vout_v": list(worst["compression_curve"][:, 1])},
        "ber_curve": {"signal_a": list(CURVE_SIGNALS),
                      "ber": [worst_ber(worst, signal) for signal in CURVE_SIGNALS]},
        "sensitivity_na": sensitivity * 1e9,
        "noise_error_pct": abs(error),
        "ambients": [{
            "ambient_a": result["ambient_a"],
            "sigma_na": result["sigma_a"] * 1e9,
            "sigma_reference_na": result["sigma_reference_a"] * 1e9,
            "model_noise_na": result["model_rms_a"] * 1e9,
            "reference_noise_na": result["reference_rms_a"] * 1e9,
            "offset_na": result["offset_a"] * 1e9,
            "hysteresis_na": result["hysteresis_a"] * 1e9,
            "offset_3sigma_na": result["offset_3sigma_a"] * 1e9,
            "offset_samples_mv": list(result["offset_samples_mv"]),
            "pattern_loss": result["loss"],
            "latency_ns": result["latency_ns"],
            "transimpedance_mid_kohm": result["z_mid_ohm"] / 1e3,
            "compression": {"peak_a": list(result["compression_peak_a"]),
                            "ratio": list(result["compression"])},
            "margins": list(result["margins"]),
            "chips": [int(chip) for chip in result["judged_chips"]],
        } for result in results],
    }
    return figures, record


def main():
    env = spice.environment()
    ambients = list(AMBIENTS)
    extra = os.environ.get("SIGNOFF_IAMB")
    if extra:
        try:
            value = float(extra)
        except ValueError:
            raise ModelError(f"SIGNOFF_IAMB is not a number: {extra!r}") from None
        if value not in ambients:
            ambients.append(value)
    results = measure(env, ambients)
    figures, record = summary(results, env["corner"])
    (env["folder"] / "model.json").write_text(json.dumps(record, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
