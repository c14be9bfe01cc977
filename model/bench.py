"""The model's command bench: characterise the blocks at the corner, then capture with the model."""

import sys

import numpy as np

from bilt import post
from bilt.measure import MeasureError

from . import characterise, metrics, signals, spice

# CAPTURE
INPUT_HZ = 0.95e9
SAMPLES = 64
CYCLES = 641
PERIOD = CYCLES / (SAMPLES * INPUT_HZ)          # 10.5428 ns, 94.85 MS/s
AMPLITUDE = 0.8                                 # differential peak at the pins, 1.6 Vpp
FIRST_READ = 0.55e-9                            # mid-rise of the bench clock's first edge
SETTLING = 4                                    # clock periods before the record, as on the bench
NOISE_SEED = 1

# ERBW SEARCH
ERBW_LOW_GHZ = 0.1
ERBW_HIGH_GHZ = 8.0


def capture_reads(samples, period):
    """Read instants of a record that starts after the bench's settling periods."""
    return FIRST_READ + (SETTLING + np.arange(samples)) * period


def coherent_cycles(frequency, samples=SAMPLES, period=PERIOD):
    """Odd count of input periods over the record nearest to the frequency, so every sample is new."""
    cycles = int(round(frequency * samples * period))
    return cycles + 1 if cycles % 2 == 0 else cycles


def model_sndr_db(model, frequency, samples=SAMPLES, seed=NOISE_SEED):
    """SNDR of the model's coherent capture of a full-scale sine near frequency, at the capture's clock."""
    cycles = coherent_cycles(frequency, samples)
    source = signals.Sine(AMPLITUDE, cycles / (samples * PERIOD))
    outputs = model.outputs(source, capture_reads(samples, PERIOD), PERIOD,
                            rng=np.random.default_rng(seed))
    return metrics.sndr_db(outputs, metrics.capture_bin(cycles, samples))


def transistor_sndr_db(setup):
    """SNDR of the capture bench's own deck, run here on the same netlist as the model's blocks."""
    vectors = spice.simulate_bench(setup, "capture_transistors", "benches/capture.sp", "capture.raw")
    try:
        return post.capture(vectors, setup.vdd, setup.folder)["sndr_db"]
    except MeasureError as error:
        raise spice.ModelError(f"transistor capture: {error}") from None


def main():
    setup = spice.Setup.from_environment()
    model = characterise(setup)
    sndr = model_sndr_db(model, INPUT_HZ)
    figures = {"sndr_db": sndr}
    figures["erbw_ghz"] = metrics.erbw_ghz(lambda ghz: model_sndr_db(model, ghz * 1e9),
                                           ERBW_LOW_GHZ, ERBW_HIGH_GHZ)
    figures["fidelity"] = metrics.edge_fidelity(model)
    if setup.corner == "tt":
        figures["sndr_tr_db"] = transistor_sndr_db(setup)
        figures["sndr_gap_db"] = abs(sndr - figures["sndr_tr_db"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
