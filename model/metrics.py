"""Figures of merit for coherent records and reconstructed waveforms."""

import math

import numpy as np

from bilt import measure, post
from model.signals import FULL_SCALE, Sine
from model.spice import ModelError


def capture_bin(cycles, count):
    """FFT bin of a tone that runs exactly cycles periods over count samples (cycles and count coprime).

    A record at fs = f_in x count / cycles has its tone in bin cycles mod count, folded below Nyquist.
    """
    if int(cycles) != cycles or int(count) != count or cycles < 1 or count < 8:
        raise ModelError(f"a coherent record needs whole cycles and at least 8 samples, "
                         f"not {cycles} over {count}")
    if math.gcd(int(cycles), int(count)) != 1:
        raise ModelError(f"{cycles} cycles over {count} samples repeat within the record")
    return measure.alias_bin(int(cycles), int(count))


def sndr_db(samples, signal_bin):
    """10 log10(P_signal / P_rest), with every bin below Nyquist except DC in P_rest."""
    try:
        return measure.sndr_db(samples, signal_bin)
    except measure.MeasureError as error:
        raise ModelError(f"SNDR: {error}") from None


def erbw_ghz(sndr_at, low_ghz, high_ghz, drop_db=3.0, evaluations=24):
    """Input frequency at which SNDR falls drop_db below sndr_at(low_ghz), by bisection.

    The bracket [low_ghz, high_ghz] must hold the fall, and the search stops after the given count
    of evaluations, which leaves the answer within (high - low) / 2^(evaluations - 2).
    """
    if not 0 < low_ghz < high_ghz:
        raise ModelError(f"ERBW bracket [{low_ghz}, {high_ghz}] GHz is not an interval")
    if evaluations < 3:
        raise ModelError("ERBW search needs at least 3 evaluations")

    target = _finite(sndr_at(low_ghz), low_ghz) - drop_db
    top = _finite(sndr_at(high_ghz), high_ghz)
    if top > target:
        raise ModelError(f"SNDR at {high_ghz} GHz is {top:.2f} dB, not {drop_db} dB below the "
                         f"{target + drop_db:.2f} dB at {low_ghz} GHz, so the bracket holds no ERBW")

    low, high = low_ghz, high_ghz
    for _ in range(evaluations - 2):
        middle = 0.5 * (low + high)
        if _finite(sndr_at(middle), middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def _finite(value, frequency_ghz):
    value = float(value)
    if math.isnan(value):
        raise ModelError(f"SNDR at {frequency_ghz} GHz is not a number")
    return value


def fidelity(first, second):
    """Correlation coefficient sum(a' b') / sqrt(sum(a'^2) sum(b'^2)), with a' and b' less their means."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size < 3:
        raise ModelError(f"fidelity needs two records of equal length, at least 3 points, "
                         f"not {first.shape} and {second.shape}")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ModelError("fidelity: records hold non-finite values")
    first = first - first.mean()
    second = second - second.mean()
    scale = math.sqrt(float(np.dot(first, first)) * float(np.dot(second, second)))
    if scale == 0:
        raise ModelError("fidelity: a record is constant")
    return float(np.dot(first, second)) / scale


def coherent_period(frequency, count, nominal_period):
    """Odd cycles nearest f_in x count x T_nominal, and the clock period cycles / (count f_in) it sets.

    Records of a power-of-two count stay coherent at any input frequency, and the clock moves by at
    most 1 / (count f_in) from its nominal period.
    """
    if not (frequency > 0 and nominal_period > 0):
        raise ModelError(f"no coherent record at {frequency} Hz and a {nominal_period} s clock")
    cycles = 2 * int(round((frequency * count * nominal_period - 1) / 2)) + 1
    for _ in range(count):
        if math.gcd(cycles, count) == 1:
            return cycles, cycles / (count * frequency)
        cycles += 2
    raise ModelError(f"no odd cycle count coprime with {count} samples")


def model_sndr_db(model, frequency, amplitude=FULL_SCALE / 2, count=64, nominal_period=None, rng=None, settling=4):
    """SNDR of the model's coherent record of a full-scale sine at frequency, read from the end of hold.

    The clock is the capture's (641 / 64 input periods at 0.95 GHz) moved to the nearest coherent period.
    """
    cycles, period = coherent_period(frequency, count, post.PERIOD if nominal_period is None else nominal_period)
    reads = 0.55e-9 + period * np.arange(settling + count)
    outputs = np.asarray(model.outputs(Sine(amplitude, frequency), reads, period, rng=rng), dtype=float)
    if outputs.shape != reads.shape:
        raise ModelError(f"the model returned {outputs.shape} outputs for {reads.size} reads")
    return sndr_db(outputs[settling:], capture_bin(cycles, count))
