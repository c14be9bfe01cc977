"""The datasheet's capture plot: one period of the hold nodes and outputs, and the output spectrum.

Run as `python3 -m bilt.plots RUN_FOLDER PNG` on a capture run folder that holds capture.raw.
"""

import sys
from pathlib import Path

import numpy as np

from bilt import measure, post


def capture_plot(folder, target, vdd=1.8):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vectors = measure.read_raw(Path(folder) / "capture.raw")
    time = measure.vector(vectors, "time")
    reads = post.read_instants(vectors, vdd, post.SAMPLES + post.SETTLING)[post.SETTLING:]
    output = post.difference(vectors, "outp", "outn")
    hold = post.difference(vectors, "x1.hp", "x1.hn")
    samples = measure.sample(time, output, reads)

    figure, (wave, spectrum) = plt.subplots(1, 2, figsize=(10, 3.6), dpi=80)
    window = (time > reads[20] - 2 * post.PERIOD) & (time < reads[20] + 0.2e-9)
    wave.plot(time[window] * 1e9, hold[window], label="V(HP) - V(HN)")
    wave.plot(time[window] * 1e9, output[window], label="V(OUTP) - V(OUTN)")
    wave.plot(reads[19:21] * 1e9, samples[19:21], "ko", label="read at the end of hold")
    wave.set_xlabel("time (ns)")
    wave.set_ylabel("differential voltage (V)")
    wave.legend(fontsize=8, loc="lower left")
    wave.grid(alpha=0.3)

    spectrum_panel(spectrum, samples)

    figure.tight_layout()
    figure.savefig(target)


def spectrum_panel(axes, samples, title="SNDR"):
    """Bins of the capture's coherent samples in dBc, with its SNDR in the title."""
    power = measure.power_spectrum(samples)
    signal_bin = measure.alias_bin(post.CYCLES, post.SAMPLES)
    relative = 10 * np.log10(np.maximum(power / power[signal_bin], 1e-12))
    axes.vlines(np.arange(1, power.size), -100, relative[1:], linewidth=3)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("bin of 64 coherent samples")
    axes.set_ylabel("dBc")
    axes.set_title(f"{title} {measure.sndr_db(samples, signal_bin):.1f} dB", fontsize=10)
    axes.grid(alpha=0.3)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 -m bilt.plots RUN_FOLDER PNG", file=sys.stderr)
        sys.exit(2)
    capture_plot(sys.argv[1], sys.argv[2])
