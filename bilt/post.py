"""Figures of BILT's whole-circuit benches, read from the raw files that their decks write.

Run as `python3 -m bilt.post BENCH` after a deck; it reads $SIGNOFF_DIR and prints "name = number" lines.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from bilt import measure
from bilt.measure import MeasureError, vector

# CAPTURE PLAN
INPUT_HZ = 0.95e9
CYCLES = 641                                 # input periods over the record
SAMPLES = 64                                 # coherent samples, one per clock period
SETTLING = 4                                 # clock periods before the record
PERIOD = CYCLES / (SAMPLES * INPUT_HZ)       # 10.5428 ns, 94.85 MS/s
PSRR_SAMPLES = 24
RIPPLE_HZ = 10e6
FEEDTHROUGH_HZ = 1e9
FEEDTHROUGH_WINDOW = 10e-9                   # the last ten 1 GHz periods of the record
FIT_STEP = 5e-12                             # even grid for tone fits


def difference(vectors, positive, negative):
    return vector(vectors, f"v({positive})") - vector(vectors, f"v({negative})")


def _tone(time, values, start, stop, frequency):
    """Amplitude of a tone fitted to a waveform resampled on an even grid over [start, stop)."""
    grid, even = measure.uniform(time, values, start, stop, int(round((stop - start) / FIT_STEP)))
    return measure.tone_fit(grid, even, frequency)[0]


def read_instants(vectors, vdd, count):
    """The last count rising CLK crossings: each is the end of a hold, where the output is read."""
    time = vector(vectors, "time")
    edges = measure.crossings(time, vector(vectors, "v(clk)"), vdd / 2, rising=True)
    if len(edges) < count:
        raise MeasureError(f"{len(edges)} clock edges in the record, {count} needed")
    return edges[-count:]


def capture(vectors, vdd, folder):
    time = vector(vectors, "time")
    reads = read_instants(vectors, vdd, SAMPLES + SETTLING)[SETTLING:]
    bin_index = measure.alias_bin(CYCLES, SAMPLES)

    output = measure.sample(time, difference(vectors, "outp", "outn"), reads)
    hold = measure.sample(time, difference(vectors, "x1.hp", "x1.hn"), reads)
    sndr = measure.sndr_db(output, bin_index)
    figures = {
        "sndr_db": sndr,
        "sfdr_db": measure.sfdr_db(output, bin_index),
        "enob": measure.enob(sndr),
        "sndr_hold_db": measure.sndr_db(hold, bin_index),
    }

    start, stop = reads[0] - PERIOD, reads[-1]
    figures["pin_vpp"] = 2 * _tone(time, difference(vectors, "inp", "inn"), start, stop, INPUT_HZ)
    figures["vcmt_mean_v"] = measure.time_mean(time, vector(vectors, "v(vcmt)"), start, stop)
    figures["buffer_hd3_dbc"] = buffer_hd3_dbc(hold, output)

    # The residues are read where PRE starts to fall, while the precharge and the divider resets
    # are still fully on. The turn-off kick that follows is the same every period and on both sides.
    ends = measure.crossings(time, vector(vectors, "v(x1.pre)"), 0.9 * vdd, rising=False)
    ends = ends[(ends > start) & (ends < stop)]
    if ends.size < SAMPLES - 1:
        raise MeasureError(f"{ends.size} precharge ends in the record, {SAMPLES - 1} needed")
    supply = vector(vectors, "v(vdd)")
    figures["precharge_mv"] = 1000 * residue(time, ends, [(supply, vector(vectors, f"v(x1.{node})"))
                                                         for node in ("hp", "hn")])
    tap = vector(vectors, "v(x1.xbuf.tap)")
    figures["divider_reset_mv"] = 1000 * residue(time, ends, [
        (supply, vector(vectors, "v(x1.xbuf.nap)")),
        (supply, vector(vectors, "v(x1.xbuf.nan)")),
        (tap, vector(vectors, "v(x1.xbuf.pap)")),
        (tap, vector(vectors, "v(x1.xbuf.pan)")),
    ])
    return figures


def residue(time, instants, pairs):
    """Largest |reference - node| over (reference, node) waveform pairs at the given instants, in volts."""
    if not len(instants):
        raise MeasureError("no instants to read the residue at")
    return max(float(np.max(np.abs(measure.sample(time, reference - node, instants))))
               for reference, node in pairs)


def buffer_hd3_dbc(hold, output):
    """Third harmonic that the buffer adds, in dBc, from held samples and the outputs read with them.

    The outputs are fitted as offset + a1 h + a2 h^2 + a3 h^3 + b h(n-1), where the last term takes
    up the part of the previous sample that the A dividers keep, and a sine of amplitude A through
    that cubic has a third harmonic of a3 A^3 / 4 against a fundamental of about a1 A.
    """
    hold = np.asarray(hold, dtype=float)
    output = np.asarray(output, dtype=float)
    if hold.shape != output.shape or hold.size < 8:
        raise MeasureError("held and output samples must be equal in number, at least 8")
    centred = hold - hold.mean()
    basis = np.column_stack([np.ones_like(centred), centred, centred ** 2, centred ** 3,
                             np.roll(centred, 1)])[1:]
    (_, first, _, third, _), *_ = np.linalg.lstsq(basis, output[1:], rcond=None)
    amplitude = math.sqrt(2) * float(np.std(centred))
    if first == 0 or amplitude == 0:
        raise MeasureError("no signal in the held samples")
    ratio = abs(third) * amplitude ** 2 / 4 / abs(first)
    return 20 * math.log10(max(ratio, 1e-12))


def stress(vectors, vdd, folder):
    devices = measure.mosfets([folder / "run.sp", folder / "cells.spice"], "x1.xcore")
    vmax, vmax_device, forward, forward_device = measure.stress(vectors, devices)
    print(f"largest terminal pair: {vmax:.4f} V at {vmax_device}", file=sys.stderr)
    print(f"largest forward bias: {forward:.4f} V at {forward_device}", file=sys.stderr)
    return {
        "headroom_mv": 1000 * (vdd + 0.05 - vmax),
        "forward_mv": 1000 * forward,
        "mosfets": len(devices),
    }


def _feedthrough_db(vectors, pairs):
    """1 GHz tone of each (positive, negative) difference over the pin tone, in dB, and the pin tone."""
    time = vector(vectors, "time")
    start, stop = time[-1] - FEEDTHROUGH_WINDOW, time[-1]
    if start <= time[0]:
        raise MeasureError("record shorter than the feedthrough window")

    def amplitude(positive, negative):
        return _tone(time, difference(vectors, positive, negative), start, stop, FEEDTHROUGH_HZ)

    pins = amplitude("inp", "inn")
    return [20 * math.log10(amplitude(*pair) / pins) for pair in pairs], pins


def feedthrough(vectors, vdd, folder):
    (held, out), pins = _feedthrough_db(vectors, [("x1.hp", "x1.hn"), ("outp", "outn")])
    return {"ft_db": held, "ft_out_db": out, "ft_pin_vpp": 2 * pins}


def core_feedthrough(vectors, vdd, folder):
    (held,), pins = _feedthrough_db(vectors, [("hp", "hn")])
    return {"ft_db": held, "ft_pin_vpp": 2 * pins}


def pedestal(vectors, vdd, folder):
    time = vector(vectors, "time")
    instants = measure.crossings(time, vector(vectors, "v(x1.trk)"), vdd / 2, rising=False)
    reads = measure.crossings(time, vector(vectors, "v(clk)"), vdd / 2, rising=True)
    pins = difference(vectors, "inp", "inn")
    hold = difference(vectors, "x1.hp", "x1.hn")
    output = difference(vectors, "outp", "outn")

    pairs = []
    for instant in instants:
        later = reads[reads > instant]
        if later.size:
            pairs.append((instant, later[0]))
    if len(pairs) < 15:
        raise MeasureError(f"{len(pairs)} complete samples in the record, 15 needed")
    instants, reads = np.array(pairs).T
    applied = measure.sample(time, pins, instants)
    hold_error = measure.sample(time, hold, reads) - applied
    output_error = measure.sample(time, output, reads) - applied
    for level, held, out in zip(applied, hold_error, output_error):
        print(f"pins {level:+.4f} V: hold error {1000 * held:+.3f} mV, output error {1000 * out:+.3f} mV",
              file=sys.stderr)
    return {
        "error_mv": 1000 * float(np.max(np.abs(hold_error))),
        "out_error_mv": 1000 * float(np.max(np.abs(output_error))),
        "pin_span_v": float(applied.max() - applied.min()),
    }


def psrr(vectors, vdd, folder):
    time = vector(vectors, "time")
    reads = read_instants(vectors, vdd, PSRR_SAMPLES)
    supply = _tone(time, vector(vectors, "v(vdd)"), reads[0], reads[-1], RIPPLE_HZ)

    def rejection(positive, negative):
        held = measure.sample(time, difference(vectors, positive, negative), reads)
        return 20 * math.log10(supply / measure.tone_fit(reads, held, RIPPLE_HZ)[0])

    return {
        "psrr_db": rejection("outp", "outn"),
        "psrr_hold_db": rejection("x1.hp", "x1.hn"),
        "ripple_mv": 1000 * supply,
    }


def psrr_level(vectors, vdd, folder):
    """Supply rejection with a held level, from a run with the ripple and one with it inverted.

    Half the difference of the two records keeps what the ripple causes and drops the settling
    that the held level starts, which a tone fit over a few ripple periods would take in.
    """
    inverted = measure.read_raw(folder / "psrr_level_inverted.raw")
    time = vector(vectors, "time")
    reads = read_instants(vectors, vdd, PSRR_SAMPLES)
    other_reads = read_instants(inverted, vdd, PSRR_SAMPLES)
    if np.max(np.abs(reads - other_reads)) > FIT_STEP:
        raise MeasureError("the two runs' reads are not at the same instants")
    other_time = vector(inverted, "time")

    def ripple_part(name):
        if name.startswith("v("):
            first, second = vector(vectors, name), vector(inverted, name)
        else:
            positive, negative = name.split(",")
            first = difference(vectors, positive, negative)
            second = difference(inverted, positive, negative)
        return (measure.sample(time, first, reads) - measure.sample(other_time, second, reads)) / 2

    supply = measure.tone_fit(reads, ripple_part("v(vdd)"), RIPPLE_HZ)[0]
    if supply <= 0:
        raise MeasureError("no ripple on the supply")

    def rejection(positive, negative):
        return 20 * math.log10(supply / measure.tone_fit(reads, ripple_part(f"{positive},{negative}"),
                                                         RIPPLE_HZ)[0])

    pins = measure.sample(time, difference(vectors, "inp", "inn"), reads)
    return {
        "psrr_db": rejection("outp", "outn"),
        "psrr_hold_db": rejection("x1.hp", "x1.hn"),
        "ripple_mv": 1000 * supply,
        "pin_level_v": float(np.mean(pins)),
    }


BENCHES = {
    "capture": capture,
    "stress": stress,
    "feedthrough": feedthrough,
    "core_feedthrough": core_feedthrough,
    "pedestal": pedestal,
    "psrr": psrr,
    "psrr_level": psrr_level,
}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m bilt.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    try:
        vectors = measure.read_raw(folder / f"{bench}.raw")
        figures = BENCHES[bench](vectors, vdd, folder)
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{bench}: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
