from pathlib import Path

import pytest

from closematch import review

CASES = Path(__file__).parent / "cases"


def test_codes_of_every_sample():
    codes = review.trim_codes(CASES / "review_trim")
    assert sorted(codes["typical"]) == [(9, 0, 0.89), (10, 0, -1.5)]


def test_a_missing_or_garbled_figure_stops_the_table():
    with pytest.raises(review.ReviewError, match="istage1_error_pct|not a number"):
        review.trim_codes(CASES / "review_garbled")
    with pytest.raises(review.ReviewError, match="no trim runs"):
        review.trim_codes(CASES / "nothing_here")
    assert review.main(["rows", str(CASES / "nothing_here")]) == 1
