import pytest

from bilt import cputable


def record(folder, bench, run, text):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    (path / "cpu_s.txt").write_text(text)


def test_table_of_runs(tmp_path):
    record(tmp_path, "capture", "tt", "200\n")
    record(tmp_path, "capture", "ff_cold", "150\n")
    record(tmp_path, "psrr", "tt", "90\n")
    record(tmp_path, "psrr", "tt_sample_1", "95\n")
    record(tmp_path, "psrr", "tt_sample_2", "99\n")
    text = cputable.table(cputable.collect(tmp_path), "a test")
    assert "| capture | 200 |  |  | 150 |  | 350 |" in text
    assert "| psrr | 90 |  |  |  | 99 (largest of 2) | 284 |" in text
    assert "634 CPU seconds" in text


def test_garbled_record_fails(tmp_path):
    record(tmp_path, "capture", "tt", "3:20\n")
    with pytest.raises(SystemExit, match="no CPU seconds"):
        cputable.collect(tmp_path)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(SystemExit, match="no sign-off runs"):
        cputable.collect(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(SystemExit, match="no run wrote"):
        cputable.collect(tmp_path)
