import math
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import ets, metrics, plots
from model.signals import GaussianEdge, Sine
from model.spice import ModelError

INPUT_PERIOD = 1 / 0.95e9


class Ideal:
    """Samples the input exactly latency before each read, with a gain and an offset."""

    def __init__(self, latency, gain=0.8, offset=0.05):
        self.delay, self.gain, self.offset = latency, gain, offset

    def latency(self, period):
        return self.delay

    def outputs(self, source, reads, period, rng=None):
        return self.gain * source(np.asarray(reads) - self.delay) + self.offset


class OnePole:
    """Tracks through one pole of time constant tau and opens hold before each read.

    In steady state a sine of angular frequency w comes out as |H| sin(w (s - atan(w tau) / w)),
    so the sine's effective sampling instant is s - atan(w tau) / w.
    """

    def __init__(self, tau=90e-12, hold=5.3e-9, track=2.2e-9, frequency=0.95e9):
        self.tau, self.hold, self.track = tau, hold, track
        omega = 2 * math.pi * frequency
        self.delay = hold + math.atan(omega * tau) / omega

    def latency(self, period):
        return self.delay

    def outputs(self, source, reads, period, rng=None):
        age = np.linspace(0, self.track, 1001)
        weight = np.exp(-age / self.tau) / self.tau
        opening = np.asarray(reads)[:, None] - self.hold
        values = source(opening - age[None, :]) * weight[None, :]
        return np.sum(0.5 * (values[:, 1:] + values[:, :-1]) * np.diff(age), axis=1)


# SAMPLING PLANS

def test_ets_plan_by_hand():
    assert ets.ETS.period == pytest.approx(10.530428e-9, rel=1e-7)
    assert ets.ETS.period * 0.95e9 * 256 / 2561 == pytest.approx(1.0)
    assert ets.ETS.step == pytest.approx(4.1118e-12, rel=1e-4)
    times = ets.ETS.equivalent_times()
    assert times[:3] == pytest.approx([0.0, 4.1118e-12, 8.2237e-12], abs=1e-15)
    assert times[255] == pytest.approx(255 * 4.1118e-12, rel=1e-4)
    assert ets.ETS.order().tolist() == list(range(256))


def test_order_of_a_plan_that_steps_three():
    # 103 cycles over 10 samples: sample n lands at (3 n mod 10) steps.
    plan = ets.Plan(10, 103)
    assert (plan.equivalent_times() / plan.step).round().tolist() == [0, 3, 6, 9, 2, 5, 8, 1, 4, 7]
    assert plan.order().tolist() == [0, 7, 4, 1, 8, 5, 2, 9, 6, 3]


def test_short_plan_covers_one_period_in_eight_steps():
    assert ets.SHORT.step == pytest.approx(8 * ets.ETS.step)
    assert ets.SHORT.period == pytest.approx(ets.ETS.period + 7 * ets.ETS.step)


def test_incoherent_plan_fails():
    with pytest.raises(ModelError, match="repeat"):
        ets.Plan(256, 2560)


def test_reads_start_after_the_settling_periods():
    reads = ets.ETS.reads()
    assert reads.size == 260
    assert reads[4] == pytest.approx(0.55e-9 + 4 * ets.ETS.period)


# RECONSTRUCTION

def test_rebuild_starts_where_computed_by_hand():
    # Four clock periods are four 4.11 ps steps past 40 input periods: 550 + 16.447 ps.
    reads = ets.ETS.reads()[4:]
    instants, values = ets.rebuild(np.arange(256.0), reads, 0.0, INPUT_PERIOD)
    first = 566.447e-12
    # Sample 119 is the first past a whole input period: 566.447 + 119 x 4.1118 - 1052.632 = 3.125 ps.
    assert instants[0] == pytest.approx(3.125e-12, abs=1e-15)
    assert values[0] == 119
    unsorted = np.mod(reads, INPUT_PERIOD)
    assert unsorted[0] == pytest.approx(first, abs=1e-15)
    assert unsorted[1] - unsorted[0] == pytest.approx(ets.ETS.step, abs=1e-16)
    assert np.diff(instants) == pytest.approx(np.full(255, ets.ETS.step), abs=1e-16)
    assert values[np.argmin(np.abs(instants - first))] == 0.0


def test_rebuild_removes_the_latency():
    latency = 5.3e-9
    reads = ets.ETS.reads()[4:]
    instants, values = ets.rebuild(np.arange(256.0), reads, latency, INPUT_PERIOD)
    assert values[np.argmin(np.abs(instants - np.mod(reads[0] - latency, INPUT_PERIOD)))] == 0.0
    with pytest.raises(ModelError, match="outputs for"):
        ets.rebuild(np.arange(255.0), reads, latency, INPUT_PERIOD)


def test_score_of_an_ideal_sampler():
    edge = GaussianEdge()
    model = Ideal(5.3e-9)
    reads, outputs = ets.model_outputs(model, edge, ets.ETS)
    assert ets.score(outputs, reads, 5.3e-9, edge) == pytest.approx(1.0, abs=1e-12)
    assert ets.score(outputs, reads, 5.3e-9 + 20e-12, edge) < 0.995


@pytest.mark.parametrize("error", [30e-12, -30e-12])
def test_latency_error_on_a_sine_costs_its_cosine(error):
    sine = Sine()
    reads, outputs = ets.model_outputs(Ideal(5.3e-9), sine, ets.ETS)
    expected = math.cos(2 * math.pi * 0.95e9 * error)
    assert ets.score(outputs, reads, 5.3e-9 + error, sine) == pytest.approx(expected, abs=1e-9)


def test_one_pole_sine_is_rebuilt_exactly_with_its_latency():
    model = OnePole()
    assert ets.model_fidelity(model, Sine()) == pytest.approx(1.0, abs=1e-6)
    model.delay = model.hold - (model.delay - model.hold)
    assert ets.model_fidelity(model, Sine()) < 0.99


def test_one_pole_edge():
    fidelity = ets.model_fidelity(OnePole(), GaussianEdge())
    assert 0.98 < fidelity < 1.0
    assert ets.model_fidelity(OnePole(tau=300e-12), GaussianEdge()) < fidelity


def test_calibrated_latency_of_an_ideal_sampler():
    edge = GaussianEdge(delay=0.3e-9)
    reads, outputs = ets.model_outputs(Ideal(5.3e-9), edge, ets.SHORT)
    found = ets.calibrate_latency(outputs, reads, edge, INPUT_PERIOD)
    assert 0 <= found < INPUT_PERIOD
    assert found == pytest.approx(5.3e-9 % INPUT_PERIOD, abs=0.05e-12)
    assert ets.unwrap_latency(found, 5.1e-9, INPUT_PERIOD) == pytest.approx(5.3e-9, abs=0.05e-12)
    assert ets.unwrap_latency(found, 5.7e-9, INPUT_PERIOD) == pytest.approx(5.3e-9, abs=0.05e-12)


def test_model_with_garbled_outputs_fails():
    broken = SimpleNamespace(latency=0.0, outputs=lambda source, reads, period, rng=None: np.ones(3))
    with pytest.raises(ModelError, match="3,"):
        ets.model_outputs(broken, Sine(), ets.ETS)
    with pytest.raises(ModelError, match="latency"):
        ets.score(np.arange(4.0), np.arange(4.0), math.nan, Sine())


# TRANSISTOR RECORD

def pulse(phase, width, vdd, edge=100e-12):
    """A trapezoid of 100 ps edges that starts rising at phase 0, high for width."""
    return vdd * np.clip(np.minimum(phase, width + edge - phase) / edge, 0, 1)


def clocked_vectors(plan, latency=5.3e-9, vdd=1.8):
    step = 5e-12
    time = np.arange(0, ets.FIRST_READ + (ets.SETTLING + plan.count - 1) * plan.period + 0.3e-9, step)
    clock = pulse(np.mod(time - 0.5e-9, plan.period), plan.period / 2 - 100e-12, vdd)
    track = pulse(np.mod(time - 0.5e-9 + 7e-9, plan.period), 2.2e-9, vdd)
    output = 0.5 * np.sin(2 * np.pi * 0.95e9 * (time - latency))
    return {"time": time, "v(clk)": clock, "v(outp)": 0.9 + output / 2, "v(outn)": 0.9 - output / 2,
            "v(x1.trk)": track}


def test_transistor_record_reads_and_track_ends():
    vectors = clocked_vectors(ets.SHORT)
    record = ets.transistor_record(vectors, 1.8, ets.SHORT)
    assert record.reads.size == 32
    assert np.diff(record.reads) == pytest.approx(np.full(31, ets.SHORT.period), abs=1e-12)
    assert record.reads[0] == pytest.approx(0.55e-9 + 4 * ets.SHORT.period, abs=1e-15)
    # TRK starts 7 ns before the clock edge and falls through VDD/2 2.25 ns later.
    assert record.reads - record.track_ends == pytest.approx(np.full(32, 4.8e-9), abs=1e-15)


def test_transistor_record_without_track_fails():
    vectors = clocked_vectors(ets.SHORT)
    del vectors["v(x1.trk)"]
    with pytest.raises(ModelError, match="v\\(x1.trk\\) was not saved"):
        ets.transistor_record(vectors, 1.8, ets.SHORT)


def test_edge_deck_drives_both_sides_behind_50_ohm():
    setup = SimpleNamespace(vdd=1.8)
    circuit, commands = ets.edge_deck(setup, GaussianEdge(), ets.SHORT)
    assert circuit.count("pwl(") == 2 and "RSP sp inp 50" in circuit and "RSN sn inn 50" in circuit
    assert "bilt_top" in circuit and "COP outp 0 0.5p" in circuit
    assert "altermod x1.xcore.xsp_xdwell:diodeint rs=1" in commands
    assert "write ets_edge.raw" in commands


def test_points_and_plot_input(tmp_path):
    edge = GaussianEdge()
    reads, outputs = ets.model_outputs(Ideal(5.3e-9), edge, ets.ETS)
    rows = ets.points("model", outputs, reads, 5.3e-9, edge)
    assert len(rows) == 256
    instants = np.array([row[1] for row in rows])
    assert np.all(np.diff(instants) > 0)
    assert metrics.fidelity([row[2] for row in rows], [row[3] for row in rows]) == pytest.approx(1.0)
    ets.write_points(tmp_path / "points.csv", rows)
    assert (tmp_path / "points.csv").read_text().startswith("kind,equivalent_ps,input_v,output_v")

    (tmp_path / "garbled.csv").write_text("kind,when\nmodel,3\n")
    with pytest.raises(ModelError, match="needs the columns"):
        plots.ets_plot(tmp_path / "garbled.csv", tmp_path / "out.png")
    with pytest.raises(ModelError, match="no such file"):
        plots.ets_plot(tmp_path / "none.csv", tmp_path / "out.png")


# FIGURES

def synthetic_record(model):
    reads, outputs = ets.model_outputs(model, ets.BENCH_EDGE, ets.SHORT, first=0.56e-9)
    return ets.Record(reads, outputs, reads - 5.25e-9)


def test_transistor_figures_of_an_ideal_record():
    figures, rows = ets.transistor_figures(synthetic_record(Ideal(5.3e-9)))
    assert figures["fidelity_edge_transistors"] == pytest.approx(1.0, abs=1e-9)
    assert figures["latency_transistors_ps"] == pytest.approx(5300.0, abs=0.1)
    assert figures["track_to_read_ps"] == pytest.approx(5250.0)
    assert len(rows) == 32 and {row[0] for row in rows} == {"transistors"}


def test_model_figures_against_its_own_record():
    model = OnePole()
    figures, rows = ets.model_figures(model, synthetic_record(model))
    assert figures["fidelity_sine"] == pytest.approx(1.0, abs=1e-6)
    assert 0.98 < figures["fidelity_edge"] < 1.0
    assert figures["fidelity_model_vs_transistors"] == pytest.approx(1.0, abs=1e-9)
    assert len(rows) == 256


def test_model_figures_see_an_inverted_record():
    model = OnePole()
    record = synthetic_record(model)
    record.outputs = -record.outputs
    figures, _ = ets.model_figures(model, record)
    assert figures["fidelity_model_vs_transistors"] == pytest.approx(-1.0, abs=1e-9)


# PLOT INPUTS

def test_plots_fail_clearly_on_missing_or_garbled_input(tmp_path):
    (tmp_path / "sweep.csv").write_text("kind,frequency_ghz,sndr_db\nmodel,0.95,forty\n")
    with pytest.raises(ModelError, match="garbled value in column sndr_db"):
        plots.sndr_plot(tmp_path / "sweep.csv", tmp_path / "out.png")
    with pytest.raises(ModelError, match="no such raw file"):
        plots.loop_plot(tmp_path / "loop.raw", tmp_path / "out.png")
    with pytest.raises(ModelError, match="no such raw file"):
        plots.spectrum_plot(tmp_path, tmp_path / "out.png")
    assert plots.main(["ets", str(tmp_path / "none.csv"), str(tmp_path / "out.png")]) == 1
    assert plots.main(["bode"]) == 2
    assert not (tmp_path / "out.png").exists()


def test_bench_outside_the_sign_off_fails_clearly():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.ets"], capture_output=True, text=True,
                            cwd=Path(__file__).parent.parent, env=environment)
    assert result.returncode == 1
    assert "not run by the sign-off" in result.stderr and "SIGNOFF_DIR" in result.stderr


def test_calibrated_delay_repairs_a_wrong_model_latency():
    model = OnePole()
    true_latency = model.delay
    model.delay = model.hold
    figures, _ = ets.model_figures(model, synthetic_record(model))
    assert figures["fidelity_edge"] < 0.99
    assert figures["latency_calibrated_ps"] == pytest.approx(true_latency * 1e12, abs=0.1)
    assert figures["fidelity_edge_calibrated"] > 0.9999
