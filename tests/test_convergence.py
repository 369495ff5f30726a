import math

import pytest

from nsadc import convergence, crossed

OUTPUT = """coefficients typ: trim_code=4, gain=15.877, g_beta1=1.978, g_beta2_gamma=1.0039
row g_beta1, met on the schematic: 1.97803 (at least 1.85155, at most 2.04645) at typ
"""


def test_parse_reads_the_summary_line_of_one_bench_and_corner():
    figures = convergence.parse(OUTPUT, "coefficients")
    assert figures == {"trim_code": 4.0, "gain": 15.877, "g_beta1": 1.978, "g_beta2_gamma": 1.0039}
    with pytest.raises(ValueError):
        convergence.parse(OUTPUT, "fida")
    with pytest.raises(ValueError):
        convergence.parse(OUTPUT, "coefficients", "fast_hot")
    with pytest.raises(ValueError):
        convergence.parse("", "coefficients")


def test_series_reads_codes_and_residues():
    log = "codes = 520 610 700\nresidues_lsb = 0.1 -0.2 0.3\n"
    assert convergence.series(log) == {"codes": [520.0, 610.0, 700.0], "residues_lsb": [0.1, -0.2, 0.3]}


def record(**figures):
    series = figures.pop("series", {})
    return {"figures": figures, "series": series}


def test_moves_judge_each_figure_against_a_tenth_of_its_limit():
    own = record(g_beta1=1.978, g_beta2_gamma=1.0039, stf=0.72, series={"codes": [1, 2], "residues_lsb": [0.1, 0.2]})
    other = record(g_beta1=1.990, g_beta2_gamma=1.0040, stf=0.72036,
                   series={"codes": [1, 2], "residues_lsb": [0.15, 0.2]})
    rows = {row[0]: row for row in convergence.moves(own, other)}
    assert rows["g_beta1"][3] == pytest.approx(0.012) and not rows["g_beta1"][5]
    assert rows["g_beta2_gamma"][5]
    assert rows["stf"][3] == pytest.approx(0.0005) and not rows["stf"][5]
    assert rows["codes"][5] and rows["residues_lsb"][5]
    # the same pair in the other order moves by the same amount
    back = {row[0]: row for row in convergence.moves(other, own)}
    assert back["g_beta1"][3] == pytest.approx(0.012)


def test_a_changed_code_or_a_missing_conversion_fails():
    own = record(series={"codes": [1, 2, 3]})
    assert not {row[0]: row for row in convergence.moves(own, record(series={"codes": [1, 3, 3]}))}["codes"][5]
    short = {row[0]: row for row in convergence.moves(own, record(series={"codes": [1, 2]}))}
    assert not short["codes"][5] and math.isinf(short["codes"][3])


def test_crossed_table_shows_errors_missing_figures_and_misses():
    results = {bench: {corner: {} for corner in crossed.CORNERS} for bench in crossed.BENCHES}
    results["coefficients"]["sf"] = {"g_beta1": 1.95, "g_beta2_gamma": 0.94}
    results["transfer"]["fs"] = {"error": "signoff sim exited 1", "hd3_dbc": -80.0}
    results["transfer"]["sf"] = {"hd3_dbc": -90.0}
    text = crossed.table(results)
    assert "signoff sim exited 1" in text and "not printed" in text
    assert "1.95\n" in text and "0.94 (missed)" in text
    assert "-80 (missed)" in text and "-90\n" in text
