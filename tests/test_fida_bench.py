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


@pytest.mark.parametrize("seed, prior", [("", False), ("3", True)])
def test_a_mismatch_sample_searches_on_the_prior_and_skips_fixed_codes(monkeypatch, capsys, seed, prior):
    searches, measured = [], []
    monkeypatch.setattr(fida_bench.sim, "corner", lambda: {"seed": seed})
    monkeypatch.setattr(fida_bench.sim, "cpu_seconds", lambda: 1.0)

    def trim_search(use_prior=False):
        searches.append(use_prior)
        return {"code": 8, "gain": 16.5, "gains": {}}

    def measure_gain(code):
        measured.append(code)
        return {"gain": 16.0, "tau0_ns": 2.0, "delay_ns": 1.0}

    monkeypatch.setattr(fida_bench, "trim_search", trim_search)
    monkeypatch.setattr(fida_bench, "measure_gain", measure_gain)
    assert fida_bench.main() == 0
    printed = capsys.readouterr().out
    assert searches == [prior]
    assert "gain = 16.5000" in printed
    assert ("gain_code0" in printed) is not prior
    assert measured == ([] if prior else [0, 15, 8])
