from dataclasses import dataclass

import numpy as np

from kadlim import MeasureError
from kadlim.table import read_table
from kadlim.wave import period_average


@dataclass(frozen=True)
class Line:
    slope_mv_per_db: float
    intercept_dbv: float                # input level where the line reaches 0 V
    conformity_db: float                # largest deviation from the line


def fit_line(levels_dbv, rssi_v):
    """Least-squares line of RSSI (V) against input level (dBV peak)."""
    levels = np.asarray(levels_dbv, dtype=float)
    rssi = np.asarray(rssi_v, dtype=float)
    if levels.ndim != 1 or levels.shape != rssi.shape:
        raise MeasureError("levels and RSSI values differ in length")
    if levels.size < 3:
        raise MeasureError(f"{levels.size} RSSI points, three needed")
    if not (np.isfinite(levels).all() and np.isfinite(rssi).all()):
        raise MeasureError("RSSI points are not finite")

    spread = levels - levels.mean()
    squares = np.sum(spread**2)
    if squares == 0:
        raise MeasureError("all RSSI points are at one level")
    slope = np.sum(spread * (rssi - rssi.mean())) / squares
    if not slope > 0:
        raise MeasureError("RSSI does not rise with input level")
    offset = rssi.mean() - slope * levels.mean()

    deviation = np.max(np.abs(rssi - (offset + slope * levels)))
    return Line(slope_mv_per_db=float(1e3 * slope),
                intercept_dbv=float(-offset / slope),
                conformity_db=float(deviation / slope))


def rssi_average(path, period, settle, record=None):
    """RSSI of one level's record, averaged over whole periods from settle to its end.

    With record given, a record that ends before it is refused.
    """
    table = read_table(path, required=("time", "rssi"))
    time = table["time"]
    if record is not None and time[-1] < record * (1 - 1e-6):
        raise MeasureError(f"{path.name} ends at {time[-1]:g} s")
    return period_average(time, table["rssi"], period, settle, time[-1])
