from pathlib import Path

import pytest

from kadlim import MeasureError
from kadlim.log import check_operating_point

CASES = Path(__file__).parent / "cases"


def test_fallback_log_fails():
    with pytest.raises(MeasureError, match="transient run"):
        check_operating_point((CASES / "fallback.log").read_text())


def test_clean_log_passes():
    check_operating_point((CASES / "clean.log").read_text())


def test_either_note_is_enough():
    with pytest.raises(MeasureError):
        check_operating_point("Note: Transient op finished successfully\n")
    with pytest.raises(MeasureError):
        check_operating_point(["No. of Data Rows : 1\n", "Note: Transient op started\n"])
