import math
import os
import subprocess
import sys
import textwrap

import numpy as np
import pytest

from conftest import run_bench_command, write_wrdata
from flurx import model_bench, model_fit, pam4
from flurx.wrdata import DataError
from test_model_fit import KNOWN, synthetic_supply

UI = pam4.UNIT_INTERVAL
PIN_LEVELS = [-0.075, -0.025, 0.025, 0.075]


# gain

def one_pole(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole)


def grid(points_per_decade=50):
    return np.logspace(7, math.log10(2e10), round(math.log10(2e10 / 1e7) * points_per_decade) + 1)


def test_gain_of_a_known_response():
    frequency = grid()
    response = one_pole(frequency, 4.0, 2e9)
    expected = 20 * math.log10(4 / math.sqrt(1 + 0.25))
    assert model_bench.gain_db(frequency, response, 1e9) == pytest.approx(expected, abs=1e-3)
    # between grid points the log-frequency interpolation stays within a millidecibel
    assert model_bench.gain_db(frequency, response, 1.37e9) == pytest.approx(
        20 * math.log10(abs(one_pole(1.37e9, 4.0, 2e9))), abs=1e-3)
    with pytest.raises(DataError, match="outside"):
        model_bench.gain_db(frequency, response, 5e10)


def write_responses(directory, frequency, model_gain, transistor_gain):
    """One-pole ac records at 3 GHz of the model and the transistors."""
    records = ((model_bench.MODEL_AC, model_gain), (model_bench.TRANSISTOR_AC, transistor_gain))
    for name, gain in records:
        response = one_pole(frequency, gain, 3e9)
        write_wrdata(directory / name, {"frequency": frequency, "gain_re": response.real,
                                        "gain_im": response.imag})


def test_gain_error_has_the_sign_of_the_model(tmp_path):
    frequency = grid()
    write_responses(tmp_path, frequency, 2.2, 2.0)
    model = model_bench.read_response(tmp_path / model_bench.MODEL_AC)
    transistors = model_bench.read_response(tmp_path / model_bench.TRANSISTOR_AC)
    error = model_bench.gain_db(*model, 1e9) - model_bench.gain_db(*transistors, 1e9)
    assert error == pytest.approx(20 * math.log10(1.1), abs=1e-6)


def test_garbled_response_fails(tmp_path):
    path = tmp_path / "gain.dat"
    with pytest.raises(DataError, match="no such file"):
        model_bench.read_response(path)
    write_wrdata(path, {"frequency": [1e7, 1e9, 1e8], "gain_re": [1, 1, 1], "gain_im": [0, 0, 0]})
    with pytest.raises(DataError, match="does not increase"):
        model_bench.read_response(path)
    write_wrdata(path, {"frequency": [1e7, 1e9], "gain_re": [1, math.nan], "gain_im": [0, 0]})
    with pytest.raises(DataError, match="NaN"):
        model_bench.read_response(path)
    path.write_text("frequency gain_re gain_im\n1e7 1 0\n1e9 1\n")
    with pytest.raises(DataError, match="fields"):
        model_bench.read_response(path)
    write_wrdata(path, {"frequency": [1e7, 1e9], "gain": [1, 1]})
    with pytest.raises(DataError, match="missing column"):
        model_bench.read_response(path)


# level separation mismatch ratio

def four_levels(pattern, levels, delay, step=5e-12):
    times, values = pam4.waveform(pattern)
    moved = np.interp(values, PIN_LEVELS, levels)
    time = np.arange(0, pam4.stop_time(pattern) + delay, step)
    return time, np.interp(time - delay, times, moved)


@pytest.mark.parametrize("pattern", [pam4.PRBS7, pam4.PRBS13])
@pytest.mark.parametrize("levels, expected", [
    ([-0.3, -0.1, 0.1, 0.3], 1.0),
    # the middle levels sit 0.11 and 0.09 from the mid-point of 0.62 V outer levels
    ([-0.32, -0.12, 0.08, 0.3], 3 * 0.09 / 0.31),
    ([-0.3, -0.08, 0.12, 0.32], 3 * 0.09 / 0.31),
    ([-0.3, -0.1, 0.05, 0.3], 3 * 0.05 / 0.3),
])
def test_rlm_of_known_levels(pattern, levels, expected):
    time, record = four_levels(pattern, levels, 1.3 * UI)
    rlm, delay, eyes = model_bench.record_rlm(time, record, pattern)
    assert rlm == pytest.approx(expected, abs=1e-9)
    assert 1.3 * UI + pam4.EDGE <= delay <= 2.3 * UI


def test_rlm_needs_the_whole_record():
    time, record = four_levels(pam4.PRBS13, PIN_LEVELS, 0.0)
    with pytest.raises(DataError, match="record ends"):
        model_bench.record_rlm(time[:len(time) // 2], record[:len(time) // 2], pam4.PRBS13)


def test_coarse_record_fails(tmp_path):
    time = np.arange(0, 30e-9, 20e-12)
    write_wrdata(tmp_path / "coarse.dat", {"time": time, "prbs7": np.zeros_like(time)})
    with pytest.raises(DataError, match="too coarse"):
        model_bench.read_record(tmp_path / "coarse.dat", "prbs7")
    with pytest.raises(DataError, match="no such file"):
        model_bench.read_record(tmp_path / "missing.dat", "prbs7")


def test_measure_reads_every_record(tmp_path):
    frequency = grid()
    write_responses(tmp_path, frequency, 2.0, 2.0)
    step = 10e-12
    time, long_record = four_levels(pam4.PRBS13, [-0.3, -0.1, 0.05, 0.3], 0.5 * UI, step)
    short = four_levels(pam4.PRBS7, [-0.3, -0.1, 0.1, 0.3], 0.5 * UI, step)[1]
    prbs7 = np.concatenate([short, np.full(len(time) - len(short), short[-1])])
    write_wrdata(tmp_path / model_bench.MODEL_PAM4, {"time": time, "prbs13": long_record,
                                                     "prbs7": prbs7})
    short_time, short = four_levels(pam4.PRBS7, [-0.32, -0.12, 0.08, 0.3], 0.5 * UI, step)
    write_wrdata(tmp_path / model_bench.TRANSISTOR_PAM4, {"time": short_time, "prbs7": short})

    quality = model_fit.FitQuality(0, 0, 0, 0, 0)
    figures, notes = model_bench.measure(tmp_path, KNOWN, quality, synthetic_supply(KNOWN),
                                         MODEL_SUPPLY)
    assert figures["gain_err_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["rlm"] == pytest.approx(0.5)
    prbs7_note = next(note for note in notes if note.startswith("PRBS7"))
    assert f"model {1.0:.4f}, transistors {3 * 0.09 / 0.31:.4f}" in prbs7_note
    assert any(note.startswith("fitted: rterm=98 ") for note in notes)

    (tmp_path / model_bench.TRANSISTOR_PAM4).unlink()
    assert any(note.startswith("supply current with pd high") for note in notes)
    with pytest.raises(DataError, match="no such file"):
        model_bench.measure(tmp_path, KNOWN, quality, synthetic_supply(KNOWN), MODEL_SUPPLY)


# power-down figures

MODEL_SUPPLY = {"i(vddawake)": -8.8e-3, "i(vddasleep)": -2.4e-6, "v(outpasleep)": 1.1875,
                "v(outnasleep)": 1.1925}


def test_supply_notes_put_model_and_transistors_side_by_side():
    runs = synthetic_supply(KNOWN)
    notes = model_bench.supply_notes(runs, MODEL_SUPPLY)
    assert notes == [
        "supply current with pd low: model 8.8000 mA, transistors 8.9000 mA",
        "supply current with pd high: model 2.4 uA, transistors 2.5 uA",
        "outp and outn with pd high: model 1.1875 and 1.1925 V, transistors 1.1901 and 1.1899 V",
    ]
    runs.transient_fallbacks = 1
    assert model_bench.supply_notes(runs, MODEL_SUPPLY)[-1].startswith("1 of the transistors'")
    with pytest.raises(DataError, match="i\\(vddasleep\\) is nan"):
        model_bench.supply_notes(runs, {**MODEL_SUPPLY, "i(vddasleep)": math.nan})


# decks

def test_decks_hold_the_fixture_sources_and_model(root, tmp_path):
    text = model_bench.transistor_ac_deck("* header", "* cells", root)
    assert text.startswith("flurx model bench: whole amplifier, ac\n* header\n* cells\n")
    assert f".include {root.resolve() / 'benches/fixture.spice'}" in text
    assert "Vsp sp cm_sp dc 0 ac 0.5" in text and "Rsn sn inn 50" in text
    assert text.endswith(".end\n")

    text = model_bench.transistor_pam4_deck("* header", "* cells", root)
    assert "Xsource sp sn pam4_source" in text and "ac 0.5" not in text

    text = model_bench.model_deck(KNOWN, 1.14, root, tmp_path / "prbs13.spice")
    assert KNOWN.model_card(model_bench.MODEL_CARD) in text
    assert "Vd5 d5 0 1.14" in text and "Vd4 d4 0 0" in text and "Vpd pd 0 0" in text
    instances = [line.split() for line in text.splitlines() if line.startswith("N")]
    assert len(instances) == 5
    assert all(words[-1] == model_bench.MODEL_CARD and len(words) == 16 for words in instances)
    # the signal copies and the awake copy have pd low, the asleep copy pd on its own supply
    assert [words[12:15] for words in instances] == [
        ["pd", "vdd", "0"], ["pd", "vdd", "0"], ["pd", "vdd", "0"],
        ["pd", "vddawake", "0"], ["vddasleep", "vddasleep", "0"]]
    assert "Vddasleep vddasleep 0 1.14" in text


def test_transients_step_finely_enough_for_the_eye():
    assert model_bench.PAM4_STEP <= model_bench.LONGEST_EYE_STEP
    command = model_bench.tran_command(pam4.stop_time(pam4.PRBS13))
    assert command == f"tran 5p {pam4.stop_time(pam4.PRBS13) * 1e9:.6g}n 0 5p"


def test_prbs13_stimulus():
    text = pam4.stimulus_deck(pam4.PRBS13, "pam4_source_prbs13", "written for a test")
    lines = text.splitlines()
    assert lines[0] == "* written for a test"
    assert lines[1].startswith("* PRBS13 PAM4, 5 GBaud, 30 ps edges")
    assert ".subckt pam4_source_prbs13 outp_src outn_src" in lines
    assert lines[-1] == ".ends pam4_source_prbs13"
    assert f"{pam4.stop_time(pam4.PRBS13) * 1e9:g} ns" in text


# the command

def test_missing_compiler_fails(root, tmp_path):
    with pytest.raises(model_bench.BenchError, match="nocompiler is not installed"):
        model_bench.compile_model(root, tmp_path, "nocompiler")


def test_broken_model_fails(tmp_path):
    (tmp_path / "model").mkdir()
    (tmp_path / "model/preamp.va").write_text("module preamp(a); electrical a; analog begin\n")
    with pytest.raises(model_bench.BenchError, match="openvaf failed"):
        model_bench.compile_model(tmp_path, tmp_path)
    assert not (tmp_path / model_bench.OSDI).exists()


FAKE_NGSPICE = textwrap.dedent("""\
    import sys
    mode, ops = sys.argv[1], 0
    print("Circuit: fake")
    for line in sys.stdin:
        command = line.split()
        if not command:
            continue
        print(f"ngspice 1 -> {line.strip()}")
        if command[0] == "echo":
            print(" ".join(command[1:]))
        elif command[0] in ("op", "dc", "ac", "tran"):
            ops += 1
            if mode == "truncate" and ops == 2:
                sys.exit(0)
            print("No. of Data Rows : 1")
        elif command[0] == "print":
            for name in command[1:]:
                print(f"{name} = 1.000000e-03")
        elif command[0] == "quit":
            break
        sys.stdout.flush()
""")


@pytest.fixture
def fake_ngspice(tmp_path):
    script = tmp_path / "fake_ngspice.py"
    script.write_text(FAKE_NGSPICE)
    return script


def project_files(root):
    return {"model/preamp.va": (root / model_bench.MODEL).read_text(),
            "cells/preamp.spice": (root / model_fit.TOP).read_text(),
            "benches/slicer_load.spice": "* slicer\n"}


@pytest.mark.parametrize("mode, message", [
    ("truncate", "ends before marker"),
    # the fake runs every analysis but writes no data
    ("clean", "stage1_dc.dat: no such file"),
])
def test_command_exits_non_zero(tmp_path, root, fake_ngspice, mode, message):
    result = run_bench_command(tmp_path, root, fake_ngspice, mode, "flurx.model_bench",
                               project_files(root))
    assert result.returncode != 0
    assert message in result.stderr
    assert "gain_err_db" not in result.stdout


def test_command_without_environment(root):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "flurx.model_bench"], cwd=root,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_HEADER" in result.stderr
