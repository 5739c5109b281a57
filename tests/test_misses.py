# ============================================================================
# test_misses.py   listed misses of signoff/pending
# ============================================================================

import pytest

from conftest import expect_met, pending_rows

ROWS = {"sylph:miss:alpha": "2 of 3 cases fail", "sylph:tables": "not built yet"}


def test_listed_miss_is_expected_failure():
    with pytest.raises(pytest.xfail.Exception, match="alpha"):
        expect_met("alpha", ["2 of 3 cases fail"], ROWS)


def test_listed_miss_with_other_figure_fails():
    with pytest.raises(pytest.fail.Exception, match="does not give the figure"):
        expect_met("alpha", ["3 of 3 cases fail"], ROWS)


def test_unlisted_miss_fails():
    with pytest.raises(pytest.fail.Exception, match="not listed as sylph:miss:beta"):
        expect_met("beta", ["1 of 3 cases fail"], ROWS)


def test_met_case_with_row_fails():
    with pytest.raises(pytest.fail.Exception, match="remove sylph:miss:alpha"):
        expect_met("alpha", [], ROWS)


def test_met_case_without_row_passes():
    expect_met("beta", [], ROWS)


def test_pending_rows(tmp_path):
    good = tmp_path / "pending"
    good.write_text("sylph:miss:alpha   2 of 3 cases fail\n\nsylph:tables   not built yet\n")
    assert pending_rows(good) == ROWS
    bad = tmp_path / "garbled"
    bad.write_text("sylph:miss:alpha\n")
    with pytest.raises(ValueError, match="has no reason"):
        pending_rows(bad)
    with pytest.raises(FileNotFoundError):
        pending_rows(tmp_path / "absent")
