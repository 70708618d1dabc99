from pathlib import Path

import numpy as np
import pytest

from kadlim import MeasureError
from kadlim.table import read_table

CASES = Path(__file__).parent / "cases"


def test_transient_table():
    table = read_table(CASES / "tran.dat", required=("time", "vdiff"))
    assert list(table) == ["time", "vdiff", "v(outp)", "i(v1)"]
    assert table["time"].size == 11
    assert table["time"][-1] == pytest.approx(3.28e-8)
    assert table["v(outp)"][3] == pytest.approx(1.95871327e-6)
    assert table["i(v1)"][1] == pytest.approx(-2.33734236e-9)


def test_ac_table_with_split_parts():
    table = read_table(CASES / "ac.dat", required=("frequency", "lre", "lim"))
    assert table["frequency"][0] == 1e3
    assert np.all(table["lim"] < 0)


@pytest.mark.parametrize("name, message", [
    ("missing.dat", "no such file"),
    ("empty.dat", "empty"),
    ("header_only.dat", "without data"),
    ("no_header.dat", "not a header"),
    ("cut_row.dat", "cut short"),
    ("cut_number.dat", "cut short"),
    ("short_row.dat", "line 7: 3 fields"),
    ("garbled.dat", "line 5: '3.9174#654e-06'"),
    ("repeated_time.dat", "line 6: time does not increase"),
    ("complex.dat", "appears twice"),
])
def test_bad_tables(name, message):
    with pytest.raises(MeasureError, match=message.replace("(", r"\(")):
        read_table(CASES / name)


def test_absent_column():
    with pytest.raises(MeasureError, match="no column vocm"):
        read_table(CASES / "tran.dat", required=("time", "vocm"))
