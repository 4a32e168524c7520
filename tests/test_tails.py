import pytest

from flurx.tails import (Reference, Tail, device_current, read_reference, read_tails,
                         subcircuit_devices, tail_current)
from flurx.wrdata import DataError

NETLIST = """* a core drawn in fingers, named either way round as an extractor does
.subckt core src gate mid vss
X1 src gate vss vss sg13_lv_nmos w=5u l=0.3u
X2 vss gate src vss sg13_lv_nmos
+ w=5u l=0.3u
X3 src bias vss vss sg13_lv_nmos w=5u l=0.3u
X4 mid gate src vss sg13_lv_nmos w=5u l=0.13u
.ends core
.subckt other src gate vss
X1 src gate vss vss sg13_lv_nmos w=5u l=0.3u
.ends other
"""


def mos(ids):
    return {"ids": ids, "vds": 0.3, "vdss": 0.1, "vgs": 0.5}


def dump(first=1.0e-4, second=2.0e-4):
    return {"n.xdut.xcore.x1.nsg13_lv_nmos": mos(first),
            "n.xdut.xcore.x2.nsg13_lv_nmos": mos(second),
            "n.xdut.xcore.x3.nsg13_lv_nmos": mos(5e-4),
            "n.xdut.xcore.x4.nsg13_lv_nmos": mos(7e-4),
            "n.xdut.xother.x1.nsg13_lv_nmos": mos(9e-4),
            "n.xdut.xbias.xmref.nsg13_lv_nmos": mos(5e-5)}


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return path


TAIL = Tail("tail_ma", "xdut.xcore", "core", "src", "gate", "vss")


@pytest.mark.parametrize("first, second", [(1.0e-4, 2.0e-4), (2.0e-4, 1.0e-4)])
def test_fingers_either_way_round_add_up(netlist, first, second):
    current, count = tail_current(dump(first, second), netlist, TAIL)
    assert count == 2
    assert current == pytest.approx(3.0e-4)


def test_fingers_on_other_nets_or_cells_stay_out(netlist):
    current, _ = tail_current(dump(), netlist, Tail("t", "xdut.xother", "other", "src", "gate", "vss"))
    assert current == pytest.approx(9e-4)
    with pytest.raises(DataError, match="no device of core on src, bias2, vss"):
        tail_current(dump(), netlist, Tail("t", "xdut.xcore", "core", "src", "bias2", "vss"))


def test_missing_device_or_netlist_fails(netlist, tmp_path):
    devices = dump()
    del devices["n.xdut.xcore.x2.nsg13_lv_nmos"]
    with pytest.raises(DataError, match="0 devices under xdut.xcore.x2"):
        tail_current(devices, netlist, TAIL)
    with pytest.raises(DataError, match="no such file"):
        tail_current(dump(), tmp_path / "gone.spice", TAIL)
    with pytest.raises(DataError, match="no subcircuit stage1"):
        subcircuit_devices(netlist, "stage1")


def test_reference_device_is_one_device(netlist):
    assert device_current(dump(), "xdut.xbias.xmref") == pytest.approx(5e-5)
    with pytest.raises(DataError, match="0 devices under xdut.xbias.xmp1"):
        device_current(dump(), "xdut.xbias.xmp1")


def test_deck_lines(tmp_path):
    deck = tmp_path / "op.sp"
    deck.write_text("title\n"
                    "* tail current: stage1_tail_ma xdut.xstage1 stage1 srcp tailgate vss\n"
                    "* tail reference: xdut.xbias.xmref 50e-6\n")
    assert read_tails(deck) == [Tail("stage1_tail_ma", "xdut.xstage1", "stage1", "srcp", "tailgate", "vss")]
    assert read_reference(deck) == Reference("xdut.xbias.xmref", 50e-6)

    deck.write_text("title\n* tail current: stage1_tail_ma xdut.xstage1 srcp tailgate vss\n")
    with pytest.raises(DataError, match="needs figure"):
        read_tails(deck)
    with pytest.raises(DataError, match="needs one line"):
        read_reference(deck)
    deck.write_text("title\n* tail reference: xdut.xbias.xmref fifty\n")
    with pytest.raises(DataError, match="not a current"):
        read_reference(deck)
    with pytest.raises(DataError, match="no such file"):
        read_tails(tmp_path / "gone.sp")
