import pytest

from flurx.saturation import (DeviceOff, Exclusion, checked_devices, idle_devices, read_cells, read_exclusions,
                              shorted_devices, smallest_margin, unused_exclusions)
from flurx.wrdata import DataError, read_show

PARAMETERS = ("ids", "vds", "vdss")


def device(ids, vds, vdss):
    return {"ids": ids, "vds": vds, "vdss": vdss}


def test_real_dumps_at_both_common_modes(cases):
    exclusions = read_exclusions(cases / "op_devices.sp")
    low = smallest_margin(read_show(cases / "op_cm075.txt", PARAMETERS), exclusions)
    high = smallest_margin(read_show(cases / "op_cm085.txt", PARAMETERS), exclusions)
    assert low.instance == "n.xmdiode.nsg13_lv_pmos"
    assert low.margin == pytest.approx(0.573291 - 0.198391)
    assert high.instance == "n.xmamp.nsg13_lv_nmos"
    assert high.margin == pytest.approx(0.561459 - 0.324642)


def test_exclusion_lines(cases, tmp_path):
    assert read_exclusions(cases / "op_devices.sp") == [
        Exclusion("n.xmoff.*", "switch held off on purpose")]
    deck = tmp_path / "run.sp"
    deck.write_text("title\n* saturation exclude: n.xdut.xdac.xs*\n")
    with pytest.raises(DataError, match="no reason"):
        read_exclusions(deck)
    with pytest.raises(DataError, match="no such file"):
        read_exclusions(tmp_path / "missing.sp")


@pytest.mark.parametrize("first, second", [((0.30, 0.10), (0.25, 0.20)),
                                           ((0.25, 0.20), (0.30, 0.10))])
def test_smallest_in_either_order(first, second):
    devices = {"n.a.nsg13_lv_nmos": device(1e-4, *first),
               "n.b.nsg13_lv_nmos": device(1e-4, *second)}
    margin = smallest_margin(devices, [])
    assert margin.margin == pytest.approx(0.05)
    assert margin.instance == ("n.a.nsg13_lv_nmos" if first[1] == 0.20 else "n.b.nsg13_lv_nmos")


def test_pmos_signs_and_negative_margin():
    devices = {"n.p.nsg13_lv_pmos": device(-2e-5, -0.15, -0.21),
               "n.n.nsg13_lv_nmos": device(5e-5, 0.40, 0.20)}
    margin = smallest_margin(devices, [])
    assert margin.instance == "n.p.nsg13_lv_pmos"
    assert margin.margin == pytest.approx(-0.06)


def test_off_device_fails_unless_excluded():
    devices = {"n.xdut.xdac.xsa1.nsg13_lv_nmos": device(3e-12, 0.01, 0.05),
               "n.xdut.xm1.nsg13_lv_nmos": device(1e-4, 0.4, 0.2)}
    with pytest.raises(DeviceOff, match="xsa1"):
        smallest_margin(devices, [])
    excluded = [Exclusion("n.xdut.xdac.xs*", "off switch")]
    assert smallest_margin(devices, excluded).instance == "n.xdut.xm1.nsg13_lv_nmos"


def test_excluded_device_does_not_set_margin():
    devices = {"n.xdut.xinv.xmp.nsg13_lv_pmos": device(1e-5, 0.0001, 0.1),
               "n.xdut.xm1.nsg13_lv_nmos": device(1e-4, 0.4, 0.2)}
    excluded = [Exclusion("n.xdut.xinv.*", "static driver in triode")]
    assert smallest_margin(devices, excluded).margin == pytest.approx(0.2)
    assert unused_exclusions(devices, excluded + [Exclusion("n.nothing*", "x")]) == [
        Exclusion("n.nothing*", "x")]


def test_everything_excluded_fails():
    devices = {"n.a.nsg13_lv_nmos": device(1e-4, 0.4, 0.2)}
    with pytest.raises(DataError, match="every device"):
        smallest_margin(devices, [Exclusion("n.*", "all")])


def test_pattern_on_either_path():
    devices = {"n.xdut.xdac.xswitchp3.nsg13_lv_nmos": device(0.0, 0.01, 0.05),
               "n.xdut.xm1.nsg13_lv_nmos": device(1e-4, 0.4, 0.2)}
    for pattern in ("xdut.xdac.*switch*", "n.xdut.xdac.*", "*.xswitchp3.*"):
        margin = smallest_margin(devices, [Exclusion(pattern, "off switch")])
        assert margin.instance == "n.xdut.xm1.nsg13_lv_nmos"
    with pytest.raises(DeviceOff):
        smallest_margin(devices, [Exclusion("xdac.*", "not anchored at the top")])


# margins over one cell, with shorted dummies

CELL_PARAMETERS = ("ids", "vds", "vdss", "vgs")


def biased(ids, vds, vdss, vgs):
    return {"ids": ids, "vds": vds, "vdss": vdss, "vgs": vgs}


def test_real_dumps_over_one_cell(cases):
    deck = cases / "op_cell.sp"
    exclusions, cells = read_exclusions(deck), read_cells(deck)
    assert cells == [Exclusion("n.xcore.*", "the drawn core")]
    for dump, margin in (("op_cell_cm075.txt", 0.802228 - 0.268779),
                         ("op_cell_cm085.txt", 0.561459 - 0.324642)):
        devices = read_show(cases / dump, CELL_PARAMETERS)
        smallest = smallest_margin(devices, exclusions, cells)
        assert smallest.instance == "n.xcore.xmamp.nsg13_lv_nmos"
        assert smallest.margin == pytest.approx(margin)
        assert shorted_devices(devices) == ["n.xcore.xmdummy.nsg13_lv_nmos"]
        assert list(checked_devices(devices, exclusions, cells)) == ["n.xcore.xmamp.nsg13_lv_nmos"]


def test_device_outside_the_cell_fails(cases):
    devices = read_show(cases / "op_cell_cm075.txt", CELL_PARAMETERS)
    with pytest.raises(DataError, match="outside n.xcore.* and not excluded: n.xbias.xmdiode"):
        smallest_margin(devices, [], read_cells(cases / "op_cell.sp"))


def test_cell_with_no_device_fails():
    devices = {"n.xbias.xm1.nsg13_lv_nmos": biased(1e-4, 0.4, 0.2, 0.5),
               "n.xstage1.x7.nsg13_lv_nmos": biased(0.0, 0.0, 0.1, 0.0)}
    cells = [Exclusion("n.xstage1.*", "core")]
    with pytest.raises(DataError, match="no device of n.xstage1.* to check"):
        smallest_margin(devices, [Exclusion("n.xbias.*", "bias")], cells)
    with pytest.raises(DataError, match="outside"):
        smallest_margin(devices, [], [Exclusion("n.xstage2.*", "a cell that is not there")])


@pytest.mark.parametrize("first, second", [((0.30, 0.10), (0.25, 0.20)),
                                           ((0.25, 0.20), (0.30, 0.10))])
def test_smallest_in_one_cell_either_order(first, second):
    devices = {"n.xstage1.x1.nsg13_lv_nmos": biased(1e-4, *first, 0.5),
               "n.xstage1.x2.nsg13_lv_nmos": biased(1e-4, *second, 0.5),
               "n.xbias.xm1.nsg13_lv_nmos": biased(1e-4, 0.11, 0.10, 0.5)}
    margin = smallest_margin(devices, [Exclusion("n.xbias.*", "bias")],
                             [Exclusion("n.xstage1.*", "core")])
    assert margin.margin == pytest.approx(0.05)
    assert margin.instance == ("n.xstage1.x1.nsg13_lv_nmos" if first[1] == 0.20
                               else "n.xstage1.x2.nsg13_lv_nmos")


def test_only_a_fully_shorted_device_is_left_out():
    dummy = biased(0.0, 0.0, 0.12, 0.0)
    devices = {"n.xstage1.x1.nsg13_lv_nmos": biased(1e-4, 0.4, 0.2, 0.5),
               "n.xstage1.x2.nsg13_lv_nmos": dummy}
    assert smallest_margin(devices, []).margin == pytest.approx(0.2)

    # drain on source but gate driven: a device in triode, which must set the margin
    devices["n.xstage1.x2.nsg13_lv_nmos"] = biased(2e-5, 0.0, 0.12, 0.6)
    assert smallest_margin(devices, []).margin == pytest.approx(-0.12)

    # without vgs in the dump nothing counts as shorted
    devices["n.xstage1.x2.nsg13_lv_nmos"] = {"ids": 0.0, "vds": 0.0, "vdss": 0.12}
    with pytest.raises(DeviceOff, match="x2"):
        smallest_margin(devices, [])


def test_cell_line_needs_a_reason(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n* saturation cell: n.xstage1.*\n")
    with pytest.raises(DataError, match="gives no reason"):
        read_cells(deck)
    with pytest.raises(DataError, match="no such file"):
        read_cells(tmp_path / "missing.sp")


IDLE = [Exclusion("n.xdut.xdac.*", "switches and drivers of the extracted DAC", idle=True)]


def test_idle_pattern_leaves_out_only_devices_without_current():
    devices = {"n.xdut.xdac.x3.nsg13_lv_nmos": device(2e-12, 0.0, 0.05),
               "n.xdut.xdac.x7.nsg13_lv_nmos": device(5e-6, 0.30, 0.10),
               "n.xdut.xm1.nsg13_lv_nmos": device(1e-4, 0.40, 0.10)}
    margin = smallest_margin(devices, IDLE)
    assert margin.instance == "n.xdut.xdac.x7.nsg13_lv_nmos"
    assert margin.margin == pytest.approx(0.20)
    assert idle_devices(devices, IDLE) == ["n.xdut.xdac.x3.nsg13_lv_nmos"]


@pytest.mark.parametrize("first, second", [((5e-6, 0.12, 0.10), (3e-12, 0.0, 0.05)),
                                           ((3e-12, 0.0, 0.05), (5e-6, 0.12, 0.10))])
def test_conducting_device_under_an_idle_pattern_sets_the_margin_either_order(first, second):
    devices = {"n.xdut.xdac.x1.nsg13_lv_nmos": device(*first),
               "n.xdut.xdac.x2.nsg13_lv_nmos": device(*second),
               "n.xdut.xm1.nsg13_lv_nmos": device(1e-4, 0.40, 0.10)}
    margin = smallest_margin(devices, IDLE)
    assert margin.margin == pytest.approx(0.02)
    assert margin.instance == ("n.xdut.xdac.x1.nsg13_lv_nmos" if first[0] > 1e-6
                               else "n.xdut.xdac.x2.nsg13_lv_nmos")


def test_off_device_outside_an_idle_pattern_still_fails():
    devices = {"n.xdut.xm2.nsg13_lv_nmos": device(3e-12, 0.0, 0.05),
               "n.xdut.xm1.nsg13_lv_nmos": device(1e-4, 0.40, 0.10)}
    with pytest.raises(DeviceOff, match="xm2"):
        smallest_margin(devices, IDLE)


def test_idle_lines(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n* saturation idle: n.xdut.xdac.*  switches and drivers\n"
                    "* saturation exclude: n.xload.*  bench load\n")
    assert read_exclusions(deck) == [Exclusion("n.xdut.xdac.*", "switches and drivers", True),
                                     Exclusion("n.xload.*", "bench load", False)]
    deck.write_text("title\n* saturation idle: n.xdut.xdac.*\n")
    with pytest.raises(DataError, match="no reason"):
        read_exclusions(deck)
