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
# At ss_cold a 10 nA step took stage B out of its linear range and read three times the 1 nA
# step's response per ampere at the decision, so the step is small and checked against one of
# twice its size, which must give the same response per ampere within LINEAR_TOLERANCE of its peak.
STEP_A = 1e-9
STEP_CHECK_A = 2e-9
LINEAR_TOLERANCE = 0.05
STEP_START_NS, STEP_STOP_NS = 2000, 42000
# The comparator's delay is read on a step of about the chips' peak at the comparison's signal,
# since it shortens as the overdrive grows.
FLIP_STEP_A = 20e-9
FLIP_STOP_NS = STEP_START_NS + 1000
RESPONSE_GRID_NS = 0.25
TRIP_SAMPLES = 20
BER_TARGET = 1e-6
BER_TARGET_LOW = 1e-9
# the ambient at which the model is also held to .noise, and that of the comparison transient
NOISE_AMBIENT_A = 0.5e-6
COMPARE_AMBIENT_A = 0.0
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


def step_deck(env, ambient, step, trim, stop):
    return spice.fill("step.sp", header=env["header"], netlist=env["netlist"], ambient=ambient,
                      step=step, trim=trim, start=STEP_START_NS, edge=STEP_START_NS + 5, stop=stop)


def step_run(env, ambient, folder, step=STEP_A):
    spice.run(step_deck(env, ambient, step, "5m", STEP_STOP_NS), folder, "step")
    table = read(folder / "step.txt", ["time", "decision", "vout", "rxd", "supply"])
    comparator_held(table, folder)
    return table


def flip_run(env, ambient, folder):
    spice.run(step_deck(env, ambient, FLIP_STEP_A, "-5m", FLIP_STOP_NS), folder, "step")
    table = read(folder / "step.txt", ["time", "decision", "vout", "rxd", "supply"])
    try:
        return comparator_delay(table)
    except ModelError as failure:
        raise ModelError(f"{folder}: {failure}") from None


def first_rise(time_ns, values, level):
    above = np.nonzero(values > level)[0]
    if len(above) == 0 or above[0] == 0:
        raise ModelError(f"no rise through {level:g} after the start")
    index = above[0]
    t0, t1, v0, v1 = time_ns[index - 1], time_ns[index], values[index - 1], values[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def comparator_delay(table):
    """Time (ns) from the decision's rise through zero to rxd's rise through half the supply."""
    time_ns = table[:, 0] * 1e9 - STEP_START_NS
    after = time_ns >= 0
    time_ns, decision_v = time_ns[after], table[after, 1]
    rxd_v = table[after, 3] - table[after, 4] / 2
    if decision_v[0] >= 0 or rxd_v[0] >= 0:
        raise ModelError("the comparator does not start decided dark, so the step cannot time it")
    crossing = first_rise(time_ns, decision_v, 0.0)
    switched = first_rise(time_ns, rxd_v, 0.0)
    if switched <= crossing:
        raise ModelError(f"rxd rose at {switched:.1f} ns, before the decision at {crossing:.1f} ns")
    return switched - crossing


def comparator_power(freq, tau_ns):
    return 1 / (1 + (2 * np.pi * np.asarray(freq) * tau_ns * 1e-9) ** 2)


def comparator_filtered(time_ns, response, tau_ns):
    """The response through the comparator, taken as one pole of its delay, on a fine grid."""
    grid = np.arange(0.0, time_ns[-1], RESPONSE_GRID_NS)
    values = np.interp(grid, time_ns, response)
    # exact for an input that is straight between the grid points
    keep = math.exp(-RESPONSE_GRID_NS / tau_ns)
    ramp = tau_ns / RESPONSE_GRID_NS * (1 - keep)
    now, before = 1 - ramp, ramp - keep
    filtered = np.empty(len(grid))
    state, previous = values[0], values[0]
    for index, value in enumerate(values):
        state = keep * state + now * value + before * previous
        filtered[index] = state
        previous = value
    return grid, filtered


def comparator_held(table, where):
    high = table[:, 3] > table[:, 4] / 2
    if high.any() and not high.all():
        raise ModelError(f"{where}: rxd changed during the step, so the comparator's kickback "
                         "is in the response at its input")


def unit_response(table, amplitude, d_mid):
    """Time from the step (ns) and the decision's change per ampere, referred by d_mid."""
    time_ns = table[:, 0] * 1e9 - STEP_START_NS
    response = (table[:, 1] - np.interp(0, time_ns, table[:, 1])) / (amplitude * d_mid)
    response = response * (1 if np.max(response) >= -np.min(response) else -1)
    after = time_ns >= 0
    return time_ns[after], response[after]


def linearity(small, large):
    """Largest difference of two unit responses, as a share of the first one's peak."""
    peak = np.max(np.abs(small[1]))
    if peak <= 0:
        raise ModelError("the step response does not move")
    return float(np.max(np.abs(np.interp(small[0], *large) - small[1])) / peak)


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


def rail_density(tia, point, freq, temp, admittance):
    """The rail network's terms together, whatever they are, referred to the input."""
    terms = noise.rail_terms(tia, point, freq, temp)
    if not terms:
        raise ModelError("the rail network gave no noise terms")
    return sum(terms.values()) * np.abs(admittance) ** 2


def analyse(ambient, point, transfer, admittance, reference, reference_rms, window_mv, delay_ns,
            steps, tau_ns, compression, trips, temp, tia):
    freq = transfer[:, 0]
    z = devices.complex_column(transfer, 1, 2)
    d = devices.complex_column(transfer, 3, 4)
    y = devices.complex_column(admittance, 1, 2)
    terms, total = noise.input_density(tia, point, freq, y, temp, ambient)
    model_rms = devices.band_rms(freq, total, *BAND_HZ)
    # ngspice's current sources make no shot noise, so .noise is met without it
    spice_rms = devices.band_rms(freq, total - terms[noise.SHOT], *BAND_HZ)
    rail_rms = devices.band_rms(freq, rail_density(tia, point, freq, temp, y), *BAND_HZ)

    # decision: everything referred to the input through the transfer at 1 MHz
    z_mid = abs(at_frequency(freq, z, MID_HZ))
    d_mid = abs(at_frequency(freq, d, MID_HZ))
    weight = np.abs(d / d_mid) ** 2
    # the post amplifier's own noise reaches the decision from its pair's gate
    gate = devices.complex_column(transfer, 5, 6)
    post = noise.post_amplifier_noise(point, temp) * np.abs(d / gate / d_mid) ** 2
    at_input = total * weight + post
    sigma_input = devices.band_rms(freq, at_input, freq[0], freq[-1])
    # The comparator does not follow its input's fastest noise. It is taken as one pole of its
    # delay on a chip's edge, on the noise as on the chips.
    sigma = devices.band_rms(freq, at_input * comparator_power(freq, tau_ns), freq[0], freq[-1])
    terms["post amplifier, at the decision"] = post
    sigma_reference = devices.band_rms(freq, reference[:, 1] ** 2 * weight, freq[0], freq[-1])

    time_ns, response = unit_response(steps[0], STEP_A, d_mid)
    nonlinearity = linearity((time_ns, response), unit_response(steps[1], STEP_CHECK_A, d_mid))
    if nonlinearity > LINEAR_TOLERANCE:
        raise ModelError(f"a {STEP_CHECK_A * 1e9:g} nA step differs from the {STEP_A * 1e9:g} nA one "
                         f"by {nonlinearity:.1%} of its peak, so the decision is not linear there")
    time_ns, response = comparator_filtered(time_ns, response, tau_ns)
    latency = decision.latency_ns(time_ns, response)
    chips = decision.pattern_chips(PATTERN_BITS)
    # rxd's edge comes as the comparator crosses, and the chip is sampled a fixed time later
    margin, judged = decision.margins(time_ns, response, chips,
                                      latency + decision.SAMPLE_AFTER_EDGE_NS)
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
        "model_spice_rms_a": spice_rms,
        "rail_rms_a": rail_rms,
        "step_nonlinearity": nonlinearity,
        "reference_rms_a": reference_rms,
        "sigma_a": sigma,
        "decision_sigma_a": sigma_input,
        "sigma_reference_a": sigma_reference,
        "comparator_tau_ns": tau_ns,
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
            runs[("check", index)] = pool.submit(step_run, env, ambient, folder / f"step_check_{index}",
                                                 STEP_CHECK_A)
            runs[("flip", index)] = pool.submit(flip_run, env, ambient, folder / f"flip_{index}")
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
                               window, delay, (done[("step", index)], done[("check", index)]),
                               done[("flip", index)],
                               done[("compression", index)], trips, env["temp"], tia))
    return results


def worst_sensitivity(pairs):
    """The (signal, result) with the largest signal needed for the target rate."""
    return max(pairs, key=lambda pair: pair[0])


def sensitivity(results, target):
    """The signal at which the pixel at 3 sigma reaches target at its worst ambient, and that result."""
    return worst_sensitivity([(decision.solve_signal(lambda s: worst_ber(result, s), target), result)
                              for result in results])


def at_ambient(results, ambient):
    for result in results:
        if abs(result["ambient_a"] - ambient) <= 1e-12:
            return result
    raise ModelError(f"the model was not run at an ambient of {ambient:g} A")


def noise_error_pct(result):
    """The model's in-band noise without the ambient's shot noise, against .noise, in percent."""
    return 100 * (result["model_spice_rms_a"] - result["reference_rms_a"]) / result["reference_rms_a"]


def chip_rate_curve(result, signals=CURVE_SIGNALS):
    return {"signal_a": [float(signal) for signal in signals],
            "rate": [nominal_chip_rate(result, signal) for signal in signals]}


def summary(results, corner):
    """The bench's figures and the record that the command line and the datasheet read."""
    zero = at_ambient(results, 0.0)
    lit = at_ambient(results, NOISE_AMBIENT_A)
    error, error_lit = noise_error_pct(zero), noise_error_pct(lit)
    signal, worst = sensitivity(results, BER_TARGET)
    signal_low, _ = sensitivity(results, BER_TARGET_LOW)
    figures = {
        "noise_error_pct": abs(error),
        "noise_error_signed_pct": error,
        "noise_model_na": zero["model_spice_rms_a"] * 1e9,
        "noise_reference_na": zero["reference_rms_a"] * 1e9,
        "noise_error_ambient_pct": abs(error_lit),
        "noise_error_ambient_signed_pct": error_lit,
        "noise_model_ambient_na": lit["model_spice_rms_a"] * 1e9,
        "noise_reference_ambient_na": lit["reference_rms_a"] * 1e9,
        "rail_noise_na": zero["rail_rms_a"] * 1e9,
        "sensitivity_na": signal * 1e9,
        "sensitivity_1e9_na": signal_low * 1e9,
        "decision_sigma_na": worst["decision_sigma_a"] * 1e9,
        "comparator_sigma_na": worst["sigma_a"] * 1e9,
        "comparator_tau_ns": worst["comparator_tau_ns"],
        "offset_3sigma_mv": worst["offset_3sigma_mv"],
        "hysteresis_mv": worst["hysteresis_a"] * worst["z_mid_ohm"] * 1e3,
        "comparator_delay_ns": worst["comparator_delay_ns"],
        "worst_chip_pct": 100 * (1 - worst["loss"]),
        "step_nonlinearity_pct": 100 * max(result["step_nonlinearity"] for result in results),
        "ber_40na": worst_ber(worst, 40e-9),
    }
    record = {
        "corner": corner,
        "ambient_a": worst["ambient_a"],
        "figures": figures,
        "parameters": {
            "sigma_na": worst["sigma_a"] * 1e9,
            "decision_sigma_na": worst["decision_sigma_a"] * 1e9,
            "comparator_tau_ns": worst["comparator_tau_ns"],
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
        "noise_terms_na": band_terms(zero),
        "transimpedance": {"freq_hz": list(zero["freq_hz"]), "ohm": list(zero["transimpedance"])},
        "compression": {"iin_a": list(worst["compression_curve"][:, 0]),
                        "vout_v": list(worst["compression_curve"][:, 1])},
        "ber_curve": {"signal_a": list(CURVE_SIGNALS),
                      "ber": [worst_ber(worst, signal) for signal in CURVE_SIGNALS]},
        "chip_rate_curve": chip_rate_curve(at_ambient(results, COMPARE_AMBIENT_A)),
        "sensitivity_na": signal * 1e9,
        "sensitivity_1e9_na": signal_low * 1e9,
        "noise_error_pct": abs(error),
        "noise_error_ambient_pct": abs(error_lit),
        "ambients": [{
            "ambient_a": result["ambient_a"],
            "sigma_na": result["sigma_a"] * 1e9,
            "decision_sigma_na": result["decision_sigma_a"] * 1e9,
            "sigma_reference_na": result["sigma_reference_a"] * 1e9,
            "comparator_tau_ns": result["comparator_tau_ns"],
            "model_noise_na": result["model_rms_a"] * 1e9,
            "model_noise_without_shot_na": result["model_spice_rms_a"] * 1e9,
            "reference_noise_na": result["reference_rms_a"] * 1e9,
            "noise_terms_na": band_terms(result),
            "offset_na": result["offset_a"] * 1e9,
            "hysteresis_na": result["hysteresis_a"] * 1e9,
            "offset_3sigma_na": result["offset_3sigma_a"] * 1e9,
            "offset_samples_mv": list(result["offset_samples_mv"]),
            "pattern_loss": result["loss"],
            "step_nonlinearity": result["step_nonlinearity"],
            "latency_ns": result["latency_ns"],
            "transimpedance_mid_kohm": result["z_mid_ohm"] / 1e3,
            "compression": {"peak_a": list(result["compression_peak_a"]),
                            "ratio": list(result["compression"])},
            "margins": list(result["margins"]),
            "chips": [int(chip) for chip in result["judged_chips"]],
        } for result in results],
    }
    return figures, record


def band_terms(result):
    return {name: devices.band_rms(result["freq_hz"], density, *BAND_HZ) * 1e9
            for name, density in result["terms"].items()}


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
