"""Measurements on BILT's ngspice runs: raw files, samples, spectra, tone fits and device stress."""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A run's output can't be measured."""


# RAW FILES

def read_raw(path):
    """Vectors of the last plot in an ngspice raw file (binary or ASCII), by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise MeasureError(f"{path}: empty raw file")
    return plots[-1]


def _read_plot(data, position, path):
    names = []
    count = points = None
    is_complex = False
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header ends before its data")
        line = data[position:end].decode("ascii", "replace").strip()
        position = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags":
            is_complex = "complex" in line.lower()
        elif key == "no. variables":
            count = _header_int(line, path)
        elif key == "no. points":
            points = _header_int(line, path)
        elif key == "variables":
            if count is None:
                raise MeasureError(f"{path}: variables listed before their count")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise MeasureError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            if count is None or points is None or len(names) != count:
                raise MeasureError(f"{path}: incomplete header")
            break
        elif line and key not in ("title", "date", "plotname", "command", "option"):
            raise MeasureError(f"{path}: unexpected header line '{line[:60]}'")

    width = 2 if is_complex else 1
    if key == "binary":
        size = points * count * width * 8
        if position + size > len(data):
            raise MeasureError(f"{path}: data cut short ({len(data) - position} of {size} bytes)")
        values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
        position += size
        values = values.reshape(points, count * width)
    else:
        values, position = _read_ascii_values(data, position, points, count * width, path)
    if is_complex:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: data holds non-finite values")
    return {name: values[:, index].copy() for index, name in enumerate(names)}, position


def _header_int(line, path):
    try:
        return int(line.split(":", 1)[1])
    except (IndexError, ValueError):
        raise MeasureError(f"{path}: garbled header line '{line}'") from None


def _read_ascii_values(data, position, points, width, path):
    rows = []
    tokens = []
    text = data[position:].decode("ascii", "replace").splitlines()
    consumed = 0
    for line in text:
        consumed += len(line) + 1
        if not line.strip():
            continue
        fields = line.replace(",", " ").split()
        if len(tokens) == 0:
            fields = fields[1:]
        tokens.extend(fields)
        if len(tokens) == width:
            try:
                rows.append([float(token) for token in tokens])
            except ValueError:
                raise MeasureError(f"{path}: garbled value in point {len(rows)}") from None
            tokens = []
            if len(rows) == points:
                break
    if len(rows) != points:
        raise MeasureError(f"{path}: {len(rows)} of {points} points present")
    return np.array(rows), position + consumed


def vector(vectors, name):
    """One vector of a raw file, with a clear error where the run did not save it."""
    try:
        return np.real(vectors[name.lower()])
    except KeyError:
        raise MeasureError(f"vector {name} was not saved") from None


# TIME SAMPLES

def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if rising:
        index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        index = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    share = values[index] / (values[index] - values[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def sample(time, values, instants):
    """Values at the given instants, linearly interpolated; every instant must lie in the record."""
    time = np.asarray(time, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("sampling instant outside the record")
    return np.interp(instants, time, values)


def time_mean(time, values, start, stop):
    """Mean of a waveform over [start, stop] on a non-uniform time grid."""
    grid = np.linspace(start, stop, 20001)
    return float(np.mean(sample(time, values, grid)))


# SPECTRA

def alias_bin(cycles, count):
    """FFT bin of a tone that runs cycles periods over count coherent samples."""
    folded = cycles % count
    return min(folded, count - folded)


def power_spectrum(samples):
    """Power in each FFT bin of real samples, DC removed and the Nyquist bin halved."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise MeasureError("need at least 8 samples")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("samples hold non-finite values")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    spectrum[0] = 0.0
    if samples.size % 2 == 0:
        spectrum[-1] /= 2.0
    return spectrum


def sndr_db(samples, signal_bin):
    """Signal to noise and distortion of coherent samples, all other bins below Nyquist counted."""
    spectrum = power_spectrum(samples)
    if not 0 < signal_bin < spectrum.size:
        raise MeasureError(f"signal bin {signal_bin} outside the spectrum")
    signal = spectrum[signal_bin]
    rest = spectrum.sum() - signal
    if signal <= 0:
        raise MeasureError("no signal in its bin")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def sfdr_db(samples, signal_bin):
    """Signal over the largest other bin of coherent samples."""
    spectrum = power_spectrum(samples)
    if not 0 < signal_bin < spectrum.size:
        raise MeasureError(f"signal bin {signal_bin} outside the spectrum")
    signal = spectrum[signal_bin]
    spur = np.delete(spectrum, [0, signal_bin]).max()
    if signal <= 0:
        raise MeasureError("no signal in its bin")
    if spur <= 0:
        return math.inf
    return 10 * math.log10(signal / spur)


def enob(sndr):
    return (sndr - 1.76) / 6.02


# TONE FIT

def tone_fit(time, values, frequency):
    """Least-squares fit of offset + a cos + b sin at a known frequency: (amplitude, phase, offset)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size != values.size or time.size < 4:
        raise MeasureError("tone fit needs at least 4 points of equal time and value counts")
    angle = 2 * math.pi * frequency * time
    basis = np.column_stack([np.ones_like(time), np.cos(angle), np.sin(angle)])
    (offset, cosine, sine), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(cosine, sine), math.atan2(-sine, cosine), offset


def uniform(time, values, start, stop, count):
    """A waveform resampled at count even steps over [start, stop)."""
    grid = start + (stop - start) * np.arange(count) / count
    return grid, sample(time, values, grid)


# DEVICE STRESS

_MOSFETS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
}


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _instance(fields):
    nodes = [field for field in fields[1:] if "=" not in field]
    return nodes[:-1], nodes[-1].lower()


def mosfets(netlists, top):
    """Every MOSFET below instance top of a deck and the files that hold its cells.

    Returns (path, kind, [d, g, s, b] node names) for each.
    """
    text = []
    for path in map(Path, netlists):
        if not path.is_file():
            raise MeasureError(f"{path}: no such netlist")
        text.append(path.read_text())
    subcircuits = {}
    instances = []
    current = None
    for line in _logical_lines("\n".join(text)):
        fields = line.replace("=", " = ").split()
        fields = _join_params(fields)
        word = fields[0].lower()
        if word == ".subckt":
            current = fields[1].lower()
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            subcircuits[current] = (ports, [])
        elif word == ".ends":
            current = None
        elif word.startswith("x"):
            nodes, model = _instance(fields)
            entry = (word, [node.lower() for node in nodes], model)
            (subcircuits[current][1] if current else instances).append(entry)

    found = []

    def walk(prefix, body, mapping, inside):
        for name, nodes, model in body:
            path_name = f"{prefix}.{name}" if prefix else name
            names = [mapping.get(node, node if node == "0" or not prefix else f"{prefix}.{node}")
                     for node in nodes]
            if model in _MOSFETS:
                if inside:
                    found.append((path_name, _MOSFETS[model], names))
            elif inside and "fet" in model and model not in subcircuits:
                # A transistor model missing from the table would drop out of the stress figure.
                raise MeasureError(f"{path_name}: no stress rule for model {model}")
            elif model in subcircuits:
                ports, inner = subcircuits[model]
                if len(ports) != len(names):
                    raise MeasureError(f"{path_name}: {len(names)} nodes for {len(ports)} ports of {model}")
                below = inside or path_name == target
                if below or target.startswith(path_name + "."):
                    walk(path_name, inner, dict(zip(ports, names)), below)
                    if path_name == target:
                        matched.append(path_name)

    target = top.lower()
    matched = []
    walk("", instances, {}, False)
    if not matched:
        raise MeasureError(f"instance {top} not found")
    if not found:
        raise MeasureError(f"no MOSFET below {top}")
    return found


def _join_params(fields):
    joined = []
    index = 0
    while index < len(fields):
        if index + 2 < len(fields) and fields[index + 1] == "=":
            joined.append(fields[index] + "=" + fields[index + 2])
            index += 3
        else:
            joined.append(fields[index])
            index += 1
    return joined


def _node_wave(vectors, node, length):
    if node == "0":
        return np.zeros(length)
    return vector(vectors, f"v({node})")


def stress(vectors, devices):
    """Largest terminal-pair voltage and largest forward p-well or n-well bias over a run.

    Returns (vmax, vmax_device, forward, forward_device), in volts.
    """
    length = len(vector(vectors, "time"))
    vmax, vmax_device = -math.inf, None
    forward, forward_device = -math.inf, None
    for name, kind, nodes in devices:
        drain, gate, source, bulk = (_node_wave(vectors, node, length) for node in nodes)
        terminals = (drain, gate, source, bulk)
        for first in range(4):
            for second in range(first + 1, 4):
                peak = float(np.max(np.abs(terminals[first] - terminals[second])))
                if peak > vmax:
                    vmax, vmax_device = peak, name
        if kind == "n":
            bias = float(np.max(bulk - np.minimum(drain, source)))
        else:
            bias = float(np.max(np.maximum(drain, source) - bulk))
        if bias > forward:
            forward, forward_device = bias, name
    return vmax, vmax_device, forward, forward_device
