import dataclasses
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT, need_ngspice
from flurx import model_bench, model_fit
from test_model_fit import KNOWN

EVENT_WORDS = ("cross", "above", "timer", "transition", "idtmod", "absdelay", "last_crossing",
               "$bound_step", "initial_step", "final_step", "zi_", "@")


def test_model_has_no_events(root):
    text = (root / model_bench.MODEL).read_text().lower()
    found = [word for word in EVENT_WORDS
             if re.search(rf"(?<![\w$]){re.escape(word)}", text)]
    assert not found, f"{model_bench.MODEL} holds {', '.join(found)}"


def test_event_words_are_found(tmp_path):
    for line in ("@(cross(V(a) - 0.5, +1)) n = n + 1;", "y = absdelay(V(a), 1n);",
                 "$bound_step(1p);"):
        text = line.lower()
        assert any(re.search(rf"(?<![\w$]){re.escape(word)}", text) for word in EVENT_WORDS)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed")
    need_ngspice()
    directory = tmp_path_factory.mktemp("model")
    osdi = model_bench.compile_model(ROOT, directory)
    (directory / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    return directory


def run_deck(directory, parameters, body, control, pd=0.0):
    code = [f"Vd{bit} d{bit} 0 {1.2 * level:g}" for bit, level in enumerate(model_fit.CODE_32)]
    lines = ["model check", parameters.model_card("fit"), "Vdd vdd 0 1.2", *code,
             "Vsearch search 0 0", f"Vpd pd 0 {pd:g}", body,
             "N1 inp inn outp outn d0 d1 d2 d3 d4 d5 search pd vdd 0 fit",
             ".control", "set numdgt=12", *control, ".endc", ".end"]
    (directory / "check.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=directory, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\S+) = (\S+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


SOURCES = """\
Vcm cm 0 0.8
Vsp sp cm dc {dc} ac 0.5
Vsn sn cm dc {negative} ac -0.5
Rsp sp inp 50
Rsn sn inn 50
"""


def test_small_signal_gain_follows_the_fit(compiled):
    # no DAC current, so the operating point sits at zero and the loads are at their small-signal values
    parameters = dataclasses.replace(KNOWN, unit=0.0, vos=0.0)
    frequencies = (1e7, 1e8, 1e9, 10 ** 9.5, 1e10)
    control = ["ac dec 10 1e7 1e10", "let gain = (v(outp)-v(outn))/(v(sp)-v(sn))",
               "let gain_re = real(gain)", "let gain_im = imag(gain)"]
    for index, frequency in enumerate(frequencies):
        control += [f"meas ac re{index} find gain_re at={frequency:.12g}",
                    f"meas ac im{index} find gain_im at={frequency:.12g}"]
    control.append("print " + " ".join(f"re{index} im{index}" for index in range(len(frequencies))))
    values = run_deck(compiled, parameters, SOURCES.format(dc=0, negative=0), control)

    p = parameters
    frequency = np.array(frequencies)
    stage1 = model_fit.stage1_response(frequency, p.gm1, p.cgd1, p.rs1, p.l1, p.rp1, p.c1)
    pins = model_fit.pin_ratio(frequency, p.rterm, p.cin + p.cgd1 * (1 + stage1))
    stage2 = p.gm2 * model_fit.lead_lag(frequency, p.fz2, p.fp2) * model_fit.stage2_load(
        frequency, p.r2, p.c2)
    expected = pins * stage1 * stage2
    simulated = np.array([values[f"re{index}"] + 1j * values[f"im{index}"]
                          for index in range(len(frequencies))])
    assert simulated == pytest.approx(expected, rel=2e-3)
    # at 10 MHz the gain is the product of the dc gains, near 98/198 * 1.3 * 3.5
    assert abs(simulated[0]) == pytest.approx(
        p.rterm / (p.rterm + 100) * p.gm1 * p.rs1 * p.rp1 / (p.rs1 + p.rp1) * p.gm2 * p.r2,
        rel=1e-3)


@pytest.mark.parametrize("source", [0.06, -0.1])
def test_dc_levels_follow_the_fit(compiled, source):
    control = ["op", "let mid = v(n1#midp)-v(n1#midn)", "let out = v(outp)-v(outn)",
               "let pins = v(inp)-v(inn)", "let outcm = (v(outp)+v(outn))/2",
               "let midcm = (v(n1#midp)+v(n1#midn))/2",
               "print mid out pins outcm midcm"]
    values = run_deck(compiled, KNOWN, SOURCES.format(dc=source / 2, negative=-source / 2),
                      control)
    p = KNOWN
    assert values["pins"] == pytest.approx(source * p.rterm / (p.rterm + 100), rel=1e-6)
    mid = model_fit.stage1_dc(values["pins"], p.gm1, p.v1, p.vos, p.rs1, p.rp1, p.is1, p.unit)
    assert values["mid"] == pytest.approx(mid, rel=1e-5)
    assert values["out"] == pytest.approx(model_fit.stage2_dc(values["mid"], p), rel=1e-5)
    assert values["outcm"] == pytest.approx(p.vocm, abs=1e-6)
    assert values["midcm"] == pytest.approx(p.vmid, abs=1e-3)


def test_code_pins_steer_the_dac(compiled):
    parameters = dataclasses.replace(KNOWN, vos=0.0)
    control = ["op", "let mid32 = v(n1#midp)-v(n1#midn)", "print mid32",
               "alter vd5 dc=0", "alter vd4 dc=1.2", "alter vd3 dc=1.2", "alter vd2 dc=1.2",
               "alter vd1 dc=1.2", "alter vd0 dc=1.2", "op",
               "let mid31 = v(n1#midp)-v(n1#midn)", "print mid31", "alter vsearch dc=1.2", "op",
               "let search31 = v(n1#midp)-v(n1#midn)", "print search31"]
    body = "Vcm inp 0 0.8\nRshort inp inn 0.001"
    values = run_deck(compiled, parameters, body, control)
    p = parameters
    for name, code, search in (("mid32", 32, 0), ("mid31", 31, 0), ("search31", 31, 1)):
        expected = model_fit.stage1_load_dc(model_fit.dac_current(code, search, p.unit), p.rs1,
                                            p.rp1, p.is1)
        assert values[name] == pytest.approx(expected, rel=1e-3), name
    # one code step is two units, and search takes one unit off
    assert values["mid32"] > values["mid31"] > values["search31"]


# power-down

@pytest.mark.parametrize("pd", [0.0, 1.2])
def test_power_down_sets_the_supply_and_the_outputs(compiled, pd):
    # 100 mV at the pins would drive the outputs apart by about 0.3 V with pd low
    control = ["op", "let drawn = -i(vdd)", "let outp = v(outp)", "let outn = v(outn)",
               "let pins = v(inp)-v(inn)", "print drawn outp outn pins"]
    source = 0.1 * (KNOWN.rterm + 100) / KNOWN.rterm
    values = run_deck(compiled, KNOWN, SOURCES.format(dc=source / 2, negative=-source / 2),
                      control, pd)
    p = KNOWN
    assert values["pins"] == pytest.approx(0.1, rel=1e-6)
    if pd:
        assert values["drawn"] == pytest.approx(p.iddpd, rel=1e-6)
        assert values["outp"] == pytest.approx(p.vopd, abs=1e-6)
        assert values["outn"] == pytest.approx(p.vopd, abs=1e-6)
    else:
        assert values["drawn"] == pytest.approx(p.idd, rel=1e-6)
        mid = model_fit.stage1_dc(0.1, p.gm1, p.v1, p.vos, p.rs1, p.rp1, p.is1, p.unit)
        out = values["outp"] - values["outn"]
        assert out == pytest.approx(model_fit.stage2_dc(mid, p), rel=1e-5)
        assert (values["outp"] + values["outn"]) / 2 == pytest.approx(p.vocm, abs=1e-6)


@pytest.mark.parametrize("pd", [0.0, 1.2])
def test_termination_stays_in_power_down(compiled, pd):
    # 1 mA of ac current from inn to inp at 1 MHz, where cin and cgd1 are megohms;
    # the 1 Gohm resistors only give the pins a dc level
    parameters = dataclasses.replace(KNOWN, rterm=100.0)
    body = "Vcm cm 0 0.8\nRbiasp inp cm 1g\nRbiasn inn cm 1g\nItest inn inp dc 0 ac 1m"
    control = ["ac lin 1 1e6 1e6", "let resistance = mag(v(inp)-v(inn))/1m",
               "let gain = mag(v(outp)-v(outn))/mag(v(inp)-v(inn))", "print resistance gain"]
    values = run_deck(compiled, parameters, body, control, pd)
    assert values["resistance"] == pytest.approx(100.0, rel=1e-4)
    if pd:
        assert values["gain"] < 1e-9
    else:
        assert values["gain"] > 1.0
