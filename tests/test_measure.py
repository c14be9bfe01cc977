import math
from pathlib import Path

import numpy as np
import pytest

from bilt import measure
from bilt.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def write_raw(path, names, columns, points=None):
    columns = np.column_stack(columns).astype("<f8")
    header = [
        "Title: test record",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {columns.shape[0] if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + columns.tobytes())
    return path


def coherent(count=64, signal_bin=1, amplitude=1.0, spurs=()):
    index = np.arange(count)
    samples = amplitude * np.sin(2 * np.pi * signal_bin * index / count + 0.3)
    for spur_bin, spur_amplitude in spurs:
        samples += spur_amplitude * np.cos(2 * np.pi * spur_bin * index / count)
    return samples + 0.7


# RAW FILES

def test_binary_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = write_raw(tmp_path / "a.raw", ["time", "V(Out)"], [time, 2 * time])
    vectors = measure.read_raw(path)
    assert np.allclose(vectors["time"], time)
    assert np.allclose(vectors["v(out)"], 2 * time)


def test_ascii_raw():
    vectors = measure.read_raw(CASES / "ascii_record.txt")
    assert vectors["time"].tolist() == [0.0, 1e-9]
    assert vectors["v(out)"].tolist() == [1.25, -0.5]


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        measure.read_raw(tmp_path / "none.raw")


def test_cut_raw_fails(tmp_path):
    path = write_raw(tmp_path / "cut.raw", ["time", "v(a)"], [np.arange(4.0), np.arange(4.0)], points=9)
    with pytest.raises(MeasureError, match="cut short"):
        measure.read_raw(path)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nNo. Variables: two\n")
    with pytest.raises(MeasureError, match="garbled"):
        measure.read_raw(path)


def test_unsaved_vector_is_named():
    vectors = measure.read_raw(CASES / "ascii_record.txt")
    with pytest.raises(MeasureError, match="v\\(hp\\) was not saved"):
        measure.vector(vectors, "v(hp)")


# TIME SAMPLES

def test_crossings_by_direction():
    time = np.linspace(0, 4, 401)
    values = np.sin(2 * np.pi * time / 2)
    assert np.allclose(measure.crossings(time, values, 0.5, rising=True), [1 / 6, 2 + 1 / 6], atol=1e-4)
    assert np.allclose(measure.crossings(time, values, 0.5, rising=False), [5 / 6, 2 + 5 / 6], atol=1e-4)


def test_sample_outside_record_fails():
    with pytest.raises(MeasureError):
        measure.sample([0, 1], [0, 1], [1.5])


def test_time_mean_on_uneven_grid():
    time = np.array([0.0, 0.1, 1.0, 3.0])
    assert measure.time_mean(time, 2 * time, 0.0, 3.0) == pytest.approx(3.0, rel=1e-3)


# SPECTRA

def test_alias_bin():
    assert measure.alias_bin(641, 64) == 1
    assert measure.alias_bin(2561, 256) == 1
    assert measure.alias_bin(63, 64) == 1
    assert measure.alias_bin(19, 64) == 19


def test_sndr_of_known_harmonic():
    # A 1 V tone with a 10 mV third harmonic is exactly 40 dB; twice the spur is 33.98 dB.
    assert measure.sndr_db(coherent(spurs=[(3, 0.01)]), 1) == pytest.approx(40.0, abs=1e-6)
    assert measure.sndr_db(coherent(spurs=[(3, 0.02)]), 1) == pytest.approx(33.979, abs=1e-3)


def test_sndr_adds_every_spur():
    samples = coherent(spurs=[(3, 0.01), (9, 0.01)])
    assert measure.sndr_db(samples, 1) == pytest.approx(40.0 - 10 * math.log10(2), abs=1e-6)


def test_sndr_of_wrong_bin_is_low():
    samples = coherent(signal_bin=5, spurs=[(3, 0.01)])
    assert measure.sndr_db(samples, 5) == pytest.approx(40.0, abs=1e-6)
    assert measure.sndr_db(samples, 3) < -30


def test_sndr_rejects_bad_bin_and_input():
    with pytest.raises(MeasureError):
        measure.sndr_db(coherent(), 40)
    with pytest.raises(MeasureError):
        measure.sndr_db([1.0, 2.0], 1)
    with pytest.raises(MeasureError):
        measure.sndr_db(np.full(64, np.nan), 1)


@pytest.mark.parametrize("spurs", [[(5, 0.01), (7, 0.003)], [(5, 0.003), (7, 0.01)]])
def test_sfdr_takes_the_largest_spur(spurs):
    assert measure.sfdr_db(coherent(spurs=spurs), 1) == pytest.approx(40.0, abs=1e-6)


def test_enob():
    assert measure.enob(37.88) == pytest.approx(6.0, abs=1e-3)
    assert measure.enob(1.76) == 0


# TONE FIT

def test_tone_fit_on_uneven_time():
    rng = np.random.default_rng(3)
    time = np.sort(rng.uniform(0, 20e-9, 400))
    values = 0.25 + 0.4 * np.cos(2 * np.pi * 1e9 * time + 0.6)
    amplitude, phase, offset = measure.tone_fit(time, values, 1e9)
    assert amplitude == pytest.approx(0.4, rel=1e-9)
    assert phase == pytest.approx(0.6, abs=1e-9)
    assert offset == pytest.approx(0.25, abs=1e-9)


def test_tone_fit_sign_of_phase():
    time = np.linspace(0, 1e-6, 300, endpoint=False)
    _, lead, _ = measure.tone_fit(time, np.cos(2 * np.pi * 1e7 * time + 0.5), 1e7)
    _, lag, _ = measure.tone_fit(time, np.cos(2 * np.pi * 1e7 * time - 0.5), 1e7)
    assert lead == pytest.approx(0.5) and lag == pytest.approx(-0.5)


def test_tone_fit_rejects_short_input():
    with pytest.raises(MeasureError):
        measure.tone_fit([0, 1], [0, 1], 1.0)


# DEVICE STRESS

def test_mosfets_of_nested_instance():
    devices = measure.mosfets([CASES / "nested.sp"], "xdut")
    assert devices == [
        ("xdut.x1.xm1", "n", ["in", "ctl", "xdut.mid", "0"]),
        ("xdut.x1.xm2", "p", ["xdut.mid", "ctl", "xdut.x1.vdd_local", "in"]),
        ("xdut.x2.xm1", "n", ["xdut.mid", "ctl", "out", "in"]),
        ("xdut.x2.xm2", "p", ["out", "ctl", "xdut.x2.vdd_local", "xdut.mid"]),
    ]


def test_mosfets_include_high_threshold_pfet(tmp_path):
    deck = tmp_path / "hvt.sp"
    deck.write_text(
        "high-threshold precharge pfet\n"
        ".subckt pre h pb vdd\n"
        "XP h pb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
        ".ends pre\n"
        "Xdut hp preb vdd pre\n"
        ".end\n"
    )
    assert measure.mosfets([deck], "xdut") == [("xdut.xp", "p", ["hp", "preb", "vdd", "vdd"])]


def test_mosfets_with_unknown_transistor_model_fail(tmp_path):
    deck = tmp_path / "lvt.sp"
    deck.write_text(
        "low-threshold pfet without a stress rule\n"
        ".subckt pre h pb vdd\n"
        "XP h pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
        "XC h 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n"
        ".ends pre\n"
        "Xdut hp preb vdd pre\n"
        ".end\n"
    )
    with pytest.raises(MeasureError, match="no stress rule"):
        measure.mosfets([deck], "xdut")


def test_mosfets_of_unknown_instance_fails():
    with pytest.raises(MeasureError, match="not found"):
        measure.mosfets([CASES / "nested.sp"], "xmissing")
    with pytest.raises(MeasureError, match="no such netlist"):
        measure.mosfets([CASES / "none.sp"], "xdut")


def stress_vectors(first, second):
    time = np.linspace(0, 1, 5)
    return {
        "time": time,
        "v(a)": np.array([0, first, 0, 0, 0.0]),
        "v(b)": np.zeros(5),
        "v(c)": np.array([0, 0, 0, second, 0.0]),
        "v(pw)": np.array([0, 0, 0.2, 0, 0.0]),
    }


DEVICES = [("m1", "n", ["a", "0", "b", "0"]), ("m2", "n", ["c", "0", "b", "pw"])]


@pytest.mark.parametrize("first, second, worst", [(1.9, 1.7, "m1"), (1.7, 1.9, "m2")])
def test_stress_takes_the_worst_device(first, second, worst):
    vmax, device, _, _ = measure.stress(stress_vectors(first, second), DEVICES)
    assert vmax == pytest.approx(1.9)
    assert device == worst


def test_stress_forward_bias_of_nfet_and_pfet():
    vectors = stress_vectors(1.0, 1.0)
    _, _, forward, device = measure.stress(vectors, DEVICES)
    assert forward == pytest.approx(0.2) and device == "m2"
    pfet = [("mp", "p", ["a", "0", "b", "c"])]
    _, _, forward, _ = measure.stress(stress_vectors(1.5, 0.4), pfet)
    assert forward == pytest.approx(1.5)


def test_stress_needs_every_node():
    vectors = stress_vectors(1.0, 1.0)
    del vectors["v(pw)"]
    with pytest.raises(MeasureError, match="not saved"):
        measure.stress(vectors, DEVICES)


def test_mosfets_of_inner_instance_keep_parent_nets():
    devices = measure.mosfets([CASES / "nested.sp"], "xdut.x2")
    assert devices == [
        ("xdut.x2.xm1", "n", ["xdut.mid", "ctl", "out", "in"]),
        ("xdut.x2.xm2", "p", ["out", "ctl", "xdut.x2.vdd_local", "xdut.mid"]),
    ]
