"""The CPU table read from a sign-off run's folders."""

import pytest

from loupe_lock import cpu


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_command_and_deck_runs_are_read(tmp_path):
    write(tmp_path / "spec/loop/tt/run.log", "band = 6\ncpu_s = 100\nlocked = 1\ncpu_s = 1200\n")
    write(tmp_path / "spec/pump/ss/run.log", "Total analysis time (seconds) = 3.5\nmismatch_pct = 1\n"
                                             "Total analysis time (seconds) = 1.5\n")
    write(tmp_path / "faults/copy/spec/pump/tt/run.log", "Total analysis time (seconds) = 6\n")
    write(tmp_path / "spec/model/ff/command.log", "cpu_s = 500\n")
    write(tmp_path / "faults/copy/run/spec/logic/tt/command.log", "failures = 1\ncpu_s = 17\n")
    # logs of a bench's own sub-runs are not bench runs
    write(tmp_path / "spec/model/ff/lock_n12/command.log", "cpu_s = 9999\n")
    table = cpu.collect(tmp_path)
    assert table == {("loop", "tt"): 1200.0, ("pump", "ss"): 5.0, ("pump", "faults/copy/tt"): 6.0,
                     ("model", "ff"): 500.0, ("logic", "faults/copy/run/tt"): 17.0}
    text, total = cpu.format_table(table)
    assert total == pytest.approx((1200 + 5 + 6 + 500 + 17) / 60)
    assert [line.split()[0] for line in text.splitlines()[1:]] == ["logic", "loop", "model", "pump", "total"]


def test_a_run_without_a_time_fails(tmp_path):
    write(tmp_path / "spec/loop/tt/run.log", "locked = 1\n")
    with pytest.raises(ValueError, match="no cpu_s"):
        cpu.collect(tmp_path)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        cpu.collect(tmp_path)
    write(tmp_path / "other/run.log", "cpu_s = 1\n")
    with pytest.raises(ValueError):
        cpu.collect(tmp_path)


def test_a_run_with_both_logs_fails(tmp_path):
    write(tmp_path / "spec/loop/tt/run.log", "cpu_s = 1\n")
    write(tmp_path / "spec/loop/tt/command.log", "cpu_s = 2\n")
    with pytest.raises(ValueError, match="both"):
        cpu.collect(tmp_path)
