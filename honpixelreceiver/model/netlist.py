"""The pixel flattened from its SPICE files, and the TIA devices found by what they connect."""

from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(Exception):
    pass


# kit primitives are leaves: everything else is flattened
LEAVES = ("sky130_fd_pr__nfet", "sky130_fd_pr__pfet", "sky130_fd_pr__res", "sky130_fd_pr__cap")


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Device:
    path: str
    model: str
    nets: tuple
    params: dict

    @property
    def is_nmos(self):
        return "nfet" in self.model

    @property
    def is_pmos(self):
        return "pfet" in self.model

    @property
    def spice_name(self):
        """The name under which ngspice keeps the device's operating point."""
        if "fet" not in self.model:
            raise NetlistError(f"{self.path} is not a transistor")
        return f"m.{self.path}.m{self.model}"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_subckts(paths, subckts=None, seen=None):
    """Every .subckt in the files and in what they include, by lower-case name."""
    subckts = {} if subckts is None else subckts
    seen = set() if seen is None else seen
    for path in map(Path, paths):
        path = path.resolve()
        if path in seen:
            continue
        seen.add(path)
        try:
            text = path.read_text()
        except OSError as failure:
            raise NetlistError(f"cannot read {path}: {failure.strerror}") from None
        # a subcircuit may define another inside it, as the kit's resistor copies are
        stack = []
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".include":
                included = words[1].strip("\"'")
                read_subckts([path.parent / included], subckts, seen)
            elif keyword == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                stack.append(Subckt(words[1].lower(), ports))
                subckts[stack[-1].name] = stack[-1]
            elif keyword == ".ends":
                if not stack:
                    raise NetlistError(f"{path}: .ends with no .subckt open")
                stack.pop()
            elif stack and keyword[0] in "xrc":
                stack[-1].instances.append(words)
    return subckts


def split_instance(words):
    """Name, nets, subcircuit and parameters of an instance line."""
    name = words[0].lower()
    if name[0] in "rc" and not name.startswith("x"):
        return name, words[1:3], None, {}
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    if len(positional) < 2:
        raise NetlistError(f"instance {words[0]} has no nets")
    return name, positional[:-1], positional[-1].lower(), params


def flatten(subckts, top, instance, nets):
    """The kit devices under one instance of top, with nets named from the top level."""
    if top not in subckts:
        raise NetlistError(f"no subcircuit named {top}")
    cell = subckts[top]
    if len(nets) != len(cell.ports):
        raise NetlistError(f"{instance}: {len(nets)} nets for the {len(cell.ports)} ports of {top}")
    mapping = {port.lower(): net for port, net in zip(cell.ports, nets)}

    def net_name(net):
        net = net.lower()
        if net in ("0", "gnd"):
            return "0"
        return mapping.get(net, f"{instance}.{net}")

    devices = []
    for words in cell.instances:
        name, inner_nets, child, params = split_instance(words)
        if child is None:
            continue
        path = f"{instance}.{name}"
        resolved = [net_name(net) for net in inner_nets]
        if child.startswith(LEAVES):
            devices.append(Device(path, child, tuple(resolved), params))
        else:
            devices.extend(flatten(subckts, child, path, resolved))
    return devices


@dataclass
class Stage:
    number: int
    input: str
    output: str
    rail: str
    inputs: list
    diodes: list
    shunts: list


@dataclass
class Tia:
    stages: list
    rf: Device
    sink: Device
    clamp: Device


def other_end(device, net):
    """The channel end of device opposite net, or None where net is not one of its ends.

    Extracted fingers share their diffusions, so a device's drain and source can come out in
    either order."""
    drain, source = device.nets[0], device.nets[2]
    if drain == source or net not in (drain, source):
        return None
    return source if drain == net else drain


def find_tia(devices, pd="pd"):
    """The three stages, Rf, the ambient sink and the swing clamp, found from pd by their connections."""
    # a PMOS at pd (the clamp, the injector's switch) is no stage's load
    at_pd_pmos = [d for d in devices if d.is_pmos and other_end(d, pd) is not None]

    stages = []
    node = pd
    for number in (1, 2, 3):
        inputs = [d for d in devices if d.is_nmos and d.nets[1] == node
                  and other_end(d, "0") not in (None, node)]
        outputs = {other_end(d, "0") for d in inputs}
        if len(outputs) != 1:
            raise NetlistError(f"stage {number}: the devices gated by {node} drive "
                               f"{len(outputs)} nets ({', '.join(sorted(outputs)) or 'none'})")
        output = outputs.pop()
        loads = [d for d in devices if d.is_pmos and other_end(d, output) is not None and d not in at_pd_pmos]
        diodes = [d for d in loads if d.nets[1] == output]
        shunts = [d for d in loads if d.nets[1] != output]
        rails = {other_end(d, output) for d in loads}
        if not diodes or not shunts or len(rails) != 1:
            raise NetlistError(f"stage {number}: {len(diodes)} diodes, {len(shunts)} shunts "
                               f"and {len(rails)} rails at {output}")
        stages.append(Stage(number, node, output, rails.pop(), inputs, diodes, shunts))
        node = output

    # Rf has a channel end at pd and its gate elsewhere; the sink's other end is ground
    at_pd = [d for d in devices if d.is_nmos and other_end(d, pd) is not None and d.nets[1] != pd]
    sinks = [d for d in at_pd if other_end(d, pd) == "0"]
    feedback = [d for d in at_pd if other_end(d, pd) != "0"]
    if len(sinks) != 1 or len(feedback) != 1:
        raise NetlistError(f"at {pd}: {len(feedback)} feedback devices and {len(sinks)} sinks")

    # the clamp spans the same two nets as Rf
    clamps = [d for d in at_pd_pmos if other_end(d, pd) == other_end(feedback[0], pd)]
    if len(clamps) != 1:
        raise NetlistError(f"at {pd}: {len(clamps)} PMOS clamps beside Rf")
    return Tia(stages, feedback[0], sinks[0], clamps[0])
