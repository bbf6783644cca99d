from pathlib import Path

import pytest

from closematch import logic

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_failing_bench_summary():
    found = logic.summary(case("logic_bench_failing.log"), ("checks", "failures"))
    assert found == {"checks": 52168, "failures": 716}


def test_reset_summary():
    found = logic.summary(case("logic_reset_unknown.log"), ("checks", "unknown_outputs"))
    assert found == {"checks": 17, "unknown_outputs": 12}


def test_missing_summary_fails():
    with pytest.raises(logic.LogicError):
        logic.summary(case("logic_bench_truncated.log"), ("checks", "failures"))


def test_repeated_summary_fails():
    with pytest.raises(logic.LogicError):
        logic.summary("failures = 0\nfailures = 3\nchecks = 10\n", ("checks", "failures"))


def test_nothing_checked_fails():
    with pytest.raises(logic.LogicError):
        logic.summary("checks = 0\nfailures = 0\n", ("checks", "failures"))


def test_garbled_count_fails():
    with pytest.raises(logic.LogicError):
        logic.summary("checks = 12\nfailures = x\n", ("checks", "failures"))


def test_benches_run(tmp_path, capsys):
    assert logic.main(["--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 0" in lines
    assert "unknown_outputs = 0" in lines
