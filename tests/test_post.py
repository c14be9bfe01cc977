import math

import numpy as np
import pytest

from bilt import post
from test_measure import write_raw

TD = 0.5e-9


def capture_record(tmp_path, spur=0.01, cubic=0.0, residues=(0.002, 0.001), drop=()):
    """A capture raw file whose held samples and outputs are known.

    The held samples are a 0.8 V tone with a third harmonic of spur, and the outputs add cubic
    times h^3 / (0.4 V)^2 to them. During each precharge the hold nodes sit below VDD by the two
    residues and the divider nodes below their reset levels by 0.5, 0.2, 0.3 and 0.4 mV. PRE
    falls from 1.0 to 1.1 ns, and from then until 2 ns the turn-off kick holds every one of them
    10 mV above its level.
    """
    period = post.PERIOD
    time = np.arange(0, TD + 68.3 * period, 5e-12)
    phase_time = (time - TD) % period
    clock = np.where((phase_time < period / 2) & (time >= TD), 1.8, 0.0)
    pre = np.where(time >= TD, 1.8 * np.clip((1.1e-9 - phase_time) / 0.1e-9, 0, 1), 0.0)
    settling = (phase_time < 1.1e-9) & (time >= TD)
    kick = (phase_time >= 1.1e-9) & (phase_time < 2.0e-9) & (time >= TD)

    def reset_level(level, short, settled):
        return np.where(settling, level - short, np.where(kick, level + 0.01, settled))

    read = np.floor((time - TD) / period + 0.5)
    phase = 2 * np.pi * post.CYCLES * read / post.SAMPLES + 0.4
    held = 0.4 * np.sin(phase) + 0.4 * spur * np.sin(3 * phase)
    out = held + cubic * held ** 3 / 0.4 ** 2
    pins = 0.4 * np.sin(2 * np.pi * post.INPUT_HZ * time)
    vdd = np.full_like(time, 1.8)
    tap = np.full_like(time, 0.6)
    hp = reset_level(1.8, residues[0], 0.9 + held)
    hn = reset_level(1.8, residues[1], 0.9 - held)
    nodes = {
        "v(x1.xbuf.nap)": reset_level(1.8, 0.0005, 1.35),
        "v(x1.xbuf.nan)": reset_level(1.8, 0.0002, 1.35),
        "v(x1.xbuf.pap)": reset_level(0.6, 0.0003, 0.3),
        "v(x1.xbuf.pan)": reset_level(0.6, -0.0004, 0.3),
    }
    columns = {"time": time, "v(clk)": clock, "v(inp)": 0.9 + pins, "v(inn)": 0.9 - pins,
               "v(outp)": 0.9 + out, "v(outn)": 0.9 - out, "v(vcmt)": np.full_like(time, 0.9),
               "v(x1.hp)": hp, "v(x1.hn)": hn, "v(vdd)": vdd, "v(x1.pre)": pre,
               "v(x1.xbuf.tap)": tap, **nodes}
    names = [name for name in columns if name not in drop]
    return write_raw(tmp_path / "capture.raw", names, [columns[name] for name in names])


def test_capture_of_known_record(tmp_path):
    figures = post.capture(post.measure.read_raw(capture_record(tmp_path)), 1.8, tmp_path)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["sndr_hold_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["pin_vpp"] == pytest.approx(1.6, rel=1e-3)
    assert figures["vcmt_mean_v"] == pytest.approx(0.9, abs=1e-9)


def test_capture_reads_residues_at_precharge_end(tmp_path):
    figures = post.capture(post.measure.read_raw(capture_record(tmp_path)), 1.8, tmp_path)
    assert figures["precharge_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["divider_reset_mv"] == pytest.approx(0.5, abs=1e-6)


def test_capture_picks_the_worse_hold_node_either_way(tmp_path):
    figures = post.capture(post.measure.read_raw(capture_record(tmp_path, residues=(0.001, 0.003))),
                           1.8, tmp_path)
    assert figures["precharge_mv"] == pytest.approx(3.0, abs=1e-6)


def test_buffer_hd3_of_known_cubic(tmp_path):
    figures = post.capture(post.measure.read_raw(capture_record(tmp_path, cubic=0.04)), 1.8, tmp_path)
    assert figures["buffer_hd3_dbc"] == pytest.approx(-40.0, abs=0.2)
    figures = post.capture(post.measure.read_raw(capture_record(tmp_path, cubic=0.08)), 1.8, tmp_path)
    assert figures["buffer_hd3_dbc"] == pytest.approx(-40.0 + 20 * math.log10(2), abs=0.2)


def test_buffer_hd3_ignores_the_held_samples_own_harmonic(tmp_path):
    figures = post.capture(post.measure.read_raw(capture_record(tmp_path, spur=0.03)), 1.8, tmp_path)
    assert figures["buffer_hd3_dbc"] < -150


def test_buffer_hd3_needs_matching_samples():
    with pytest.raises(post.MeasureError):
        post.buffer_hd3_dbc(np.zeros(64), np.zeros(63))
    with pytest.raises(post.MeasureError):
        post.buffer_hd3_dbc(np.zeros(64), np.zeros(64))


def test_main_fails_without_the_precharge_phase(tmp_path, monkeypatch, capsys):
    capture_record(tmp_path, drop=("v(x1.pre)",))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["capture"]) == 1
    assert "v(x1.pre) was not saved" in capsys.readouterr().err


def test_capture_sees_a_doubled_spur(tmp_path):
    figures = post.capture(post.measure.read_raw(capture_record(tmp_path, spur=0.02)), 1.8, tmp_path)
    assert figures["sndr_db"] == pytest.approx(40.0 - 20 * math.log10(2), abs=0.01)


def test_main_fails_on_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["capture"]) == 1
    assert "no such raw file" in capsys.readouterr().err


def test_main_fails_on_garbled_record(tmp_path, monkeypatch, capsys):
    (tmp_path / "psrr.raw").write_bytes(b"Title: x\nNo. Points: many\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["psrr"]) == 1
    assert "garbled" in capsys.readouterr().err


def test_main_needs_a_known_bench():
    assert post.main(["nobench"]) == 2


def test_psrr_of_known_record(tmp_path):
    period = post.PERIOD
    time = np.arange(0, TD + 30.3 * period, 20e-12)
    clock = np.where(((time - TD) % period < period / 2) & (time >= TD), 1.8, 0.0)
    ripple = np.sin(2 * np.pi * post.RIPPLE_HZ * time)
    names = ["time", "v(clk)", "v(vdd)", "v(outp)", "v(outn)", "v(x1.hp)", "v(x1.hn)"]
    columns = [time, clock, 1.8 + 0.01 * ripple, 0.9 + 5e-6 * ripple, 0.9 - 5e-6 * ripple,
               0.9 + 5e-4 * ripple, 0.9 - 5e-4 * ripple]
    vectors = post.measure.read_raw(write_raw(tmp_path / "psrr.raw", names, columns))
    figures = post.psrr(vectors, 1.8, tmp_path)
    assert figures["psrr_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["psrr_hold_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["ripple_mv"] == pytest.approx(10.0, rel=1e-3)


def level_records(tmp_path, signs=(1, -1)):
    period = post.PERIOD
    time = np.arange(0, TD + 30.3 * period, 20e-12)
    clock = np.where(((time - TD) % period < period / 2) & (time >= TD), 1.8, 0.0)
    settling = 0.02 * np.exp(-time / 60e-9)
    names = ["time", "v(clk)", "v(inp)", "v(inn)", "v(vdd)", "v(outp)", "v(outn)", "v(x1.hp)", "v(x1.hn)"]
    for sign, name in zip(signs, ("psrr_level.raw", "psrr_level_inverted.raw")):
        ripple = sign * np.sin(2 * np.pi * post.RIPPLE_HZ * time + 0.3)
        columns = [time, clock, 1.3 + 0 * time, 0.5 + 0 * time, 1.8 + 0.01 * ripple,
                   1.3 - settling + 5e-6 * ripple, 0.5 + settling - 5e-6 * ripple,
                   1.3 + 5e-4 * ripple, 0.5 - 5e-4 * ripple]
        write_raw(tmp_path / name, names, columns)
    return post.measure.read_raw(tmp_path / "psrr_level.raw")


def test_psrr_level_of_known_records(tmp_path):
    figures = post.psrr_level(level_records(tmp_path), 1.8, tmp_path)
    assert figures["psrr_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["psrr_hold_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["ripple_mv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["pin_level_v"] == pytest.approx(0.8, abs=1e-9)


def test_psrr_level_needs_the_inverted_ripple(tmp_path):
    vectors = level_records(tmp_path, signs=(1, 1))
    with pytest.raises(post.MeasureError, match="no ripple"):
        post.psrr_level(vectors, 1.8, tmp_path)


def test_main_fails_without_the_inverted_run(tmp_path, monkeypatch, capsys):
    level_records(tmp_path)
    (tmp_path / "psrr_level_inverted.raw").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["psrr_level"]) == 1
    assert "no such raw file" in capsys.readouterr().err


def test_feedthrough_of_known_record(tmp_path):
    time = np.arange(0, 30e-9, 2e-12)
    tone = np.sin(2 * np.pi * post.FEEDTHROUGH_HZ * time)
    names = ["time", "v(inp)", "v(inn)", "v(x1.hp)", "v(x1.hn)", "v(outp)", "v(outn)"]
    columns = [time, 0.9 + 0.4 * tone, 0.9 - 0.4 * tone, 1.2 + 0.004 * tone, 0.6 - 0.004 * tone,
               1.2 - 0.0004 * tone, 0.6 + 0.0004 * tone]
    vectors = post.measure.read_raw(write_raw(tmp_path / "feedthrough.raw", names, columns))
    figures = post.feedthrough(vectors, 1.8, tmp_path)
    assert figures["ft_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["ft_out_db"] == pytest.approx(-60.0, abs=0.01)
    assert figures["ft_pin_vpp"] == pytest.approx(1.6, rel=1e-4)


def test_core_feedthrough_of_known_record(tmp_path):
    time = np.arange(0, 30e-9, 2e-12)
    tone = np.sin(2 * np.pi * post.FEEDTHROUGH_HZ * time)
    names = ["time", "v(inp)", "v(inn)", "v(hp)", "v(hn)"]
    columns = [time, 0.9 + 0.4 * tone, 0.9 - 0.4 * tone, 1.2 + 0.0004 * tone, 0.6 + 0.0012 * tone]
    vectors = post.measure.read_raw(write_raw(tmp_path / "core_feedthrough.raw", names, columns))
    figures = post.core_feedthrough(vectors, 1.8, tmp_path)
    assert figures["ft_db"] == pytest.approx(-60.0, abs=0.01)
    assert figures["ft_pin_vpp"] == pytest.approx(1.6, rel=1e-4)
