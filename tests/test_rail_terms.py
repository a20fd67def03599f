"""The rail network's devices found by their connections."""
import pytest

from honpixelreceiver.model import ModelError, noise
from honpixelreceiver.model.netlist import Device

BIAS = noise.BIAS
NFET = "sky130_fd_pr__nfet_01v8"


class Point:
    def __init__(self, devices, cgg, resistors=None):
        self.devices = {device.path: device for device in devices}
        self.cgg = cgg
        self.resistors = resistors or {}

    def __call__(self, path, figure):
        assert figure == "cgg"
        return self.cgg[path]

    def resistor(self, path):
        return self.resistors[path]


def device(name, nets, model=NFET):
    return Device(f"{BIAS}.{name}", model, tuple(nets), {})


RAIL = "xdut.xcore.vtia"
OTHER_RAIL = "xdut.vtia3"
DEVICES = [
    device("xmcr1", ("0", RAIL, "0", "0")),
    device("xmcr2", ("0", RAIL, "0", "0")),
    device("xmcr3", ("0", OTHER_RAIL, "0", "0")),
    # a gate on the rail with a channel elsewhere is a load, not a reservoir
    device("xmload", (f"{BIAS}.out", RAIL, "0", "0")),
    device("xmts", (f"{BIAS}.servo_tail", "xdut.ibias", "0", "0")),
    device("xmts2", (f"{BIAS}.servo_tail", "xdut.ibias", "0", "0")),
    # the pair's source sits on the tail node, its drain elsewhere
    device("xm1s", (f"{BIAS}.servo_mirror", "xdut.xcore.vstar", f"{BIAS}.servo_tail", "0")),
]
CGG = {d.path: value for d, value in zip(DEVICES, (4e-12, 3e-12, 7e-12, 1e-15, 1e-15, 1e-15, 1e-15))}


def test_reservoir_sums_the_capacitors_on_its_own_rail():
    point = Point(DEVICES, CGG)
    assert noise.reservoir(point, RAIL) == pytest.approx(7e-12, rel=1e-12)
    assert noise.reservoir(point, OTHER_RAIL) == pytest.approx(7e-12, rel=1e-12)


def test_reservoir_counts_each_unit():
    point = Point(DEVICES[1:], CGG)
    assert noise.reservoir(point, RAIL) == pytest.approx(3e-12, rel=1e-12)


def test_a_rail_without_a_reservoir_fails():
    with pytest.raises(ModelError, match="no MOS reservoir"):
        noise.reservoir(Point(DEVICES, CGG), "xdut.xcore.vcs")


def test_the_tail_is_every_drain_on_the_tail_node():
    assert noise.servo_tail(Point(DEVICES, CGG)) == [f"{BIAS}.xmts", f"{BIAS}.xmts2"]


def test_a_missing_tail_fails():
    with pytest.raises(ModelError, match="no tail device"):
        noise.servo_tail(Point(DEVICES[:4], CGG))


RESISTOR = "sky130_fd_pr__res_xhigh_po"
TIES = [
    device("xrtie1", (RAIL, OTHER_RAIL, "0"), RESISTOR),
    device("xrtie2", (OTHER_RAIL, RAIL, "0"), RESISTOR),
    # a resistor from one rail elsewhere is no part of the tie
    device("xrload", (RAIL, "xdut.xcore.vcs", "0"), RESISTOR),
]
TIE_VALUES = {f"{BIAS}.xrtie1": 30e3, f"{BIAS}.xrtie2": 60e3, f"{BIAS}.xrload": 1e3}


def test_tie_takes_its_resistors_in_parallel_either_way_round():
    point = Point(TIES, {}, TIE_VALUES)
    assert noise.rail_tie(point, RAIL, OTHER_RAIL) == pytest.approx(20e3, rel=1e-12)
    assert noise.rail_tie(point, OTHER_RAIL, RAIL) == pytest.approx(20e3, rel=1e-12)


def test_rails_without_a_tie_fail():
    with pytest.raises(ModelError, match="no resistor ties"):
        noise.rail_tie(Point(TIES[2:], {}, TIE_VALUES), RAIL, OTHER_RAIL)
