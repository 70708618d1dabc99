import pytest

from kadlim import MeasureError
from kadlim.routes import coupling, last_stage_nets, report, route_capacitance, subcircuit, value

LEAF = """* a leaf, extracted
.subckt cell vss a b
C0 a vss 2f
C1 a b 1f
C2 b vss 3e-15
.ends
"""

TOP = """.subckt kadlim_top vss inp out
Xs1 vss inp mid cell
Xs6 vss mid tail cell
Xs7 vss tail out
+ cell
Cwmid mid vss 5f
Cwout out vss 2f
.ends
"""

FLAT = """.subckt kadlim_top vss inp out
C0 inp vss 2f
C1 inp mid 1f
C2 mid vss 7f
C3 mid tail 1f
C4 tail vss 5f
C5 tail out 1f
C6 out vss 4.5f
C7 xs7_inner inp 0.25f
C8 xs1_inner inp 0.5f
.ends
"""


def test_values_take_suffixes_and_exponents():
    assert value("4.7f") == pytest.approx(4.7e-15)
    assert value("1.5p") == pytest.approx(1.5e-12)
    assert value("2e-15") == pytest.approx(2e-15)
    assert value("3meg") == pytest.approx(3e6)
    with pytest.raises(MeasureError):
        value("4.7x15")


def test_continuation_lines_join():
    name, ports, elements = subcircuit(TOP, "kadlim_top")
    assert ports == ["vss", "inp", "out"]
    assert elements[2] == ["Xs7", "vss", "tail", "out", "cell"]


def test_route_is_what_the_cells_do_not_hold():
    top = subcircuit(TOP, "kadlim_top")[1:]
    flat = subcircuit(FLAT, "kadlim_top")[1:]
    routes = route_capacitance(top, flat, {"cell": subcircuit(LEAF)[1:]})
    # mid: 1 + 7 + 1 in the flat, 4 from the first cell's b and 3 from the second's a
    assert routes["mid"] == pytest.approx(2e-15)
    assert routes["out"] == pytest.approx(1.5e-15)
    assert routes["inp"] == pytest.approx(0.75e-15)


def test_worst_ratio_is_found_in_either_order():
    rows, worst, _, _ = report(TOP, FLAT, [LEAF])
    assert worst == pytest.approx(0.75)
    swapped = TOP.replace("Cwmid mid vss 5f", "Cwmid mid vss 1f")
    _, worst, _, _ = report(swapped, FLAT, [LEAF])
    assert worst == pytest.approx(2.0)
    assert any(row.startswith("| mid | 1.0 | 2.0 | 2.00") for row in report(swapped, FLAT, [LEAF])[0])


def test_coupling_counts_only_the_last_stages():
    top = subcircuit(TOP, "kadlim_top")[2]
    flat = subcircuit(FLAT, "kadlim_top")[2]
    found = coupling(flat, last_stage_nets(top), {"inp"})
    assert found == [("xs7_inner", "inp", pytest.approx(0.25e-15))]
    _, _, _, total = report(TOP, FLAT, [LEAF])
    assert total["inp"] == pytest.approx(0.25e-15)


def test_a_net_missing_from_the_flat_extraction_fails():
    with pytest.raises(MeasureError, match="missing"):
        report(TOP, FLAT.replace("mid", "middle"), [LEAF])


def test_a_cell_without_extraction_fails():
    with pytest.raises(MeasureError, match="no extraction"):
        report(TOP.replace("tail cell", "tail other"), FLAT, [LEAF])


def test_a_cut_netlist_fails():
    with pytest.raises(MeasureError, match="no complete"):
        report(TOP, FLAT.replace(".ends", ""), [LEAF])
