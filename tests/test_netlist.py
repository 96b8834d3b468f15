# SPICE hierarchy tests

import pytest

import netlist

TOP = """* top
.subckt top g d s
xcore g d s core
xother g d s other
.ends
"""
CORE = """* core, flat as extracted
.subckt core tank_g tank_d vss
X0 vss tank_g tank_d vss sg13_lv_nmos w=10u
+ l=0.13u
X1 tank_d tank_g vss vss sg13_lv_nmos w=10u l=0.13u
X2 tank_d vss tank_g vss sg13_lv_nmos w=10u l=0.13u
X3 vss tank_g tank_d vss sg13_lv_pmos w=10u l=0.13u
X4 vss tank_g tank_d vss cap_cmim w=10u l=10u
.ends
.subckt other a b c
xm1 b a inner c sg13_lv_nmos w=1u l=1u
.ends
"""


def write(tmp_path, *texts):
    paths = []
    for number, text in enumerate(texts):
        path = tmp_path / f"part{number}.spice"
        path.write_text(text)
        paths.append(path)
    return paths


def test_fingers_found_by_their_nets(tmp_path):
    print("netlist: two fingers of the core, either way round, and none of the wrong kind or nets")
    subcircuits = netlist.read_subcircuits(write(tmp_path, TOP, CORE))
    found = netlist.find_devices(subcircuits, "top", "xdut", ["tank_g", "tank_d", "0"], "sg13_lv_nmos", "tank_g", ["tank_d", "0"])
    assert found == ["xdut.xcore.x0", "xdut.xcore.x1"]


def test_first_definition_wins(tmp_path):
    print("netlist: a later schematic of the core does not hide the extracted one")
    schematic = ".subckt core tank_g tank_d vss\nxm1 tank_d tank_g vss vss sg13_lv_nmos w=160u\n.ends\n"
    subcircuits = netlist.read_subcircuits(write(tmp_path, CORE, schematic, TOP))
    found = netlist.find_devices(subcircuits, "top", "xdut", ["g", "d", "0"], "sg13_lv_nmos", "g", ["d", "0"])
    assert len(found) == 2


def test_bad_netlists_fail(tmp_path):
    print("netlist: a missing file, an open subcircuit and a missing top")
    with pytest.raises(netlist.NetlistError):
        netlist.read_subcircuits([tmp_path / "missing.spice"])
    with pytest.raises(netlist.NetlistError):
        netlist.read_subcircuits(write(tmp_path, ".subckt core a b\nX0 a b c sg13_lv_nmos\n"))
    subcircuits = netlist.read_subcircuits(write(tmp_path, CORE))
    with pytest.raises(netlist.NetlistError):
        netlist.find_devices(subcircuits, "top", "xdut", ["g", "d", "0"], "sg13_lv_nmos", "g", ["d", "0"])


def test_pieces_of_a_net_count_as_the_net(tmp_path):
    print("netlist: fingers on the pieces of nets extracted with wire resistance")
    pieces = """.subckt core tank_g tank_d vss
X0 vss__label2xt1 tank_g__label0xt3 tank_d__label1xt2 vss__label2xt0 sg13_lv_nmos w=10u l=0.13u
X1 inner__n4 tank_g__label0xt5 vss__label2xt1 vss sg13_lv_nmos w=10u l=0.13u
Rw0 tank_g tank_g__label0xt3 0.1
.ends
"""
    subcircuits = netlist.read_subcircuits(write(tmp_path, TOP, pieces))
    found = netlist.find_devices(subcircuits, "top", "xdut", ["g", "d", "0"], "sg13_lv_nmos", "g", ["d", "0"])
    assert found == ["xdut.xcore.x0"]
