import numpy as np


def write_table(path, **columns):
    # same layout as ngspice wrdata with wr_vecnames and wr_singlescale
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = ["".join(f" {name:<15s}" for name in names)]
    lines += ["".join(f" {value: .8e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
