"""The model's command bench: characterise the blocks at the corner, then capture with the model."""

import sys

import numpy as np

from bilt import post
from bilt.measure import MeasureError

from . import characterise, ets, metrics, signals, spice

NOISE_SEED = 1
ERBW_LOW_GHZ = 0.1
ERBW_HIGH_GHZ = 8.0


def transistor_sndr_db(setup):
    """SNDR of the capture bench's own deck, run here on the same netlist as the model's blocks."""
    vectors = spice.simulate_bench(setup, "capture_transistors", "benches/capture.sp", "capture.raw")
    try:
        return post.capture(vectors, setup.vdd, setup.folder)["sndr_db"]
    except MeasureError as error:
        raise spice.ModelError(f"transistor capture: {error}") from None


def model_sndr_db(model, frequency, rng=None):
    """The model's capture SNDR at frequency, its source set for a full-scale tone at the pins as on the bench."""
    amplitude = signals.FULL_SCALE / 2 / model.sampler.pin_gain(frequency)
    return metrics.model_sndr_db(model, frequency, amplitude=amplitude, rng=rng)


def edge_fidelity(model):
    """Fidelity of the rebuilt Gaussian edge, with the delay calibrated on the model's own sine record."""
    sine_reads, sine_outputs = ets.model_outputs(model, ets.SINE, ets.ETS)
    latency = ets.calibrate_latency(sine_outputs, sine_reads, ets.SINE, ets.SINE.period)
    reads, outputs = ets.model_outputs(model, ets.EDGE, ets.ETS, np.random.default_rng(NOISE_SEED))
    return ets.score(outputs, reads, latency, ets.EDGE)


def main():
    setup = spice.Setup.from_environment()
    model = characterise(setup)

    # CAPTURE
    # The transistors' transient carries no device noise, so the agreement is judged on the
    # model's record without its noise draws; sndr_db is the model's figure with them.
    figures = {
        "sndr_db": model_sndr_db(model, post.INPUT_HZ, np.random.default_rng(NOISE_SEED)),
        "sndr_quiet_db": model_sndr_db(model, post.INPUT_HZ),
    }
    figures["erbw_ghz"] = metrics.erbw_ghz(
        lambda ghz: model_sndr_db(model, ghz * 1e9, np.random.default_rng(NOISE_SEED)),
        ERBW_LOW_GHZ, ERBW_HIGH_GHZ)
    figures["fidelity"] = edge_fidelity(model)

    if setup.corner == "tt":
        figures["sndr_tr_db"] = transistor_sndr_db(setup)
        figures["sndr_gap_db"] = abs(figures["sndr_quiet_db"] - figures["sndr_tr_db"])
    figures.update(model.sampler.figures())
    figures.update({f"buffer_{name}": value for name, value in model.buffer.figures().items()})
    figures.update(model.noise.figures())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.ModelError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
