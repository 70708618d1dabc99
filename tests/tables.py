import numpy as np


def write_table(path, **columns):
    # same layout as ngspice wrdata with wr_vecnames and wr_singlescale
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = ["".join(f" {name:<15s}" for name in names)]
    lines += ["".join(f" {value: .8e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def zero_crossings(duty=0.55, stop=4.5e-6, period=244.379e-9):
    # rising and falling zeros of 0.3 (offset + sin)
    phase = np.pi * (duty - 0.5)
    count = int(stop / period) + 2
    cycles = np.arange(count) * period
    rising = cycles - phase / (2 * np.pi) * period
    falling = cycles + (0.5 + phase / (2 * np.pi)) * period
    return rising, falling


def edges(time, rising, falling, low, high, ramp=0.4e-9):
    # a trapezoid that crosses its middle at each given edge
    points = [(moment, low, high) for moment in rising] + [(moment, high, low) for moment in falling]
    points = sorted(point for point in points
                    if time[0] < point[0] - ramp / 2 and point[0] + ramp / 2 < time[-1])
    knots, levels = [time[0]], [points[0][1]]
    for moment, before, after in points:
        knots += [moment - ramp / 2, moment + ramp / 2]
        levels += [before, after]
    knots.append(time[-1])
    levels.append(points[-1][2])
    return np.interp(time, knots, levels)
