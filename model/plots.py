"""Datasheet curves of the model and the transistors, one small PNG each."""

import csv
import sys
from pathlib import Path

import numpy as np

from bilt import measure, post
from bilt.plots import spectrum_panel
from model.spice import ModelError

SIZE = (5, 3.5)
DPI = 100


def _axes():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    return plt, figure, axes


def _save(plt, figure, target):
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def _read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or any(column not in rows[0] for column in columns):
        raise ModelError(f"{path}: needs the columns {', '.join(columns)}")
    return rows


def _numbers(rows, column, path):
    try:
        return np.array([float(row[column]) for row in rows])
    except (TypeError, ValueError):
        raise ModelError(f"{path}: garbled value in column {column}") from None


# CAPTURE SPECTRUM

def spectrum_plot(folder, target):
    """Output spectrum of the 64 reads of a capture run folder (capture.raw)."""
    try:
        vectors = measure.read_raw(Path(folder) / "capture.raw")
        time = measure.vector(vectors, "time")
        vdd = float(np.median(measure.vector(vectors, "v(vdd)")))
        reads = post.read_instants(vectors, vdd, post.SAMPLES + post.SETTLING)[post.SETTLING:]
        samples = measure.sample(time, post.difference(vectors, "outp", "outn"), reads)
    except measure.MeasureError as error:
        raise ModelError(f"capture spectrum: {error}") from None
    plt, figure, axes = _axes()
    spectrum_panel(axes, samples, "capture, SNDR")
    _save(plt, figure, target)


# SNDR AGAINST INPUT FREQUENCY

def sndr_plot(path, target):
    """SNDR against input frequency from a CSV of kind (model or transistors), frequency_ghz, sndr_db."""
    rows = _read_csv(path, ("kind", "frequency_ghz", "sndr_db"))
    frequency = _numbers(rows, "frequency_ghz", path)
    sndr = _numbers(rows, "sndr_db", path)
    kinds = np.array([row["kind"] for row in rows])

    plt, figure, axes = _axes()
    model = kinds == "model"
    order = np.argsort(frequency[model])
    axes.plot(frequency[model][order], sndr[model][order], "-", label="model")
    axes.plot(frequency[kinds == "transistors"], sndr[kinds == "transistors"], "o", label="transistors")
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("SNDR (dB)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    _save(plt, figure, target)


# LOOP GAIN

def loop_plot(path, target):
    """Magnitude and phase of a complex loop gain t against frequency from an AC raw file.

    ngspice writes a vector made by let as v(t), so either name is read.
    """
    try:
        vectors = measure.read_raw(path)
    except measure.MeasureError as error:
        raise ModelError(f"loop gain: {error}") from None
    names = [name for name in ("t", "v(t)") if name in vectors]
    if "frequency" not in vectors or not names or not np.iscomplexobj(vectors[names[0]]):
        raise ModelError(f"{path}: needs the AC vectors frequency and a complex loop gain t")
    frequency = np.real(vectors["frequency"])
    gain = vectors[names[0]]

    plt, figure, magnitude = _axes()
    phase = magnitude.twinx()
    magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color="C0")
    phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color="C1")
    magnitude.axhline(0, color="k", linewidth=0.5)
    magnitude.set_xlabel("frequency (Hz)")
    magnitude.set_ylabel("loop gain (dB)", color="C0")
    phase.set_ylabel("phase (deg)", color="C1")
    magnitude.grid(alpha=0.3)
    _save(plt, figure, target)


# ETS RECONSTRUCTION

def ets_plot(path, target):
    """Input and its equivalent-time reconstruction from a CSV of kind, equivalent_ps, input_v, output_v.

    Rows of kind input draw the input line, rows of kind model and transistors the reconstructions.
    Each kind's outputs are mapped onto the input by a least-squares gain and offset, which the
    fidelity ignores too, so that shapes can be compared.
    """
    rows = _read_csv(path, ("kind", "equivalent_ps", "input_v", "output_v"))
    instants = _numbers(rows, "equivalent_ps", path)
    inputs = _numbers(rows, "input_v", path)
    outputs = _numbers(rows, "output_v", path)
    kinds = np.array([row["kind"] for row in rows])

    plt, figure, axes = _axes()
    line = kinds == "input" if np.any(kinds == "input") else np.ones(kinds.size, dtype=bool)
    order = np.argsort(instants[line])
    axes.plot(instants[line][order], inputs[line][order], color="0.6", linewidth=3, label="input at the pins")
    for kind, style in (("model", "-"), ("transistors", "o")):
        chosen = kinds == kind
        if np.count_nonzero(chosen) < 3:
            continue
        basis = np.column_stack([outputs[chosen], np.ones(np.count_nonzero(chosen))])
        (gain, offset), *_ = np.linalg.lstsq(basis, inputs[chosen], rcond=None)
        sorted_index = np.argsort(instants[chosen])
        axes.plot(instants[chosen][sorted_index], gain * outputs[chosen][sorted_index] + offset,
                  style, markersize=4, label=f"{kind}, scaled x{gain:.2f}")
    axes.set_xlabel("equivalent time (ps)")
    axes.set_ylabel("differential voltage (V)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    _save(plt, figure, target)


PLOTS = {"spectrum": spectrum_plot, "sndr": sndr_plot, "loop": loop_plot, "ets": ets_plot}


def main(argv):
    if len(argv) != 3 or argv[0] not in PLOTS:
        print(f"usage: python3 -m model.plots {{{','.join(PLOTS)}}} SOURCE PNG", file=sys.stderr)
        return 2
    try:
        PLOTS[argv[0]](argv[1], argv[2])
    except ModelError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
