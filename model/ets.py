"""Equivalent-time reconstruction of periodic inputs, for the model and the transistors."""

import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bilt import measure, post
from model import metrics, spice
from model.signals import INPUT_HZ, GaussianEdge, Sine
from model.spice import ModelError

FIRST_READ = 0.55e-9            # bench clock through VDD/2: 0.5 ns delay and half its 100 ps edge
SETTLING = 4                    # clock periods before each record
LATENCY_GRID = 64               # coarse delay points over one input period
LATENCY_REFINE = 40             # golden-section steps after the grid
SEED = 2561


# SAMPLING PLANS

@dataclass(frozen=True)
class Plan:
    """count coherent samples over cycles input periods, so fs = f_in x count / cycles."""
    count: int
    cycles: int
    input_hz: float = INPUT_HZ

    def __post_init__(self):
        metrics.capture_bin(self.cycles, self.count)

    @property
    def period(self):
        """Clock period T_s = cycles / (count f_in)."""
        return self.cycles / (self.count * self.input_hz)

    @property
    def input_period(self):
        return 1.0 / self.input_hz

    @property
    def step(self):
        """Equivalent-time step T_in / count."""
        return self.input_period / self.count

    def equivalent_times(self):
        """Equivalent time of sample n from the first one: ((n cycles) mod count) x T_in / count."""
        index = np.arange(self.count)
        return np.mod(index * self.cycles, self.count) * self.step

    def order(self):
        """Sample indices in equivalent-time order."""
        return np.argsort(self.equivalent_times(), kind="stable")

    def reads(self, first=FIRST_READ, settling=SETTLING):
        """Read instants of the settling periods and the record, one clock period apart."""
        return first + self.period * np.arange(settling + self.count)


ETS = Plan(256, 2561)           # 94.96 MS/s, 4.11 ps step
SHORT = Plan(32, 321)           # transistor record, 32.9 ps step (8 of the ETS grid)

EDGE = GaussianEdge(delay=0.25 / INPUT_HZ)
BENCH_EDGE = EDGE.piecewise()   # as the transistor deck's source makes it
SINE = Sine()


# RECONSTRUCTION

def sampled_instants(reads, latency):
    """Effective sampling instants r - latency."""
    if not math.isfinite(latency):
        raise ModelError(f"latency {latency} is not a number")
    return np.asarray(reads, dtype=float) - latency


def rebuild(outputs, reads, latency, input_period):
    """Samples placed at equivalent time (r - latency) mod T_in and sorted: (instants, values)."""
    outputs = np.asarray(outputs, dtype=float)
    instants = np.mod(sampled_instants(reads, latency), input_period)
    if outputs.shape != instants.shape:
        raise ModelError(f"{outputs.size} outputs for {instants.size} read instants")
    order = np.argsort(instants, kind="stable")
    return instants[order], outputs[order]


def score(outputs, reads, latency, source):
    """Fidelity of the outputs against the input at their own sampling instants."""
    return metrics.fidelity(outputs, source(sampled_instants(reads, latency)))


def calibrate_latency(outputs, reads, source, input_period, grid=LATENCY_GRID, refine=LATENCY_REFINE):
    """The fixed delay in [0, T_in) that maximises the fidelity, as an instrument calibrates its own.

    A periodic input fixes the delay only modulo T_in. A grid over one period picks the best point,
    and golden-section steps refine it within one grid step either side.
    """
    delays = input_period * np.arange(grid) / grid
    values = [score(outputs, reads, delay, source) for delay in delays]
    best = delays[int(np.argmax(values))]
    low, high = best - input_period / grid, best + input_period / grid

    ratio = (math.sqrt(5) - 1) / 2
    first, second = high - ratio * (high - low), low + ratio * (high - low)
    first_value, second_value = score(outputs, reads, first, source), score(outputs, reads, second, source)
    for _ in range(refine):
        if first_value > second_value:
            high, second, second_value = second, first, first_value
            first = high - ratio * (high - low)
            first_value = score(outputs, reads, first, source)
        else:
            low, first, first_value = first, second, second_value
            second = low + ratio * (high - low)
            second_value = score(outputs, reads, second, source)
    return float(np.mod(0.5 * (low + high), input_period))


def unwrap_latency(latency, reference, input_period):
    """latency moved by whole input periods to lie within half a period of reference."""
    return reference + (latency - reference + 0.5 * input_period) % input_period - 0.5 * input_period


# MODEL

def checked_outputs(model, source, reads, period, rng=None):
    """Model.outputs, with one finite value for each read."""
    outputs = np.asarray(model.outputs(source, reads, period, rng=rng), dtype=float)
    if outputs.shape != np.shape(reads) or not np.all(np.isfinite(outputs)):
        raise ModelError(f"the model returned {outputs.shape} outputs for {np.size(reads)} reads, "
                         "or values that are not finite")
    return outputs


def model_outputs(model, source, plan, rng=None, first=FIRST_READ):
    """The model's outputs over a record after its settling periods: (reads, outputs)."""
    reads = plan.reads(first)
    return reads[SETTLING:], checked_outputs(model, source, reads, plan.period, rng)[SETTLING:]


def model_fidelity(model, source=EDGE, plan=ETS, rng=None):
    """Fidelity of the model's reconstruction of source, its own latency removed."""
    reads, outputs = model_outputs(model, source, plan, rng)
    return score(outputs, reads, model.latency(ETS.period), source)


# TRANSISTORS

@dataclass
class Record:
    """Differential outputs of a transistor run at its read instants."""
    reads: np.ndarray
    outputs: np.ndarray
    track_ends: np.ndarray        # TRK falling through VDD/2 before each read


def edge_deck(setup, source, plan):
    """Netlist and control lines of bilt_top capturing source over SETTLING + count periods."""
    period = plan.period
    stop = FIRST_READ + (SETTLING + plan.count - 1) * period + 0.3e-9
    circuit = f"""
* SUPPLY
VSUP vsup 0 {setup.vdd}
RSUP vsup vdd 0.5

* INPUT SOURCE
* 50 ohm a side around VDD/2, halved at the pins by the terminations
VMID mid 0 {setup.vdd / 2}
BSP sp mid {source.pwl_expression(1.0)}
BSN sn mid {source.pwl_expression(-1.0)}
RSP sp inp 50
RSN sn inn 50

* CLOCK
VCK ck 0 pulse(0 {setup.vdd} 0.5n 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})
RCK ck clk 50

X1 inp inn clk outp outn vcmt vdd 0 bilt_top
COP outp 0 0.5p
CON outn 0 0.5p
"""
    commands = f"""
{spice.tub_diode_fixes("x1.xcore")}
save v(clk) v(inp) v(inn) v(outp) v(outn) v(x1.hp) v(x1.hn) v(x1.trk)
tran 10p {stop:.6e} 0 10p
write ets_edge.raw v(clk) v(inp) v(inn) v(outp) v(outn) v(x1.hp) v(x1.hn) v(x1.trk)
"""
    return circuit, commands


def transistor_record(vectors, vdd, plan):
    """Outputs at the last count rising clock crossings, and the TRK fall before each."""
    try:
        time = measure.vector(vectors, "time")
        reads = post.read_instants(vectors, vdd, plan.count)
        outputs = measure.sample(time, post.difference(vectors, "outp", "outn"), reads)
        falls = measure.crossings(time, measure.vector(vectors, "v(x1.trk)"), vdd / 2, rising=False)
    except measure.MeasureError as error:
        raise ModelError(f"transistor record: {error}") from None
    track_ends = []
    for read in reads:
        before = falls[(falls < read) & (falls > read - plan.period)]
        if before.size != 1:
            raise ModelError(f"{before.size} TRK falls in the period that ends at {read * 1e9:.3f} ns")
        track_ends.append(before[0])
    return Record(reads, outputs, np.array(track_ends))


def run_transistors(setup, source=BENCH_EDGE, plan=SHORT):
    circuit, commands = edge_deck(setup, source, plan)
    vectors = spice.simulate(setup, "ets_edge", circuit, commands, top=True)
    return transistor_record(vectors, setup.vdd, plan)


# RESULTS

def write_points(path, rows):
    """rows of (kind, equivalent time in s, input, output) as CSV."""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["kind", "equivalent_ps", "input_v", "output_v"])
        for kind, instant, value, output in rows:
            writer.writerow([kind, f"{instant * 1e12:.4f}", f"{value:.6f}", f"{output:.6f}"])


def points(kind, outputs, reads, latency, source):
    instants, values = rebuild(outputs, reads, latency, source.period)
    return [(kind, instant, float(source(instant)), value) for instant, value in zip(instants, values)]


def characterise(setup):
    try:
        from model import characterise as build
    except ImportError:
        raise ModelError("model.characterise is not available yet, so the model part of the "
                         "ETS bench can't run") from None
    return build(setup)


def transistor_figures(record):
    """Fidelity of a transistor record of the bench-made edge, its delay calibrated: (figures, rows).

    The calibrated delay is taken within half an input period of the TRK fall before each read.
    """
    nominal = float(np.mean(record.reads - record.track_ends))
    latency = unwrap_latency(calibrate_latency(record.outputs, record.reads, BENCH_EDGE, EDGE.period),
                             nominal, EDGE.period)
    figures = {
        "fidelity_edge_transistors": score(record.outputs, record.reads, latency, BENCH_EDGE),
        "latency_transistors_ps": latency * 1e12,
        "track_to_read_ps": nominal * 1e12,
    }
    return figures, points("transistors", record.outputs, record.reads, latency, BENCH_EDGE)


def model_figures(model, record, rng=None):
    """The model's fidelity figures and its rebuilt edge: (figures, rows).

    The sine and the edge are scored over the ETS plan with the model's own latency removed. The
    edge is scored once more with the delay that an instrument would calibrate on the sine record,
    and the model's outputs at the transistor record's reads are scored against that record.
    """
    sine_reads, sine_outputs = model_outputs(model, SINE, ETS, rng)
    edge_reads, edge_outputs = model_outputs(model, EDGE, ETS, rng)
    calibrated = unwrap_latency(calibrate_latency(sine_outputs, sine_reads, SINE, SINE.period),
                                model.latency(ETS.period), SINE.period)
    figures = {
        "fidelity_sine": score(sine_outputs, sine_reads, model.latency(ETS.period), SINE),
        "fidelity_edge": score(edge_outputs, edge_reads, model.latency(ETS.period), EDGE),
        "fidelity_edge_calibrated": score(edge_outputs, edge_reads, calibrated, EDGE),
        "latency_model_ps": model.latency(ETS.period) * 1e12,
        "latency_calibrated_ps": calibrated * 1e12,
    }

    reads = np.concatenate([record.reads[0] - SHORT.period * np.arange(SETTLING, 0, -1), record.reads])
    outputs = checked_outputs(model, BENCH_EDGE, reads, SHORT.period, rng)[SETTLING:]
    figures["fidelity_model_vs_transistors"] = metrics.fidelity(outputs, record.outputs)
    return figures, points("model", edge_outputs, edge_reads, model.latency(ETS.period), EDGE)


def main():
    from model import plots

    setup = spice.Setup.from_environment()
    grid = ETS.step * np.arange(ETS.count)
    rows = [("input", instant, value, value) for instant, value in zip(grid, EDGE(grid))]

    # TRANSISTORS
    record = run_transistors(setup)
    figures, transistor_rows = transistor_figures(record)
    rows += transistor_rows

    # MODEL
    failure = None
    try:
        model_results, model_rows = model_figures(characterise(setup), record, np.random.default_rng(SEED))
        figures.update(model_results)
        rows += model_rows
    except ModelError as error:
        failure = error

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    write_points(Path(setup.folder) / "ets_edge.csv", rows)
    plots.ets_plot(Path(setup.folder) / "ets_edge.csv", Path(setup.folder) / "ets_edge.png")
    if failure:
        raise failure


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"ets: {error}", file=sys.stderr)
        sys.exit(1)
