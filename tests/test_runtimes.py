import os

import pytest

from nsadc import runtimes


def make_run(spec, bench, run, seconds, text="log"):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    command = folder / "command.log.cmd"
    log = folder / "command.log"
    command.write_text("cmd")
    log.write_text(text)
    os.utime(command, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))


def test_durations_known_answer(tmp_path):
    make_run(tmp_path, "convert", "typ", 1500)
    make_run(tmp_path, "fida", "typ_sample_1", 90)
    table = runtimes.durations(tmp_path)
    assert table == {"convert": {"typ": (1500, "wall")}, "fida": {"typ_sample_1": (90, "wall")}}
    assert "25.0" in runtimes.render(table, "here")


def test_printed_cpu_time_is_taken_before_the_wall_time(tmp_path):
    make_run(tmp_path, "transfer", "typ", 3000, "hd3_dbc = -91.7\ncpu_s = 840.0\n")
    table = runtimes.durations(tmp_path)
    assert table == {"transfer": {"typ": (840.0, "cpu")}}
    text = runtimes.render(table, "here")
    assert "14.0" in text and "cpu" in text and "14 minutes of one core" in text


def test_missing_log_or_empty_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        runtimes.durations(tmp_path)
    make_run(tmp_path, "convert", "typ", 10)
    (tmp_path / "convert" / "typ" / "command.log").unlink()
    with pytest.raises(FileNotFoundError):
        runtimes.durations(tmp_path)


def test_log_older_than_command_fails(tmp_path):
    make_run(tmp_path, "convert", "typ", -5)
    with pytest.raises(ValueError):
        runtimes.durations(tmp_path)


def test_main_lists_every_configuration_and_the_total(tmp_path):
    make_run(tmp_path / "nsadc" / "spec", "convert", "typ", 1500)
    make_run(tmp_path / "fida" / "spec", "fida", "typ", 300)
    out = tmp_path / "runtimes.rst"
    assert runtimes.main(["runtimes", str(out), "a run", str(tmp_path / "nsadc"), str(tmp_path / "fida")]) == 0
    text = out.read_text()
    assert "nsadc convert" in text and "fida fida" in text and "30 minutes of one core" in text
    assert runtimes.main(["runtimes", str(out), "a run"]) == 2


def test_a_run_stopped_at_the_limit_has_no_end_time(tmp_path):
    make_run(tmp_path, "convert", "typ", 1500)
    make_run(tmp_path, "convert", "fast_hot", 10)
    (tmp_path / "convert" / "fast_hot" / "command.log").write_text("")
    table = runtimes.durations(tmp_path)
    assert table == {"convert": {"typ": (1500, "wall"), "fast_hot": None}}
    text = runtimes.render(table, "here")
    assert "stopped at the time limit" in text and "25 minutes" in text and "1 run(s) stopped" in text
