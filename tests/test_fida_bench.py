import pytest

from nsadc import fida_bench


def test_gains_reuse_the_search_and_measure_the_rest(monkeypatch):
    measured = []

    def measure_gain(code):
        measured.append(code)
        return {"gain": 14.0 + 0.3 * code, "tau0_ns": 2.0}

    monkeypatch.setattr(fida_bench, "measure_gain", measure_gain)
    known = {4: {"gain": 15.2, "tau0_ns": 1.0}, 15: {"gain": 18.5, "tau0_ns": 3.0}}
    gains = fida_bench.gains_at((0, 15, 4), known)
    assert measured == [0]
    assert gains[15]["tau0_ns"] == 3.0
    assert gains[0]["gain"] == pytest.approx(14.0)
    assert known == {4: {"gain": 15.2, "tau0_ns": 1.0}, 15: {"gain": 18.5, "tau0_ns": 3.0}}


def test_failed_measurement_propagates(monkeypatch):
    def measure_gain(code):
        raise ValueError("no value printed for vres_c0")

    monkeypatch.setattr(fida_bench, "measure_gain", measure_gain)
    with pytest.raises(ValueError):
        fida_bench.gains_at((0,), {})


def test_nominal_code_is_a_trim_code():
    assert fida_bench.NOMINAL_CODE in range(16)
