"""The .control blocks of the bench decks, run by ngspice on small circuits."""

import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import need_ngspice
from flurx import pam4, post
from flurx.ngspice import spiceinit
from flurx.wrdata import read_show

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

THD_CIRCUIT = """\
thd block on terminated pins, buffered to an RC load, beside stage2 tails held still
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
Vsp sp 0 dc 0.8 ac 0.5 sin(0.8 75m 1g)
Vsn sn 0 dc 0.8 ac -0.5 sin(0.8 -75m 1g)
Rsp sp inp 50
Rsn sn inn 50
Rtermp inp tap 60
Rtermn inn tap 60
Ctap tap 0 1p
Ep bufp 0 inp 0 1
En bufn 0 inn 0 1
Rp bufp outp 100
Rn bufn outn 100
Cp outp 0 0.5p
Cn outn 0 0.5p
.subckt stage2 vdd
Vtailp tailp 0 {tailp}
Vtailn tailn 0 {tailn}
Rtailp tailp 0 1k
Rtailn tailn 0 1k
.ends stage2
.subckt amp
Vdd vdd 0 1.2
Xstage2 vdd stage2
.ends amp
Xdut amp
"""

PAM4_CIRCUIT = """\
pam4 block on a terminated line
.include {root}/benches/pam4_stimulus.spice
Xsource sp sn pam4_source
Rsp sp outp 50
Rsn sn outn 50
Rtermp outp tap 50
Rtermn outn tap 50
Ctap tap 0 1p
Cp outp 0 20f
Cn outn 0 20f
"""

STAGE2_AC_CIRCUIT = """\
stage2_ac block on a linear stage of gain 4 with known node capacitances
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
Vcm cm 0 0.7
Vinp drivep cm dc 0 ac 0.5
Vinn driven cm dc 0 ac -0.5
Rsourcep drivep sensep 125
Rsourcen driven sensen 125
Vsensep sensep midp 0
Vsensen sensen midn 0
Cinp midp 0 200f
Cinn midn 0 200f
Vout out 0 0.8
Gp 0 outp midp cm 40m
Gn 0 outn midn cm 40m
Rloadp outp out 100
Rloadn outn out 100
Coutp outp 0 150f
Coutn outn 0 150f
Itestp 0 outp dc 0 ac 0
Itestn 0 outn dc 0 ac 0
Vdd vdd 0 1.2
.subckt pair
Vgate gate 0 0.6
Vdrain drain 0 0.5
Vtail tail 0 0.2
XMinp drain gate tail 0 sg13_lv_nmos w=2u l=0.15u ng=1
XMinn drain gate tail 0 sg13_lv_nmos w=2u l=0.15u ng=1
XMtailp tail gate 0 0 sg13_lv_nmos w=2u l=0.3u ng=1
XMtailn tail gate 0 0 sg13_lv_nmos w=2u l=0.3u ng=1
.ends pair
Xdut pair
.save v(cm) v(midp) v(midn) v(outp) v(outn) i(Vsensep) i(Vdd)
.save @n.xdut.xminp.nsg13_lv_nmos[vds] @n.xdut.xminp.nsg13_lv_nmos[vdss]
.save @n.xdut.xminn.nsg13_lv_nmos[vds] @n.xdut.xminn.nsg13_lv_nmos[vdss]
.save @n.xdut.xmtailp.nsg13_lv_nmos[vds] @n.xdut.xmtailp.nsg13_lv_nmos[vdss]
.save @n.xdut.xmtailn.nsg13_lv_nmos[vds] @n.xdut.xmtailn.nsg13_lv_nmos[vdss]
"""

POWERUP_CIRCUIT = """\
powerup block on dividers named as the preamplifier's nodes
Vdd vdd 0 dc 1.2 pwl(0 0 1n 1.2)
.subckt divider vdd node
Rtop vdd node 1k
Rbottom node 0 1k
Cnode node 0 1p
.ends divider
.subckt pair vdd
Xsrcp vdd srcp divider
Xsrcn vdd srcn divider
Xgate vdd tailgate divider
.ends pair
.subckt tails vdd
Xtailp vdd tailp divider
Xtailn vdd tailn divider
Xgate vdd tailgate divider
.ends tails
.subckt amp vdd
Xstage1 vdd pair
Xstage2 vdd tails
Xpb1 vdd pb1 divider
Xnbd vdd nbd divider
Xvsw vdd vsw divider
Xvnw vdd vnw divider
Xvpw vdd vpw divider
Rtopp vdd midp 1k
Rbottomp midp 0 2k
Cp midp 0 1p
Rtopn vdd midn 1k
Rbottomn midn 0 2k
Cn midn 0 1p
.ends amp
Xdut vdd amp
Xoutp vdd outp divider
Xoutn vdd outn divider
"""


def control_block(root, bench):
    deck = (root / "benches" / f"{bench}.sp").read_text()
    match = re.search(r"^\.control$.*?^\.endc$", deck, re.MULTILINE | re.DOTALL)
    assert match, f"benches/{bench}.sp has no .control block"
    return match.group(0)


def run_deck(directory, circuit, block, root=None):
    need_ngspice()
    init = spiceinit(PDK_ROOT, root) if root else "set num_threads=1\n"
    (directory / ".spiceinit").write_text(init)
    (directory / "deck.sp").write_text(circuit + block + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=directory, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower()
    return result.stdout


def printed(output, name):
    values = re.findall(rf"^{name}\s+=\s+(\S+)", output, re.MULTILINE)
    assert values, f"no {name} printed"
    return float(values[-1])


@pytest.mark.parametrize("tailp, tailn", [(0.30, 0.45), (0.45, 0.30)])
def test_thd_block(tmp_path, root, tailp, tailn):
    circuit = THD_CIRCUIT.format(pdk=PDK_ROOT, tailp=tailp, tailn=tailn)
    output = run_deck(tmp_path, circuit, control_block(root, "thd"), root)
    figures, _ = post.thd(tmp_path)
    assert figures["thd_db"] < -60

    # 120 ohm of termination against 100 ohm of sources gives 0.545 at the pins,
    # and the sources are scaled so that the pins still see 150 mVppd
    assert printed(output, "pin_ratio") == pytest.approx(120 / 220, rel=1e-3)
    assert printed(output, "pin_mvpp") == pytest.approx(150, rel=2e-3)

    # outn is XMinp's drain and tailp its source, so the higher tail sets the
    # smallest drain-source voltage, whichever side it is on
    record = post.read_transient(tmp_path / "thd.dat", ("v(outp)", "v(outn)"))
    window = (record["time"] >= 5e-9) & (record["time"] <= 9e-9)
    expected = min(record["v(outn)"][window].min() - tailp, record["v(outp)"][window].min() - tailn)
    assert printed(output, "pair_vds_mv") == pytest.approx(expected * 1e3, abs=0.5)
    assert printed(output, "pair_vds_mv") == pytest.approx((0.8 - 0.0375 * 0.954 - 0.45) * 1e3, abs=3)


def test_pam4_block_and_stimulus_levels(tmp_path, root):
    run_deck(tmp_path, PAM4_CIRCUIT.format(root=root), control_block(root, "pam4"))
    figures, _ = post.pam4_eye(tmp_path)
    # the terminated pins carry the stimulus levels, 50 mV apart
    assert figures["eye_mv"] == pytest.approx(50, abs=0.5)
    assert figures["rlm"] == pytest.approx(1, abs=0.01)


def test_pam4_block_runs_long_enough(root):
    stop = re.search(r"^tran \S+ (\S+)n$", control_block(root, "pam4"), re.MULTILINE).group(1)
    assert float(stop) * 1e-9 >= pam4.stop_time()


def test_powerup_block(tmp_path, root):
    run_deck(tmp_path, POWERUP_CIRCUIT, control_block(root, "powerup"))
    figures, notes = post.powerup(tmp_path, 1.2)
    # thirteen 1k over 1k dividers and two 1k over 2k ones from 1.2 V
    assert figures["power_mw"] == pytest.approx(13 * 0.72 + 2 * 0.48, rel=1e-3)
    assert 1 < figures["settle_ns"] < 6
    assert len(notes) == 1 and "settles last" in notes[0]


def test_stage2_ac_block(tmp_path, root):
    circuit = STAGE2_AC_CIRCUIT.format(pdk=PDK_ROOT)
    output = run_deck(tmp_path, circuit, control_block(root, "blocks/stage2_ac"), root)
    assert printed(output, "gain_db") == pytest.approx(20 * math.log10(4), abs=0.01)
    assert printed(output, "cin_ff") == pytest.approx(200, rel=1e-3)
    # the drive is off and the outputs see only their load, so the test
    # current finds the 150 fF and not the input side
    assert printed(output, "cout_ff") == pytest.approx(150, rel=1e-3)


def test_op_block_made_the_committed_dumps(tmp_path, cases, root):
    need_ngspice()
    deck = (cases / "op_devices.sp").read_text()
    assert control_block(root, "op") in deck
    shutil.copy(cases / "op_devices.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text(spiceinit(PDK_ROOT, root))
    subprocess.run(["ngspice", "-b", "op_devices.sp"], cwd=tmp_path, check=True,
                   capture_output=True)
    for dump in ("op_cm075.txt", "op_cm085.txt"):
        parameters = ("ids", "vds", "vdss")
        assert read_show(tmp_path / dump, parameters) == read_show(cases / dump, parameters)
