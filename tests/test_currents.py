from pathlib import Path

import pytest

from kadlim import MeasureError
from kadlim.currents import read_figures, table

LOG = (Path(__file__).parent / "cases" / "currents.log").read_text()


def row(rows, start):
    matches = [line for line in rows if line.startswith(f"| {start}")]
    assert len(matches) == 1
    return [cell.strip() for cell in matches[0].strip("|").split("|")]


def test_table_sums_blocks():
    rows = table(read_figures(LOG))
    assert row(rows, "Gain stage")[1:] == ["161.100", "289.98"]
    assert "23.000 to 23.100 uA each" in row(rows, "Gain stage")[0]
    assert row(rows, "Reference current")[1:] == ["2.000", "3.60"]
    assert row(rows, "Sum of blocks")[1:] == ["186.200", "335.16"]
    assert row(rows, "Demodulator interface")[1:] == ["2.400", "4.32"]


def test_supply_that_disagrees_fails():
    for supply in ("3.724000e+02", "1.861000e+02"):
        log = LOG.replace("supply_ua = 1.862000e+02", f"supply_ua = {supply}")
        with pytest.raises(MeasureError, match="sum to"):
            table(read_figures(log))


def test_missing_figure_fails():
    log = LOG.replace("ocl_ua = 2.700000e+00\n", "")
    with pytest.raises(MeasureError, match="ocl_ua"):
        read_figures(log)


def test_garbled_figure_fails():
    with pytest.raises(MeasureError, match="not a number"):
        read_figures(LOG.replace("rssi_ua = 9.800000e+00", "rssi_ua = 9.8e+0x"))


def test_repeated_figure_fails():
    with pytest.raises(MeasureError, match="twice"):
        read_figures(LOG + "bias_ua = 6.000000e+00\n")


def test_negative_draw_fails():
    with pytest.raises(MeasureError, match="not a supply draw"):
        read_figures(LOG.replace("bias_ua = 6.000000e+00", "bias_ua = -6.000000e+00"))


def test_fallback_operating_point_fails():
    with pytest.raises(MeasureError, match="transient run"):
        read_figures("Note: Transient op started\n" + LOG)
