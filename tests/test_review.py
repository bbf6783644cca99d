from pathlib import Path

import pytest

from closematch import review

CASES = Path(__file__).parent / "cases"
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
MISSED = "| S21, lowest from 6 to 8 GHz | at least 11 | 5.7915 | dB | typical | 5.7915 | 5.7915 | missed on the schematic |\n"
MET = "| Stability factor mu \\| 1 to 20 GHz | at least 1 | 1.8429 |  | typical | 1.8429 | 1.8429 | met |\n"
LOST = "| S11, highest from 6.5 to 7.5 GHz | at most -8 |  | dB |  |  |  | not measured |\n"


def table(tmp_path, rows):
    path = tmp_path / "table.md"
    path.write_text(HEADER + rows)
    return path


# REVIEW RUNS

def test_missed_row_finishes(tmp_path):
    assert review.finished(1, table(tmp_path, MISSED + MET))


def test_row_not_measured_fails(tmp_path):
    assert not review.finished(1, table(tmp_path, MISSED + LOST))


def test_bench_without_rows_fails_only_on_its_exit(tmp_path):
    assert review.finished(0, table(tmp_path, ""))
    assert not review.finished(1, table(tmp_path, ""))
    assert not review.finished(1, tmp_path / "none.md")


def test_unreadable_configuration_fails(tmp_path):
    assert not review.finished(2, table(tmp_path, MET))



# TABLES
def test_codes_of_every_sample():
    codes = review.trim_codes(CASES / "review_trim")
    assert sorted(codes["typical"]) == [(9, 0, 0.89), (10, 0, -1.5)]


def test_a_missing_or_garbled_figure_stops_the_table():
    with pytest.raises(review.ReviewError, match="istage1_error_pct|not a number"):
        review.trim_codes(CASES / "review_garbled")
    with pytest.raises(review.ReviewError, match="no trim runs"):
        review.trim_codes(CASES / "nothing_here")
    assert review.main(["rows", str(CASES / "nothing_here")]) == 1
