import math

import numpy as np
import pytest

from model import metrics
from model.spice import ModelError


def tone(count=64, signal_bin=1, amplitude=1.0, spurs=()):
    index = np.arange(count)
    samples = amplitude * np.sin(2 * np.pi * signal_bin * index / count + 0.4)
    for spur_bin, spur_amplitude in spurs:
        samples += spur_amplitude * np.sin(2 * np.pi * spur_bin * index / count + 1.1)
    return samples + 0.9


# CAPTURE BIN

def test_capture_bin_of_the_plans():
    assert metrics.capture_bin(641, 64) == 1
    assert metrics.capture_bin(2561, 256) == 1
    assert metrics.capture_bin(321, 32) == 1
    assert metrics.capture_bin(83, 8) == 3
    assert metrics.capture_bin(61, 64) == 3


@pytest.mark.parametrize("cycles, count", [(640, 64), (64.5, 64), (641, 4), (0, 64), (128, 64)])
def test_capture_bin_rejects_incoherent_records(cycles, count):
    with pytest.raises(ModelError):
        metrics.capture_bin(cycles, count)


# SNDR

def test_sndr_of_a_third_harmonic_at_minus_40_dbc():
    assert metrics.sndr_db(tone(spurs=[(3, 0.01)]), 1) == pytest.approx(40.0, abs=1e-9)


def test_sndr_catches_twice_the_spur_and_the_wrong_bin():
    assert metrics.sndr_db(tone(spurs=[(3, 0.02)]), 1) == pytest.approx(40.0 - 20 * math.log10(2), abs=1e-9)
    assert metrics.sndr_db(tone(spurs=[(3, 0.01)]), 3) == pytest.approx(-40.0, abs=1e-9)


def test_sndr_of_garbled_input_fails():
    with pytest.raises(ModelError, match="SNDR"):
        metrics.sndr_db([0.1, 0.2, 0.3], 1)
    with pytest.raises(ModelError, match="non-finite"):
        metrics.sndr_db(np.full(64, np.nan), 1)
    with pytest.raises(ModelError, match="outside"):
        metrics.sndr_db(tone(), 32 + 1)


# ERBW

def one_pole_sndr(pole_ghz, spur=0.01, count=64, cycles=641):
    """SNDR of a sine through one pole, sampled coherently, against a fixed spur.

    The sampled output of sin(2 pi f t) is |H| sin(2 pi f t - atan(f / f_p)) with
    |H| = 1 / sqrt(1 + (f / f_p)^2), so SNDR = 20 log10(|H| / spur) exactly.
    """
    def sndr_at(frequency_ghz):
        ratio = frequency_ghz / pole_ghz
        gain = 1 / math.sqrt(1 + ratio ** 2)
        instants = cycles / (count * frequency_ghz) * np.arange(count)
        samples = gain * np.sin(2 * np.pi * frequency_ghz * instants - math.atan(ratio))
        samples += spur * np.cos(2 * np.pi * 5 * np.arange(count) / count)
        return metrics.sndr_db(samples, metrics.capture_bin(cycles, count))
    return sndr_at


def test_erbw_of_one_pole_in_closed_form():
    # |H(f)|^2 = |H(f_low)|^2 / 2 at f = sqrt(f_p^2 + 2 f_low^2), taking 3 dB as 10 log10(2).
    pole, low = 1.7, 0.1
    answer = metrics.erbw_ghz(one_pole_sndr(pole), low, 10.0, drop_db=10 * math.log10(2), evaluations=40)
    assert answer == pytest.approx(math.sqrt(pole ** 2 + 2 * low ** 2), abs=1e-6)


def test_erbw_follows_the_pole():
    assert metrics.erbw_ghz(one_pole_sndr(0.85), 0.05, 10.0) == pytest.approx(0.85, rel=0.01)
    assert metrics.erbw_ghz(one_pole_sndr(3.4), 0.05, 10.0) == pytest.approx(3.4, rel=0.01)


def test_erbw_counts_its_evaluations():
    calls = []
    sndr_at = one_pole_sndr(1.7)
    metrics.erbw_ghz(lambda frequency: calls.append(frequency) or sndr_at(frequency), 0.1, 10.0, evaluations=12)
    assert len(calls) == 12


def test_erbw_outside_the_bracket_fails():
    with pytest.raises(ModelError, match="holds no ERBW"):
        metrics.erbw_ghz(one_pole_sndr(5.0), 0.1, 2.0)
    with pytest.raises(ModelError, match="not an interval"):
        metrics.erbw_ghz(one_pole_sndr(1.7), 3.0, 2.0)
    with pytest.raises(ModelError, match="not a number"):
        metrics.erbw_ghz(lambda frequency: math.nan, 0.1, 2.0)


# FIDELITY

def test_fidelity_of_copies():
    wave = np.sin(np.linspace(0, 6, 200)) + 0.3 * np.sin(np.linspace(0, 19, 200))
    assert metrics.fidelity(wave, wave) == pytest.approx(1.0, abs=1e-12)
    assert metrics.fidelity(wave, -wave) == pytest.approx(-1.0, abs=1e-12)
    assert metrics.fidelity(wave, 0.5 * wave + 0.2) == pytest.approx(1.0, abs=1e-12)
    assert metrics.fidelity(2 * wave - 1, wave) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("shift", [0.3, -0.3, 1.2])
def test_fidelity_of_a_shifted_sine_is_the_cosine_of_the_shift(shift):
    phase = 2 * np.pi * np.arange(256) / 256
    assert metrics.fidelity(np.sin(phase), np.sin(phase + shift)) == pytest.approx(math.cos(shift), abs=1e-12)


def test_fidelity_of_garbled_records_fails():
    with pytest.raises(ModelError, match="equal length"):
        metrics.fidelity(np.ones(5), np.ones(6))
    with pytest.raises(ModelError, match="constant"):
        metrics.fidelity(np.ones(5), np.arange(5.0))
    with pytest.raises(ModelError, match="non-finite"):
        metrics.fidelity([1.0, np.nan, 2.0], [1.0, 2.0, 3.0])


# MODEL SNDR

class Cubic:
    """Samples the input latency before each read through y = x - k x^3."""

    def __init__(self, third, latency=5.3e-9):
        self.third, self.latency = third, latency

    def outputs(self, source, reads, period, rng=None):
        value = source(np.asarray(reads) - self.latency)
        return value - self.third * value ** 3


def test_coherent_period_of_the_capture():
    cycles, period = metrics.coherent_period(0.95e9, 64, 641 / (64 * 0.95e9))
    assert cycles == 641 and period == pytest.approx(10.5428e-9, rel=1e-5)
    cycles, period = metrics.coherent_period(1.5e9, 64, 10.5428e-9)
    assert cycles % 2 == 1 and abs(period - 10.5428e-9) <= 1 / (64 * 1.5e9)


def test_model_sndr_of_a_known_cubic():
    # A sine of amplitude A through x - k x^3 has a fundamental A - 3 k A^3 / 4 and HD3 k A^3 / 4.
    third, amplitude = 0.05, 0.8
    expected = 20 * math.log10((amplitude - 0.75 * third * amplitude ** 3) / (0.25 * third * amplitude ** 3))
    assert metrics.model_sndr_db(Cubic(third), 0.95e9) == pytest.approx(expected, abs=1e-9)
    assert metrics.model_sndr_db(Cubic(2 * third), 1.9e9) == pytest.approx(
        20 * math.log10((amplitude - 1.5 * third * amplitude ** 3) / (0.5 * third * amplitude ** 3)), abs=1e-9)


def test_model_sndr_with_too_few_outputs_fails():
    broken = Cubic(0.05)
    broken.outputs = lambda source, reads, period, rng=None: np.zeros(10)
    with pytest.raises(ModelError, match="outputs for"):
        metrics.model_sndr_db(broken, 0.95e9)
