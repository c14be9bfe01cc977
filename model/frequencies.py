"""SNDR against input frequency at one corner: the model's curve and transistor captures at a few points."""

import csv
import sys
from pathlib import Path

import numpy as np

from bilt import measure, post
from bilt.measure import MeasureError

from . import bench, characterise, metrics, spice

CURVE_GHZ = np.round(np.arange(0.1, 4.01, 0.1), 2)
TRANSISTOR_CYCLES = (321, 641, 1281)            # over the 64 samples: 0.476, 0.95 and 1.898 GHz
TRIM_START = 11.0428e-9                         # as on the capture bench


def capture_changes(frequency):
    """Capture deck changes for another coherent input frequency at the same clock.

    The trim's tone fit runs over the whole input cycles nearest the bench's two clock periods.
    """
    cycles = round(frequency * 2 * post.PERIOD)
    stop = TRIM_START + cycles / frequency
    return (
        (".param fin=0.95e9 per={641/(64*fin)}", f".param fin={frequency:.10e} per={post.PERIOD:.10e}"),
        ("*cos(2*pi*0.95e9*time)", f"*cos(2*pi*{frequency:.10e}*time)"),
        ("*sin(2*pi*0.95e9*time)", f"*sin(2*pi*{frequency:.10e}*time)"),
        ("fit_cos integ pin_cos from=11.0428n to=32.0954n", f"fit_cos integ pin_cos from=11.0428n to={stop:.10e}"),
        ("fit_sin integ pin_sin from=11.0428n to=32.0954n", f"fit_sin integ pin_sin from=11.0428n to={stop:.10e}"),
        ("/21.0526e-9", f"/{stop - TRIM_START:.10e}"),
    )


def transistor_sndr_db(setup, cycles):
    """SNDR of the capture deck with cycles input periods over its 64 samples."""
    frequency = cycles / (post.SAMPLES * post.PERIOD)
    vectors = spice.simulate_bench(setup, f"capture_{cycles}", "benches/capture.sp", "capture.raw",
                                   capture_changes(frequency))
    try:
        reads = post.read_instants(vectors, setup.vdd, post.SAMPLES + post.SETTLING)[post.SETTLING:]
        outputs = measure.sample(measure.vector(vectors, "time"), post.difference(vectors, "outp", "outn"), reads)
        return frequency, metrics.sndr_db(outputs, metrics.capture_bin(cycles, post.SAMPLES))
    except MeasureError as error:
        raise spice.ModelError(f"capture at {frequency / 1e9:.3f} GHz: {error}") from None


def main():
    setup = spice.Setup.from_environment()
    model = characterise(setup)
    rows = []
    for ghz in CURVE_GHZ:
        rows.append(("model", ghz, bench.model_sndr_db(model, ghz * 1e9)))
    for cycles in TRANSISTOR_CYCLES:
        frequency, sndr = transistor_sndr_db(setup, cycles)
        model_sndr = bench.model_sndr_db(model, frequency)
        rows.append(("transistors", frequency / 1e9, sndr))
        rows.append(("model_point", frequency / 1e9, model_sndr))
        print(f"sndr_tr_{cycles}_db = {sndr:.4f}")
        print(f"sndr_model_{cycles}_db = {model_sndr:.4f}")

    path = Path(setup.folder) / "sndr_frequency.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["kind", "frequency_ghz", "sndr_db"])
        for kind, ghz, sndr in rows:
            writer.writerow([kind, f"{ghz:.4f}", f"{sndr:.4f}"])

    from . import plots
    plots.sndr_plot(path, Path(setup.folder) / "sndr_frequency.png")


if __name__ == "__main__":
    try:
        main()
    except spice.ModelError as error:
        print(f"frequencies: {error}", file=sys.stderr)
        sys.exit(1)
