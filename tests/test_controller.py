import pytest

from nsadc import logic_bench


def test_rtl_and_gates_follow_the_timing_table():
    assert logic_bench.simulate(logic_bench.RTL) == {"failures": 0, "unknown_outputs": 0}
    assert logic_bench.simulate(logic_bench.GATES) == {"failures": 0, "unknown_outputs": 0}


def test_bench_catches_sampling_into_ph5(tmp_path):
    source = logic_bench.RTL[0].read_text()
    broken = source.replace("sample_cut    <= slot == 5'd2;", "sample_cut    <= slot == 5'd3;")
    assert broken != source
    copy = tmp_path / "sar_controller.sv"
    copy.write_text(broken)
    assert logic_bench.simulate([copy])["failures"] > 0


def test_parse_reads_the_closing_lines():
    log = "unknown_outputs = 2\nfailures = 5\n10 passed, 5 failed\n"
    assert logic_bench.parse(log) == {"failures": 5, "unknown_outputs": 2}


@pytest.mark.parametrize("log", ["", "failures = 1\n", "unknown_outputs = 0\nfailures = 1\n3 passed, 2 failed\n",
                                 "unknown_outputs = 0\nfailures = x\n3 passed, 0 failed\n"])
def test_parse_rejects_missing_or_garbled_summaries(log):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse(log)


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.simulate([tmp_path / "absent.sv"])
