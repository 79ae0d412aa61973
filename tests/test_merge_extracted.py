# Tests of the merged extraction

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import merge_extracted  # noqa: E402

NETLIST = """* cell
.subckt cell A B G VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=10u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=10u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=10u l=0.13u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0
Cw0 A VSS 1e-15
Cw1 A VSS 1e-15
.ends cell
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            params = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (fields[1:5], params)
    return found


def test_parallel_devices_merge_with_their_junctions():
    print("merge: two parallel devices, one of them reversed")
    merged, count_in, count_out = merge_extracted.merge(NETLIST)
    assert (count_in, count_out) == (4, 3)
    nets, params = devices(merged)["X0"]
    assert nets == ["A", "G", "B", "VSS"]
    assert params["m"] == "2"

    # A: 1p and 1p (X1 reversed); B: 3p and 2p; totals over m
    assert float(params["ad"]) == pytest.approx(1e-12)
    assert float(params["as"]) == pytest.approx(2.5e-12)
    assert float(params["pd"]) == pytest.approx(4e-6)
    assert float(params["ps"]) == pytest.approx(7e-6)


def test_default_areas_and_other_sizes_stay_apart():
    print("merge: as=0 and another width are not merged")
    merged, _, _ = merge_extracted.merge(NETLIST)
    found = devices(merged)
    assert "m" not in found["X2"][1] and found["X2"][1]["as"] == "0"
    assert "m" not in found["X3"][1] and found["X3"][1]["w"] == "5u"


def test_every_capacitor_is_kept():
    print("merge: capacitors are copied as they are")
    merged, _, _ = merge_extracted.merge(NETLIST)
    assert merged.count("\nCw") == 2


def test_missing_junction_fails():
    print("merge: an instance without as is refused")
    with pytest.raises(ValueError):
        merge_extracted.merge(NETLIST.replace(" as=3p", ""))


def test_wells_on_known_nets_are_added(tmp_path):
    print("merge: well capacitors go before .ends")
    wells = tmp_path / "wells.sp"
    wells.write_text("* wells\nCwell1 B VSS 12f\n")
    merged, _, _ = merge_extracted.merge(NETLIST)
    added, count = merge_extracted.add_lines(merged, wells)
    assert count == 1
    assert added.index("Cwell1 B VSS 12f") < added.index(".ends")


def test_well_on_unknown_net_fails(tmp_path):
    print("merge: a well capacitor on a net the extraction lacks is refused")
    wells = tmp_path / "wells.sp"
    wells.write_text("Cwell1 vh VSS 12f\n")
    merged, _, _ = merge_extracted.merge(NETLIST)
    with pytest.raises(ValueError):
        merge_extracted.add_lines(merged, wells)


def test_empty_netlist_fails(tmp_path):
    print("merge: a file with no MOS fails")
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell A VSS\n.ends cell\n")
    assert merge_extracted.main(["merge", str(source), str(tmp_path / "out.spice")]) == 1
