"""Device map of the macro: hierarchical and extracted netlists name the same nets."""
from pathlib import Path

import pytest

from diasquare import devices

CASES = Path(__file__).parent / "cases"


def devices_of(case):
    return devices.flatten(devices.read_subckts((CASES / case).read_text()))


def test_hierarchy_names_nets_in_the_top_scope():
    found = devices_of("devices_hier.spice")
    assert found["xdut.xcore.xgp.xmla"] == ("sky130_fd_pr__pfet_01v8_lvt", ["xcore_a1", "xcore_a1", "vdd", "vdd"])
    assert found["xdut.xcore.xgp.xmx1"][1] == ["xcore_b1", "xp", "xcore_xgp_tx", "vss"]
    assert found["xdut.xcore.xs1.xm1"][1] == ["xcore_xs1_dp", "xcore_a1", "xcore_xs1_s", "xcore_xs1_s"]
    assert len(found) == 6


def test_extraction_names_the_same_nets():
    hier, flat = devices_of("devices_hier.spice"), devices_of("devices_flat.spice")
    assert flat["xdut.xcore.x3"][1] == hier["xdut.xcore.xs1.xm1"][1]
    assert flat["xdut.xcore.x1"][1] == hier["xdut.xcore.xgp.xmx1"][1]


@pytest.mark.parametrize("case, path, part", [
    ("devices_hier.spice", "xdut.xcore.xgp.xmla", "gm1"),
    ("devices_hier.spice", "xdut.xcore.xgp.xmtx", "gm1"),
    ("devices_hier.spice", "xdut.xcore.xs1.xra", "squarer1"),
    ("devices_hier.spice", "xdut.xcore.xs1.xmt", "squarer1"),
    ("devices_flat.spice", "xdut.xcore.x0", "gm1"),
    ("devices_flat.spice", "xdut.xcore.x2", "gm1"),
    ("devices_flat.spice", "xdut.xcore.x4", "squarer1"),
    ("devices_flat.spice", "xdut.xcore.x5", "squarer1"),
    ("devices_flat.spice", "xdut.xcore.x6", "squarer1"),
    ("devices_flat.spice", "xdut.xcore.x7", "dummy"),
])
def test_blocks(case, path, part):
    found = devices_of(case)
    assert devices.block(path, *found[path]) == part


def test_lookup_takes_names_that_show_cut_short():
    found = devices_of("devices_hier.spice")
    assert devices.lookup("m.xdut.xcore.xgp.xmla", found) == "xdut.xcore.xgp.xmla"
    assert devices.lookup("m.xdut.xcore.xs1.xm1.", found) == "xdut.xcore.xs1.xm1"
    assert devices.lookup("m.xdut.xcore.xs1.xmt.msky130_fd_pr__nfet_01v8_lvt", found) == "xdut.xcore.xs1.xmt"


def test_lookup_refuses_an_ambiguous_or_unknown_name():
    found = devices_of("devices_hier.spice")
    with pytest.raises(devices.NetlistError):
        devices.lookup("m.xdut.xcore.xgp.xm", found)
    with pytest.raises(devices.NetlistError):
        devices.lookup("m.xdut.xcore.xgp.xmlb", found)
    with pytest.raises(devices.NetlistError):
        devices.lookup("m.xbench.xm1", found)


def test_garbled_netlists_fail():
    with pytest.raises(devices.NetlistError):
        devices.flatten(devices.read_subckts(".subckt core a b\nxg a b c gm\n.ends\n.subckt gm a b\n.ends\n"), "core")
    with pytest.raises(devices.NetlistError):
        devices.flatten(devices.read_subckts(".subckt core a b\nm1\n.ends\n"), "core")
    with pytest.raises(devices.NetlistError):
        devices.flatten(devices.read_subckts("* empty\n"))


def test_show_tables_are_read_device_by_device():
    got = devices.show_values((CASES / "show_table.log").read_text())
    assert got["m.xdut.xcore.x1.ms"] == {"vds": 0.837164, "vdsat": 0.167941, "id": 6.99612e-05}
    assert got["m.xdut.xcore.x2.ms"]["vds"] == -0.2
    assert got["r.xdut.xbias.xrx.rbo"] == {"i": -1.9e-06}


def test_a_short_show_row_fails():
    text = (CASES / "show_table.log").read_text().replace("-0.2", "")
    with pytest.raises(devices.NetlistError):
        devices.show_values(text)
