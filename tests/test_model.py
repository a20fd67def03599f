import math
from pathlib import Path

import numpy as np
import pytest

from honpixelreceiver.model import ModelError, bench, decision, devices, netlist, spice
from honpixelreceiver.model.netlist import NetlistError

CASES = Path(__file__).parent / "cases" / "model"


# chip decisions

def high_pass(tau_ns):
    time_ns = np.linspace(0, 200_000, 200_001)
    return time_ns, np.exp(-time_ns / tau_ns)


def test_alternating_chips_through_a_high_pass_read_the_known_margin():
    tau, sample = 2000.0, 100.0
    time_ns, step = high_pass(tau)
    chips = np.tile([1, 0], 1000)
    margin, _ = decision.margins(time_ns, step, chips, sample)
    expected = math.exp(-sample / tau) / (1 + math.exp(-decision.CHIP_NS / tau))
    assert margin == pytest.approx(np.full(len(margin), expected), rel=1e-3)


def test_a_step_of_half_the_height_gives_half_the_margin():
    time_ns, step = high_pass(2000.0)
    chips = decision.pattern_chips(300)
    full, _ = decision.margins(time_ns, step, chips, 100.0)
    half, _ = decision.margins(time_ns, step / 2, chips, 100.0)
    assert half == pytest.approx(full / 2)


def test_latency_is_read_at_half_the_peak_of_either_sign():
    time_ns = np.linspace(0, 100, 101)
    ramp = np.clip(time_ns / 40, 0, 1)
    assert decision.latency_ns(time_ns, ramp) == pytest.approx(20)
    assert decision.latency_ns(time_ns, -ramp) == pytest.approx(20)
    with pytest.raises(ModelError):
        decision.latency_ns(time_ns, np.zeros(101))


def test_q_function_known_values():
    assert decision.q_function(0) == pytest.approx(0.5)
    assert decision.q_function(4.753424) == pytest.approx(1e-6, rel=1e-3)


def test_offset_towards_light_takes_from_light_chips_only():
    sigma = 1e-9
    light = decision.chip_error_rate([3e-9], sigma, 1e-9, 0, [1])
    dark = decision.chip_error_rate([3e-9], sigma, 1e-9, 0, [0])
    assert light == pytest.approx(decision.q_function(2))
    assert dark == pytest.approx(decision.q_function(4))


def test_hysteresis_costs_a_changed_chip_and_helps_a_repeated_one():
    sigma, hysteresis = 1e-9, 2e-9
    rate = decision.chip_error_rate([3e-9, 3e-9], sigma, 0, hysteresis, [1, 1])
    assert rate == pytest.approx((decision.q_function(2) + decision.q_function(4)) / 2)


def test_bit_error_counts_either_chip():
    assert decision.bit_error(1e-3) == pytest.approx(2e-3 - 1e-6)


def test_signal_search_finds_a_known_threshold_and_fails_out_of_range():
    def rate(signal):
        return decision.q_function(signal / 2e-9)
    assert decision.solve_signal(rate, 1e-6) == pytest.approx(2e-9 * 4.753424, rel=1e-4)
    with pytest.raises(ModelError):
        decision.solve_signal(lambda signal: 0.5, 1e-6)


@pytest.mark.parametrize("order", [(10e-9, 30e-9), (30e-9, 10e-9)])
def test_sensitivity_is_the_worst_ambient_in_either_order(order):
    pairs = [(value, {"ambient_a": index}) for index, value in enumerate(order)]
    assert bench.worst_sensitivity(pairs)[0] == 30e-9


# compression

def test_a_linear_transimpedance_reads_no_compression():
    current = np.linspace(-2.5e-6, 2.5e-6, 201)
    peaks, ratio, slope = bench.compression_curve(np.column_stack([current, 1.0 - 5e5 * current]))
    assert slope == pytest.approx(5e5)
    assert ratio == pytest.approx(np.ones(len(ratio)))


def test_a_compressed_transimpedance_reads_its_known_ratio():
    current = np.linspace(-2.5e-6, 2.5e-6, 2001)
    vout = 1.0 - 0.1 * np.tanh(current / 0.2e-6)
    peaks, ratio, _ = bench.compression_curve(np.column_stack([current, vout]))
    at = np.argmin(np.abs(peaks - 0.4e-6))
    assert ratio[at] == pytest.approx(math.tanh(1) / 1, rel=2e-3)


def test_a_rising_output_or_a_short_sweep_fails():
    current = np.linspace(-2.5e-6, 2.5e-6, 201)
    with pytest.raises(ModelError):
        bench.compression_curve(np.column_stack([current, 1.0 + 5e5 * current]))
    short = np.linspace(-0.5e-6, 0.5e-6, 51)
    with pytest.raises(ModelError):
        bench.compression_curve(np.column_stack([short, 1.0 - 5e5 * short]))


# device figures

OP_TEXT = """\
@m.xdut.x1.msky130_fd_pr__nfet_01v8_lvt[gm] = 4.150951e-06
@m.xdut.x1.msky130_fd_pr__nfet_01v8_lvt[gmbs] = 8.519931e-07
@m.xdut.x1.msky130_fd_pr__nfet_01v8_lvt[gds] = 3.025562e-08
@m.xdut.x1.msky130_fd_pr__nfet_01v8_lvt[id] = 1.813383e-07
@m.xdut.x1.msky130_fd_pr__nfet_01v8_lvt[vdseff] = 5.262455e-02
@m.xdut.x1.msky130_fd_pr__nfet_01v8_lvt[cgg] = 7.0e-14
      rnoia                 0.912
      rnoib                  0.26
    tnoimod                     1
"""
DEVICE = netlist.Device("xdut.x1", "sky130_fd_pr__nfet_01v8_lvt", ("d", "g", "0", "0"), {})


def test_channel_noise_matches_ngspice_for_a_weakly_inverted_device():
    # the .noise of one W 4 / L 4 device at 0.18 uA and 27 C read 3.0535e-13 A/rtHz
    point = devices.OperatingPoint(OP_TEXT, ["sky130_fd_pr__nfet_01v8_lvt"], [DEVICE])
    assert point.drain_noise("xdut.x1", 27) == pytest.approx(3.0535e-13 ** 2, rel=0.01)


def test_a_missing_figure_or_noise_parameter_fails():
    cut = "\n".join(line for line in OP_TEXT.splitlines() if "[gds]" not in line)
    with pytest.raises(ModelError, match="not printed in full"):
        devices.OperatingPoint(cut, ["sky130_fd_pr__nfet_01v8_lvt"], [DEVICE])
    with pytest.raises(ModelError, match="noise parameters"):
        devices.OperatingPoint(OP_TEXT.replace("rnoib", "rnoix"), ["sky130_fd_pr__nfet_01v8_lvt"],
                               [DEVICE])


def test_another_noise_model_is_refused():
    with pytest.raises(ModelError, match="tnoimod"):
        devices.OperatingPoint(OP_TEXT.replace("tnoimod                     1", "tnoimod 0"),
                               ["sky130_fd_pr__nfet_01v8_lvt"], [DEVICE])


def test_band_rms_of_a_flat_density():
    freq = np.logspace(3, 8, 501)
    assert devices.band_rms(freq, np.full(501, 4e-24), 1e5, 5e6) == pytest.approx(
        math.sqrt(4e-24 * 4.9e6), rel=1e-9)
    with pytest.raises(ModelError):
        devices.band_rms(freq, np.ones(501), 1e9, 2e9)


# netlist

def small_tia(name):
    cells = netlist.read_subckts([CASES / name])
    nets = ["vtia", "vtia3", "0", "pd", "vout", "vfb", "vdc", "vcs", "vrf", "vclamp"]
    return netlist.flatten(cells, "tia", "xtia", nets)


def test_the_stages_rf_and_sink_are_found_by_their_connections():
    tia = netlist.find_tia(small_tia("tia_small.spice"))
    assert [stage.output for stage in tia.stages] == ["xtia.o1", "xtia.o2", "vout"]
    assert [stage.rail for stage in tia.stages] == ["vtia", "vtia", "vtia3"]
    assert [len(stage.inputs) for stage in tia.stages] == [2, 2, 2]
    assert tia.rf.path == "xtia.xmrf" and tia.sink.path == "xtia.xmsink"
    assert tia.rf.spice_name == "m.xtia.xmrf.msky130_fd_pr__nfet_01v8_lvt"
    assert tia.clamp.path == "xtia.xmclamp"


def test_drains_and_sources_in_either_order_are_found():
    tia = netlist.find_tia(small_tia("tia_extracted_order.spice"))
    assert [stage.output for stage in tia.stages] == ["xtia.o1", "xtia.o2", "vout"]
    assert [stage.rail for stage in tia.stages] == ["vtia", "vtia", "vtia3"]
    assert [len(stage.inputs) for stage in tia.stages] == [2, 1, 1]
    assert [len(stage.shunts) for stage in tia.stages] == [1, 1, 1]
    assert tia.rf.path == "xtia.x13" and tia.sink.path == "xtia.x14"
    assert tia.clamp.path == "xtia.x15"


def test_the_clamp_is_no_stage_load_when_vrf_is_vout():
    cells = netlist.read_subckts([CASES / "tia_small.spice"])
    nets = ["vtia", "vtia3", "0", "pd", "vout", "vfb", "vdc", "vcs", "vout", "vclamp"]
    tia = netlist.find_tia(netlist.flatten(cells, "tia", "xtia", nets))
    assert tia.clamp.path == "xtia.xmclamp"
    assert [len(stage.shunts) for stage in tia.stages] == [1, 1, 1]


def test_a_switch_at_pd_is_not_the_clamp(tmp_path):
    text = (CASES / "tia_small.spice").read_text()
    last = text.rindex(".ends")
    text = text[:last] + "xmsw pd on src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35\n" + text[last:]
    (tmp_path / "tia.spice").write_text(text)
    cells = netlist.read_subckts([tmp_path / "tia.spice"])
    nets = ["vtia", "vtia3", "0", "pd", "vout", "vfb", "vdc", "vcs", "vrf", "vclamp"]
    tia = netlist.find_tia(netlist.flatten(cells, "tia", "xtia", nets))
    assert tia.clamp.path == "xtia.xmclamp"


def test_a_tia_without_its_clamp_fails(tmp_path):
    text = (CASES / "tia_small.spice").read_text()
    (tmp_path / "tia.spice").write_text("".join(line for line in text.splitlines(True) if "xmclamp" not in line))
    cells = netlist.read_subckts([tmp_path / "tia.spice"])
    nets = ["vtia", "vtia3", "0", "pd", "vout", "vfb", "vdc", "vcs", "vrf", "vclamp"]
    with pytest.raises(NetlistError, match="0 PMOS clamps beside Rf"):
        netlist.find_tia(netlist.flatten(cells, "tia", "xtia", nets))


def test_a_stage_without_its_shunt_fails():
    with pytest.raises(NetlistError, match="0 shunts"):
        netlist.find_tia(small_tia("tia_no_shunt.spice"))


def test_a_missing_file_or_subcircuit_fails(tmp_path):
    with pytest.raises(NetlistError):
        netlist.read_subckts([tmp_path / "none.spice"])
    with pytest.raises(NetlistError, match="no subcircuit"):
        netlist.flatten({}, "tia", "x", [])


# decks

def test_mismatch_header_switches_mismatch_on_and_sets_the_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = spice.mismatch_header(header, 7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(ModelError):
        spice.mismatch_header(header, 7)


def test_a_value_not_printed_fails():
    values = spice.printed("balance_mv = 1.5\nnoise = garbled\n")
    assert values == {"balance_mv": 1.5}
    with pytest.raises(ModelError, match="offset_mv"):
        spice.printed_value(values, "offset_mv", "trip.log")


def test_environment_outside_a_command_bench_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ModelError, match="command bench"):
        spice.environment()


# comparator window

def test_static_window_and_delay_from_two_ramps():
    # 0.2 mV of window and 50 ns of delay at 10 mV/us read 1.2 mV, and 0.45 mV at a quarter
    window, delay = bench.comparator_window(1.2, 0.45)
    assert window == pytest.approx(0.2)
    assert delay == pytest.approx(50)


def test_a_window_below_zero_or_a_slow_ramp_reading_more_fails():
    with pytest.raises(ModelError):
        bench.comparator_window(1.2, 0.2)
    with pytest.raises(ModelError):
        bench.comparator_window(1.0, 1.1)


def test_slowing_the_trip_bench_needs_each_of_its_lines_once():
    body = (spice.ROOT / "benches" / "trip.sp").read_text()
    slow = bench.slowed(body)
    assert "tran 2n 128u 0 5n" in slow and "from=96u" in slow
    with pytest.raises(ModelError):
        bench.slowed(body.replace("from=16u", "from=17u"))


# step response

def step_table(time_ns, decision_v, rxd_v=1.8, supply_v=1.8):
    time_ns = np.asarray(time_ns, dtype=float)
    count = len(time_ns)
    return np.column_stack([time_ns * 1e-9, decision_v, np.zeros(count),
                            np.full(count, rxd_v, dtype=float), np.full(count, supply_v)])


def test_unit_response_is_referred_by_the_step_and_the_transfer():
    time_ns = bench.STEP_START_NS + np.linspace(-100, 1000, 1101)
    rise = np.clip((time_ns - bench.STEP_START_NS) / 100, 0, 1)
    # a 1 nA step read 20 mV at the decision through 10 Mohm at 1 MHz: 2 in the model's units
    after, response = bench.unit_response(step_table(time_ns, 0.3 + 0.02 * rise), 1e-9, 1e7)
    assert after[0] == pytest.approx(0) and response[-1] == pytest.approx(2.0)
    _, falling = bench.unit_response(step_table(time_ns, 0.3 - 0.02 * rise), 1e-9, 1e7)
    assert falling == pytest.approx(response)


def test_a_scaled_copy_is_linear_and_an_expanded_one_is_not():
    time_ns = np.linspace(0, 2000, 2001)
    small = (time_ns, 1 - np.exp(-time_ns / 100))
    large = (time_ns[::3], small[1][::3])
    assert bench.linearity(small, large) == pytest.approx(0, abs=1e-3)
    expanded = (time_ns, small[1] * (1 + 0.1 * small[1]))
    assert bench.linearity(small, expanded) == pytest.approx(0.1, rel=1e-3)
    assert bench.linearity(expanded, small) == pytest.approx(0.1 / 1.1, rel=1e-3)
    with pytest.raises(ModelError):
        bench.linearity((time_ns, np.zeros(2001)), small)


def test_a_comparator_that_switches_during_the_step_fails():
    time_ns = np.linspace(0, 100, 11)
    bench.comparator_held(step_table(time_ns, np.zeros(11), rxd_v=1.62, supply_v=1.62), "high")
    bench.comparator_held(step_table(time_ns, np.zeros(11), rxd_v=0.0), "low")
    switching = step_table(time_ns, np.zeros(11))
    switching[5:, 3] = 0.0
    with pytest.raises(ModelError, match="rxd changed"):
        bench.comparator_held(switching, "switching")


def test_a_step_table_without_rxd_fails():
    with pytest.raises(ModelError):
        bench.read(CASES / "step_without_rxd.txt", ["time", "decision", "vout", "rxd", "supply"])


# noise figures

def test_the_rail_figure_sums_whatever_terms_the_rail_network_gives(monkeypatch):
    freq = np.array([1e5, 1e6, 1e7])
    admittance = np.array([1e-6, 2e-6, 4e-6])
    monkeypatch.setattr(bench.noise, "rail_terms", lambda tia, point, freq, temp: {
        "one": np.full(3, 1e-12), "another name": np.full(3, 3e-12)})
    assert bench.rail_density(None, None, freq, 27, admittance) == pytest.approx(
        4e-12 * admittance ** 2)
    monkeypatch.setattr(bench.noise, "rail_terms", lambda tia, point, freq, temp: {})
    with pytest.raises(ModelError, match="no noise terms"):
        bench.rail_density(None, None, freq, 27, admittance)


def test_the_noise_error_leaves_out_the_shot_noise_that_spice_does_not_make():
    result = {"model_rms_a": 2.9e-9, "model_spice_rms_a": 2.2e-9, "reference_rms_a": 2.0e-9}
    assert bench.noise_error_pct(result) == pytest.approx(10.0)
    result["model_spice_rms_a"] = 1.8e-9
    assert bench.noise_error_pct(result) == pytest.approx(-10.0)


def test_a_missing_ambient_fails():
    results = [{"ambient_a": 0.0}, {"ambient_a": 0.5e-6}]
    assert bench.at_ambient(results, 0.5e-6) is results[1]
    with pytest.raises(ModelError, match="ambient"):
        bench.at_ambient(results, 5e-6)


# error rates of a flat pattern

def flat_result(sigma, loss=0.0):
    peaks = np.linspace(1e-9, 5e-6, 50)
    return {"ambient_a": 0.0, "loss": loss, "sigma_a": sigma, "offset_3sigma_a": 0.0,
            "hysteresis_a": 0.0, "offset_a": 0.0, "compression_peak_a": peaks,
            "compression": np.ones(50), "margins": np.full(400, 0.5 * (1 - loss)),
            "judged_chips": np.tile([1, 0], 200)}


@pytest.mark.parametrize("order", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_sensitivity_at_1e9_is_the_noisier_result_in_either_order(order):
    results = [flat_result(sigma) for sigma in order]
    signal, worst = bench.sensitivity(results, 1e-9)
    # a bit of 1e-9 needs each chip at 5e-10, which is Q(6.1094)
    assert signal == pytest.approx(2 * 6.1094 * 2e-9, rel=1e-3)
    assert worst["sigma_a"] == 2e-9


def test_chip_rate_curve_is_the_q_function_of_half_the_signal():
    curve = bench.chip_rate_curve(flat_result(1e-9), signals=[2e-9, 4e-9, 8e-9])
    assert curve["signal_a"] == [2e-9, 4e-9, 8e-9]
    assert curve["rate"] == pytest.approx([decision.q_function(x) for x in (1, 2, 4)], rel=1e-6)


# comparator

def flip_table(decision_zero_ns, rxd_half_ns, start_mv=-20.0, rxd_start=0.0):
    time_ns = bench.STEP_START_NS + np.linspace(-50, 400, 451)
    after = time_ns - bench.STEP_START_NS
    decision_v = (start_mv + (after - 0) * (-start_mv) / decision_zero_ns) * 1e-3
    decision_v = np.where(after < 0, start_mv * 1e-3, decision_v)
    rxd_v = np.where(after > rxd_half_ns, 1.8, rxd_start) if rxd_start == 0 else np.full(451, 1.8)
    rxd_v = np.interp(after, [rxd_half_ns - 1, rxd_half_ns + 1], [0.0, 1.8]) if rxd_start == 0 else rxd_v
    return np.column_stack([time_ns * 1e-9, decision_v, np.zeros(451), rxd_v, np.full(451, 1.8)])


def test_comparator_delay_runs_from_the_decision_to_rxd():
    assert bench.comparator_delay(flip_table(40.0, 58.0)) == pytest.approx(18.0, abs=0.05)
    assert bench.comparator_delay(flip_table(30.0, 75.0)) == pytest.approx(45.0, abs=0.05)


def test_a_comparator_that_starts_light_or_answers_early_fails():
    with pytest.raises(ModelError, match="decided dark"):
        bench.comparator_delay(flip_table(40.0, 58.0, rxd_start=1.8))
    with pytest.raises(ModelError, match="before the decision"):
        bench.comparator_delay(flip_table(60.0, 30.0))
    with pytest.raises(ModelError, match="no rise"):
        bench.comparator_delay(flip_table(40.0, 500.0))


def test_one_pole_of_the_delay_on_a_step_and_on_noise():
    grid, filtered = bench.comparator_filtered([0.0, 0.25, 1000.0], [0.0, 1.0, 1.0], 20.0)
    assert filtered[0] == 0.0
    assert np.interp(20.0, grid, filtered) == pytest.approx(1 - math.exp(-1), rel=5e-3)
    assert np.interp(200.0, grid, filtered) == pytest.approx(1.0, rel=1e-4)
    assert decision.latency_ns(grid, filtered) == pytest.approx(20.0 * math.log(2), rel=2e-2)
    corner_hz = 1 / (2 * math.pi * 20e-9)
    assert bench.comparator_power([corner_hz, 10 * corner_hz], 20.0) == pytest.approx([0.5, 1 / 101])
