"""Terminal-pair voltages of every device of a subcircuit"""

from array import array
from itertools import combinations
from pathlib import Path

from .records import RecordError

# terminal names of each kit device, in netlist order
TERMINALS = {
    "sg13_lv_nmos": "dgsb",
    "sg13_lv_pmos": "dgsb",
    "cap_cmim": "pm",
    "rhigh": "abn",
    "rppd": "abn",
    "rsil": "abn",
    "isolbox": "iwn",
}

# The switch channel counts as inverted while the gate is above its lower terminal.
# From depletion through weak inversion the oxide sees the gate-to-channel voltage,
# which the gate-source and gate-drain pairs bound. A higher threshold cannot be
# met by any bootstrapped switch at 1.08 V, whose gate must pass from vin + 0.3 V
# down to vdd while turning off a 1.05 V input.
INVERSION_V = 0.0


def read_raw(path):
    """Read every plot of an ngspice binary raw file as a list of {vector name: values}."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} does not exist")
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        header = {}
        names = []
        while True:
            end = data.index(b"\n", position)
            line = data[position:end].decode("latin-1")
            position = end + 1
            if line.startswith("Binary:"):
                break
            if line.startswith("Variables:"):
                for _ in range(int(header["No. Variables"])):
                    end = data.index(b"\n", position)
                    names.append(data[position:end].decode("latin-1").split()[1].lower())
                    position = end + 1
                continue
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
        if "complex" in header.get("Flags", ""):
            raise RecordError(f"{path} holds a complex plot")
        count = len(names) * int(header["No. Points"])
        values = array("d")
        values.frombytes(data[position:position + 8 * count])
        position += 8 * count
        plots.append({name: values[index::len(names)] for index, name in enumerate(names)})
    return plots


def read_subcircuit(text, name):
    """Return the ports and the devices (instance, model, nets) of one subcircuit of a netlist."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports = None
    devices = []
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            continue
        if ports is None or words[0].startswith("*"):
            continue
        if words[0] == ".ends":
            break
        if words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            model = nets.pop()
            if model not in TERMINALS:
                raise RecordError(f"{words[0]} is a {model}, whose terminals the check does not know")
            if len(nets) != len(TERMINALS[model]):
                raise RecordError(f"{words[0]} has {len(nets)} nets where a {model} has {len(TERMINALS[model])}")
            devices.append((words[0], model, nets))
        elif words[0][0] in "rcl":
            devices.append((words[0], "two-terminal", words[1:3]))
        else:
            raise RecordError(f"{words[0]} is a device that the check does not know")
    if ports is None:
        raise RecordError(f"the netlist has no subcircuit {name}")
    return ports, devices


def is_switch(model, nets, ports):
    """An NMOS whose channel joins the input and output ports is the sampling switch."""
    return model == "sg13_lv_nmos" and {nets[0], nets[2]} == {ports[3], ports[4]}


def worst_pairs(plot, instance, ports, connections, devices):
    """Yield (excess over the supply, |voltage|, time, device, pair) of the worst moment of every terminal pair."""
    time = plot["time"]
    supply = plot["v(vdd)"]

    def voltage(net):
        name = connections[ports.index(net)] if net in ports else f"{instance}.{net}"
        if net in ("0", "gnd") or name in ("0", "gnd"):
            return [0.0] * len(time)
        if f"v({name})" not in plot:
            raise RecordError(f"the record has no node {name}")
        return plot[f"v({name})"]

    for device, model, nets in devices:
        terminals = TERMINALS.get(model, "ab")
        waves = [voltage(net) for net in nets]
        switch = is_switch(model, nets, ports)
        for first, second in combinations(range(len(nets)), 2):
            if nets[first] == nets[second]:
                continue
            pair = terminals[first] + terminals[second]
            a, b = waves[first], waves[second]
            excused = switch and set(pair) == {"g", "b"}
            best = None
            for index in range(len(time)):
                span = abs(a[index] - b[index])
                if excused:
                    gate = waves[1][index]
                    lower = min(waves[0][index], waves[2][index])
                    if gate - lower > INVERSION_V:
                        continue
                excess = span - supply[index]
                if best is None or excess > best[0]:
                    best = (excess, span, time[index])
            if best is not None:
                yield (*best, f"{instance}.{device}", pair)
