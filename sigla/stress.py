"""Gate stress of a block's MOS devices from the node voltages of a finished run."""

import re

import numpy

from sigla import measure, spice

MOS = re.compile(r"^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b", re.IGNORECASE)
LIMIT_V = 1.6

# kit cells without a MOS device of their own
PASSIVES = {"cap_cmim", "rppd", "rsil", "rhigh"}


def statements(text):
    """Lines of a netlist with their continuations joined, comments and blank lines left out."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise measure.MeasureError(f"continuation without a line to continue: {stripped!r}")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(line)
    return joined


def subcircuit(text, name):
    """Ports and MOS devices (name, drain, gate, source, bulk) of one subcircuit in a netlist.

    Any other instance in it, except a kit passive, fails, because its devices would go unread."""
    body, ports = None, None
    for line in statements(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports = [word.lower() for word in words[2:] if "=" not in word]
            body = []
            continue
        if body is not None:
            if words[0].lower().startswith(".ends"):
                break
            body.append(line)
    if ports is None or body is None:
        raise measure.MeasureError(f"no subcircuit {name}")
    devices = []
    for line in body:
        match = MOS.match(line)
        if match:
            devices.append(tuple(word.lower() for word in match.groups()[:5]))
            continue
        words = [word.lower() for word in line.split() if "=" not in word]
        if not words or words[0][0] in "mn" or (words[0].startswith("x") and words[-1] not in PASSIVES):
            raise measure.MeasureError(f"subcircuit {name}: unread line {line.strip()!r}")
    if not devices:
        raise measure.MeasureError(f"subcircuit {name} holds no MOS device")
    return ports, devices


def instance(text, name):
    """Connections and subcircuit name of the one instance called name in a deck."""
    found = []
    for line in statements(text):
        words = line.split()
        if words[0].lower() == name.lower():
            found.append([word.lower() for word in words[1:] if "=" not in word])
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} instances called {name}, expected one")
    if len(found[0]) < 2:
        raise measure.MeasureError(f"instance {name} names no subcircuit")
    return found[0][:-1], found[0][-1]


def probes(instance, connections, ports, devices):
    """Top-level vectors that give every terminal of every device of the instance, and the
    name of each terminal's vector. connections map the instance's ports to top-level nets."""
    if len(connections) != len(ports):
        raise measure.MeasureError(f"{instance}: {len(connections)} connections for {len(ports)} ports")
    outside = dict(zip(ports, (net.lower() for net in connections)))
    vector = {}
    for device in devices:
        for node in device[1:]:
            if node not in vector:
                net = outside.get(node, f"{instance}.{node}")
                vector[node] = "0" if net in ("0", "gnd") else net
    return vector


def peak(time, voltages, vector, devices):
    """Largest terminal voltage of any device over the run (|Vgs|, |Vgd|, |Vgb|, |Vds|, |Vdb| or
    |Vsb|, the pairs that the kit's safe-operating check watches), with the device and pair.

    voltages maps a vector name to its waveform; ground is "0"."""
    def wave(node):
        name = vector[node]
        if name == "0":
            return numpy.zeros_like(time)
        if name not in voltages:
            raise measure.MeasureError(f"no waveform of {name}")
        return numpy.asarray(voltages[name], dtype=float)

    worst = (-1.0, None, None)
    for name, drain, gate, source, bulk in devices:
        for pair, one, other in (("vgs", gate, source), ("vgd", gate, drain), ("vgb", gate, bulk),
                                 ("vds", drain, source), ("vdb", drain, bulk), ("vsb", source, bulk)):
            value = float(numpy.max(numpy.abs(wave(one) - wave(other))))
            if not numpy.isfinite(value):
                raise measure.MeasureError(f"{name}: stress is not finite")
            if value > worst[0]:
                worst = (value, name, pair)
    return worst


def wrdata_control(filename, vectors):
    """A control block that writes the vectors to filename after the deck's run.

    It ends with quit, because batch ngspice otherwise runs the deck's analyses and measurements again."""
    return ".control\n" + spice.continued(f"wrdata {filename} " + " ".join(f"v({name})" for name in vectors)) \
        + "\nquit\n.endc\n"
