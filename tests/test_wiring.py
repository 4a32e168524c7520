import pytest

from flurx.wiring import main, net_totals, partners, read_wiring
from flurx.wrdata import DataError

NETLIST = """* two nets and a supply, as signoff writes an extracted cell
.subckt core a b vss
X0 a b vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 a b 2e-15
Cw1 a vss 5f
Cw2 b vss 1.5e-15
Cw3 vss b 0.5e-15
Cpin a vss 100f
.ends core
"""


def write(tmp_path, text=NETLIST):
    path = tmp_path / "core.spice"
    path.write_text(text)
    return path


def test_totals_count_a_coupling_on_both_nets(tmp_path):
    pairs = read_wiring(write(tmp_path))
    totals = net_totals(pairs)
    assert totals["a"] == pytest.approx(7e-15)
    assert totals["b"] == pytest.approx(4e-15)
    assert totals["vss"] == pytest.approx(7e-15)
    assert sum(pairs.values()) == pytest.approx(9e-15)


def test_partners_largest_first_in_either_order(tmp_path):
    pairs = read_wiring(write(tmp_path))
    assert partners(pairs, "b") == [("a", pytest.approx(2e-15)), ("vss", pytest.approx(2e-15))]
    swapped = NETLIST.replace("Cw1 a vss 5f", "Cw1 vss a 1f").replace("Cw0 a b 2e-15", "Cw0 b a 3e-15")
    assert [other for other, _ in partners(read_wiring(write(tmp_path, swapped)), "a")] == ["b", "vss"]


def test_command_prints_figures(tmp_path, capsys):
    assert main([str(write(tmp_path)), "a", "b"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "wiring_fF = 9"
    assert "a_fF = 7" in lines and "b_fF = 4" in lines
    assert "# a: vss 5, b 2" in lines


def test_garbled_and_missing_input_fail(tmp_path, capsys):
    with pytest.raises(DataError, match="not a capacitance"):
        read_wiring(write(tmp_path, NETLIST.replace("5f", "five")))
    with pytest.raises(DataError, match="unparsed"):
        read_wiring(write(tmp_path, NETLIST.replace("Cw2 b vss 1.5e-15", "Cw2 b 1.5e-15")))
    with pytest.raises(DataError, match="no Cw capacitors"):
        read_wiring(write(tmp_path, ".subckt core a\n.ends\n"))
    with pytest.raises(DataError, match="no such file"):
        read_wiring(tmp_path / "gone.spice")
    assert main([str(write(tmp_path)), "midp"]) != 0
    assert "no wiring on midp" in capsys.readouterr().err
