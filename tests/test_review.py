from closematch import review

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

