"""Area estimate tests"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import area  # noqa: E402

LEAF = """* leaf
.subckt leaf a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=3 asej={junction_area(3)}
Np y a vdd vdd pmos_rvt l=20n nfin=5 asej={junction_area(5)}
Rtop vdd y {10k*res_scale}
Cload y vss {20f*cap_scale} ; a drawn capacitor
Cw_y y vss {0.15f*wire_scale}
.ends leaf
"""

PARENT = """* parent
.subckt parent a y vdd
+ vss
X1 a m1 vdd vss leaf
X2 m1 m2 vdd vss leaf
X3 m2 m3 vdd vss leaf legs=2
X4 m3 y vdd vss leaf
.ends parent
"""


def test_parent_sums_its_children():
    print("area: four leaves of 8 fins, 10 kohm and 20 fF, wire loads left out")
    cells = area.parse_cells(LEAF + PARENT)
    assert area.totals(cells, "leaf") == (8, pytest.approx(10e3), pytest.approx(20e-15))
    assert area.totals(cells, "parent") == (32, pytest.approx(40e3), pytest.approx(80e-15))
    assert area.count(cells, "parent", "leaf") == 4


def test_areas_by_hand():
    print("area: 100 fins, 25 kohm and 2 fF at 0.01 um2 a fin")
    device, resistor, capacitor = area.areas(100, 25e3, 2e-15, 0.01)
    assert device == pytest.approx(1.0)
    # 500 ohm a square, 0.1 um wide on a 0.2 um pitch is 25 kohm/um2
    assert resistor == pytest.approx(1.0)
    assert capacitor == pytest.approx(1.0)


def test_reference_cell_area_per_fin():
    print("area: a 0.162 by 0.27 um inverter of 3 + 3 fins")
    lef = "MACRO INVx1_ASAP7_75t_R\n  CLASS CORE ;\n  SIZE 0.162 BY 0.27 ;\nEND\n"
    netlist = (".SUBCKT INVx1_ASAP7_75t_R A VDD VSS Y\nMM0 Y A VSS VSS nmos_rvt w=81.0n l=20n "
               "nfin=3\nMM1 Y A VDD VDD pmos_rvt w=81.0n l=20n nfin=3\n.ENDS\n")
    fin_area, fins = area.reference_fin_area(lef, netlist)
    assert fins == 6
    assert fin_area == pytest.approx(0.00729)


def test_units_count_every_fin():
    print("area: a row of 3 two-fin units and a whole 4-fin device give 10 fins")
    cells = area.parse_cells(".subckt row a y vdd vss\n"
                             "Nn y a vss vss nmos_rvt l=20n nfin=2 m=3\n"
                             "Np y a vdd vdd pmos_rvt l=20n nfin=4\n"
                             ".ends row\n")
    assert cells["row"]["fins"] == 10


@pytest.mark.parametrize("line", [
    "Nn y a vss vss nmos_rvt l=20n",
    "Nn y a vss vss nmos_rvt l=20n nfin=2 m=three",
    "Nn y a vss vss nmos_rvt l=20n nfin=2 m=0",
    "Nn y a vss vss nmos_rvt l=20n nfin=2 m=2 m=3",
    "Rtop vdd y 10k",
    "Cload y vss {20f*res_scale}",
    "Bsource y 0 v=1",
])
def test_garbled_element_fails(line):
    print(f"area: {line}")
    with pytest.raises(area.AreaError):
        area.parse_cells(f".subckt bad a y vdd vss\n{line}\n.ends bad\n")


def test_missing_child_fails():
    print("area: a parent whose leaf is not in the netlist")
    cells = area.parse_cells(PARENT)
    with pytest.raises(area.AreaError):
        area.totals(cells, "parent")


def test_missing_reference_cell_fails():
    print("area: a kit without the reference cell")
    with pytest.raises(area.AreaError):
        area.reference_fin_area("MACRO OTHER\n SIZE 1 BY 1 ;\n", ".SUBCKT OTHER\n.ENDS\n")
