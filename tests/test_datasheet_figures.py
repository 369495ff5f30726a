import numpy as np
import pytest

from nsadc import datasheet_figures, transfer_bench


def write_log(run, bench, corner, text):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_printed_reads_a_line_and_fails_without_one():
    log = "trim_code = 8\ngain = 16.8183\n"
    assert datasheet_figures.printed(log, "gain") == "16.8183"
    with pytest.raises(ValueError):
        datasheet_figures.printed(log, "g_beta1")


def test_a_missing_bench_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet_figures.bench_folder(tmp_path, "fida", "typ")
    with pytest.raises(FileNotFoundError):
        datasheet_figures.model_parameters(tmp_path)


def test_gain_and_transfer_figures_from_logs(tmp_path):
    levels = transfer_bench.staircase()[1:]
    for corner in datasheet_figures.CORNERS:
        write_log(tmp_path, "fida", corner, "trim_code = 9\ngain = 16.1\ngain_code0 = 13.0\n"
                                            "gain_nominal_code = 15.8\ngain_code15 = 20.2\n")
        codes = np.floor(519.5 + 386 * levels)
        residues = 519.5 + 386 * levels - codes
        write_log(tmp_path, "transfer", corner, "codes = " + " ".join(f"{code:.0f}" for code in codes)
                  + "\nresidues_lsb = " + " ".join(f"{value:.3f}" for value in residues) + "\n")
    datasheet_figures.gain_figure(tmp_path, "test", tmp_path / "gain.png")
    datasheet_figures.transfer_figure(tmp_path, "test", tmp_path / "transfer.png")
    assert (tmp_path / "gain.png").stat().st_size > 1000
    assert (tmp_path / "transfer.png").stat().st_size > 1000


def test_a_short_transfer_log_fails(tmp_path):
    for corner in datasheet_figures.CORNERS:
        write_log(tmp_path, "transfer", corner, "codes = 1 2 3\nresidues_lsb = 0.1 0.2 0.3\n")
    with pytest.raises(ValueError):
        datasheet_figures.transfer_figure(tmp_path, "test", tmp_path / "transfer.png")
