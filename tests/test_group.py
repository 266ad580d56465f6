"""Grouped legs"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import group  # noqa: E402


def element_lines(text):
    return [line for line in text.splitlines() if line[:1] and line[0].upper() in "NRC"]


def test_every_element_carries_the_multiplier():
    print("group: multiplier on every element line of the copy")
    original = (ROOT / "circuits" / "sst_leg.sp").read_text()
    copy = group.grouped_leg("leg_group")
    assert ".subckt leg_group " in copy and copy.splitlines()[1].endswith(" legs=1")
    assert ".ends leg_group" in copy and "sst_leg" not in copy.replace("* SST unit leg", "")
    lines = element_lines(copy)
    assert len(lines) == len(element_lines(original)) == 193
    assert all("m={legs}" in line.partition(";")[0] for line in lines)


def test_comment_stays_behind_the_multiplier():
    print("group: a device comment stays after m")
    copy = group.grouped_leg("leg_group")
    line = next(line for line in copy.splitlines() if line.startswith("Nsw_p_base "))
    assert line.index("m={legs}") < line.index(";")


def test_groups_follow_leg_map():
    print("group: pre 1 post 5 gives 1, 5 and 18 legs")
    assert group.driver_groups(1, 5) == [((0, 1, 0), 1), ((0, 0, 1), 5), ((1, 0, 0), 18)]
    assert group.driver_groups(0, 0) == [((1, 0, 0), 24)]
    assert group.driver_groups(4, 0) == [((0, 1, 0), 4), ((1, 0, 0), 20)]
    assert group.driver_groups(0, 7) == [((0, 0, 1), 7), ((1, 0, 0), 17)]


def test_grouped_driver_wires_first_leg_selects():
    print("group: grouped driver at (2, 3) has six legs on the first legs' selects")
    text = group.grouped_driver(2, 3)
    legs = [line for line in text.splitlines() if line.startswith("xleg_")]
    assert len(legs) == 6
    assert legs[0].split()[4:7] == ["sm0", "sa0", "sb0"] and legs[0].endswith("legs=2")
    assert legs[2].split()[4:7] == ["sm2", "sa2", "sb2"] and legs[2].endswith("legs=3")
    assert legs[4].split()[4:7] == ["sm5", "sa5", "sb5"] and legs[4].endswith("legs=19")
    assert " txn " in legs[1] and " txp " in legs[0]


@pytest.mark.parametrize("pre, post", [(5, 0), (0, 8), (-1, 0), (1.0, 2), (True, 1)])
def test_codes_out_of_range_fail(pre, post):
    print(f"group: codes ({pre}, {post}) must fail")
    with pytest.raises(group.GroupError):
        group.driver_groups(pre, post)


def test_missing_leg_file_fails(tmp_path):
    print("group: a missing leg file must fail")
    with pytest.raises(OSError):
        group.grouped_leg("leg_group", tmp_path / "absent.sp")


@pytest.mark.parametrize("text", [
    "* no subcircuit\nN1 a b c c nmos_rvt l=20n nfin=1\n",
    ".subckt other a b\nR1 a b 1k\n.ends other\n",
    ".subckt sst_leg a b\nR1 a b 1k\n+ more\n.ends sst_leg\n",
    ".subckt sst_leg a b\nR1 a b 1k m=2\n.ends sst_leg\n",
    ".subckt sst_leg a b\nE1 a b a b 1\n.ends sst_leg\n",
    ".subckt sst_leg a b\nR1 a b 1k\n",
])
def test_garbled_leg_file_fails(tmp_path, text):
    print("group: a garbled leg file must fail")
    path = tmp_path / "sst_leg.sp"
    path.write_text(text)
    with pytest.raises(group.GroupError):
        group.grouped_leg("leg_group", path)


def test_bad_name_fails():
    print("group: a name with a space must fail")
    with pytest.raises(group.GroupError):
        group.grouped_leg("leg group")


def test_doubled_wires_take_the_driver_and_final_mux_loads():
    print("group: doubled wires in hr_mux and on the tx_lane stream nets, none elsewhere")
    circuits = ROOT / "circuits"
    cells = (circuits / "hr_mux.sp").read_text() + (circuits / "ffe_mux.sp").read_text()
    copy, changed = group.doubled_wires(cells)
    assert changed == {"hr_mux"}
    assert copy.count("{0.15f*2*wire_scale}") == 12
    assert "Cwe1 e1 vss {0.15f*wire_scale}" in copy

    lane, changed = group.doubled_wires((ROOT / "circuits" / "tx_lane.sp").read_text())
    assert changed == {"tx_lane"}
    doubled = [line.split()[1] for line in lane.splitlines() if "2*wire_scale" in line]
    assert sorted(doubled) == ["main", "mainb", "post", "postb", "pre", "preb", "txn", "txp"]
    assert "Cw_ck8 ck8 vss {0.15f*wire_scale}" in lane and "Cw_ev ev vss {0.15f*wire_scale}" in lane


def test_doubled_wires_scale_the_distributed_load():
    print("group: the grouped driver's 24-leg stream wire becomes 24*0.15f*2*wire_scale")
    copy, changed = group.doubled_wires(group.grouped_driver(0, 4))
    assert changed == {"driver"}
    assert "Cw_leg_main leg_main vss {24*0.15f*2*wire_scale}" in copy
    assert "Cw_txp txp vss {0.15f*2*wire_scale}" in copy


def test_doubled_wires_leave_other_capacitors():
    print("group: a capacitor without wire_scale and an unchosen subcircuit stay as they are")
    text = (".subckt tap_buf a y vdd vss\nCc a y {2f*cap_scale}\nCw y vss {0.15f*wire_scale}\n"
            ".ends tap_buf\n.subckt ckbuf a y\nCw y vss {0.15f*wire_scale}\n.ends ckbuf\n")
    copy, changed = group.doubled_wires(text)
    assert changed == {"tap_buf"}
    assert "Cc a y {2f*cap_scale}" in copy and "Cw y vss {0.15f*2*wire_scale}" in copy
    assert copy.endswith("Cw y vss {0.15f*wire_scale}\n.ends ckbuf\n")


def test_doubled_wires_fail_on_a_garbled_load():
    print("group: a wire load with one node must fail")
    with pytest.raises(group.GroupError):
        group.doubled_wires(".subckt hr_mux a b\nCw {0.15f*wire_scale}\n.ends hr_mux\n")
