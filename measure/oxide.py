"""Gate-oxide voltages of the MOSFETs of a subcircuit"""

import re

import numpy as np

from measure.spectrum import MeasureError

MOSFET_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_", re.IGNORECASE)
TERMINALS = ("drain", "source", "bulk")


def read_raw(path):
    """Read an ngspice binary raw file of one real plot: the names and a column per vector."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not an ngspice binary raw file")
    header = content[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [entry.split()[1].lower() for entry in header[number + 1:] if entry.strip()]
            break
        fields[key.strip()] = value.strip()
    if fields.get("Flags", "").split() != ["real"]:
        raise MeasureError(f"{path}: only real plots are read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the header gives no variable or point count") from None
    if len(names) != count or count < 2:
        raise MeasureError(f"{path}: {len(names)} variable names for {count} variables")
    data = np.frombuffer(content[marker + len(b"Binary:\n"):], dtype="<f8")
    if data.size != count * points or points < 2:
        raise MeasureError(f"{path}: {data.size} values for {points} points of {count} variables")
    table = data.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not a finite number")
    columns = {}
    for index, name in enumerate(names):
        key = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        columns[key] = table[:, index]
    if np.any(np.diff(columns[names[0]]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def mosfets(text, subcircuit):
    """MOSFETs of one subcircuit, as (name, {drain, gate, source, bulk}) in netlist order."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = []
    inside = False
    for line in lines:
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == subcircuit.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) == 5 and MOSFET_MODEL.match(nodes[4]):
                drain, gate, source, bulk = (node.lower() for node in nodes[:4])
                devices.append((keyword, {"drain": drain, "gate": gate, "source": source, "bulk": bulk}))
    if not devices:
        raise MeasureError(f"no MOSFET found in subcircuit {subcircuit}")
    return devices


def oxide_voltages(devices, voltage):
    """Gate-to-drain, gate-to-source and gate-to-bulk magnitude of every device over time.

    `voltage(net)` returns the waveform of a net. Returns a list of
    (device, terminal, gate net, terminal net, waveform).
    """
    result = []
    for name, nets in devices:
        gate = voltage(nets["gate"])
        for terminal in TERMINALS:
            result.append((name, terminal, nets["gate"], nets[terminal],
                           np.abs(gate - voltage(nets[terminal]))))
    return result


def drain_source_voltages(devices, voltage):
    """Drain-to-source magnitude of every device over time, in the form of oxide_voltages.

    A device whose drain and source are one net (a MOS capacitor) is left out.
    """
    result = []
    for name, nets in devices:
        if nets["drain"] == nets["source"]:
            continue
        result.append((name, "source", nets["drain"], nets["source"],
                       np.abs(voltage(nets["drain"]) - voltage(nets["source"]))))
    return result


def worst(stresses, time, start=None, stop=None):
    """The largest oxide voltage in a window: (value, time, device, terminal, gate net, terminal net)."""
    mask = np.ones(time.size, dtype=bool)
    if start is not None:
        mask &= time >= start
    if stop is not None:
        mask &= time <= stop
    if not mask.any():
        raise MeasureError("the window holds no time point")
    best = None
    for name, terminal, gate, other, waveform in stresses:
        index = int(np.argmax(np.where(mask, waveform, -np.inf)))
        if best is None or waveform[index] > best[0]:
            best = (float(waveform[index]), float(time[index]), name, terminal, gate, other)
    return best


def crossings(time, waveform, level, rising):
    """Times at which a waveform crosses a level, by linear interpolation."""
    above = waveform >= level
    if rising:
        indices = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        indices = np.nonzero(above[:-1] & ~above[1:])[0]
    result = []
    for index in indices:
        first, second = waveform[index], waveform[index + 1]
        fraction = (level - first) / (second - first)
        result.append(float(time[index] + fraction * (time[index + 1] - time[index])))
    return result
