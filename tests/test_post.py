import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import write_wrdata
from flurx import pam4, post
from test_eye import PIN_LEVELS, output_record


def run_post(monkeypatch, capsys, directory, *arguments, vdd="1.2"):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    status = post.main(list(arguments))
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return status, figures, captured


def differential_file(path, time, differential, common_mode=0.8):
    write_wrdata(path, {"time": time, "v(outp)": common_mode + differential / 2,
                        "v(outn)": common_mode - differential / 2})


def sine_record(stop=13e-9, frequency=1e9, third=0.04):
    time = np.arange(0, stop + 1e-13, 2e-12)
    phase = 2 * np.pi * frequency * time
    return time, 0.3 * np.sin(phase) + 0.3 * third * np.sin(3 * phase + 0.4)


# thd

def test_thd_prints_known_value(monkeypatch, capsys, tmp_path):
    differential_file(tmp_path / "thd.dat", *sine_record())
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "thd")
    assert status == 0
    assert figures["thd_db"] == [pytest.approx(20 * np.log10(0.04), abs=0.02)]


def test_thd_options(monkeypatch, capsys, tmp_path):
    differential_file(tmp_path / "thd.dat", *sine_record(frequency=0.5e9, third=0.1))
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "thd", "--freq", "5e8",
                                  "--periods", "2")
    assert status == 0
    assert figures["thd_db"] == [pytest.approx(-20, abs=0.02)]


def test_thd_missing_file(monkeypatch, capsys, tmp_path):
    status, figures, captured = run_post(monkeypatch, capsys, tmp_path, "thd")
    assert status != 0 and not figures
    assert "thd.dat: no such file" in captured.err


def test_thd_missing_column(monkeypatch, capsys, tmp_path):
    time, differential = sine_record()
    write_wrdata(tmp_path / "thd.dat", {"time": time, "v(outp)": differential})
    status, figures, captured = run_post(monkeypatch, capsys, tmp_path, "thd")
    assert status != 0 and "v(outn)" in captured.err


def test_thd_file_without_time_scale(monkeypatch, capsys, tmp_path):
    time, differential = sine_record()
    write_wrdata(tmp_path / "thd.dat", {"outp": time, "v(outp)": differential,
                                        "v(outn)": -differential})
    status, _, captured = run_post(monkeypatch, capsys, tmp_path, "thd")
    assert status != 0 and "not time" in captured.err


def test_thd_short_record(monkeypatch, capsys, tmp_path):
    differential_file(tmp_path / "thd.dat", *sine_record(stop=3e-9))
    status, _, captured = run_post(monkeypatch, capsys, tmp_path, "thd")
    assert status != 0 and "periods need" in captured.err


# pam4

def test_pam4_eye_and_ratio(monkeypatch, capsys, tmp_path):
    time, output = output_record([-0.24, -0.07, 0.08, 0.25], 1.6 * pam4.UNIT_INTERVAL)
    differential_file(tmp_path / "pam4.dat", time, output)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "pam4")
    assert status == 0
    assert figures["eye_mv"] == [pytest.approx(150)]
    # Vmid 5 mV, ES1 = 75 / 245, ES2 = 75 / 245
    assert figures["rlm"] == [pytest.approx(3 * 75 / 245)]


def test_pam4_closed_eye_is_a_figure(monkeypatch, capsys, tmp_path):
    time, output = output_record(PIN_LEVELS, 0.0)
    differential_file(tmp_path / "pam4.dat", time, -output)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "pam4")
    assert status == 0 and figures["eye_mv"][0] < 0


def test_pam4_coarse_record(monkeypatch, capsys, tmp_path):
    time, output = output_record(PIN_LEVELS, 0.0, step=20e-12)
    differential_file(tmp_path / "pam4.dat", time, output)
    status, _, captured = run_post(monkeypatch, capsys, tmp_path, "pam4")
    assert status != 0 and "too coarse" in captured.err


def test_pam4_truncated_record(monkeypatch, capsys, tmp_path):
    time, output = output_record(PIN_LEVELS, 0.0)
    keep = time < 20e-9
    differential_file(tmp_path / "pam4.dat", time[keep], output[keep])
    status, _, captured = run_post(monkeypatch, capsys, tmp_path, "pam4")
    assert status != 0 and "record ends" in captured.err


# powerup

def powerup_files(directory, late_node_target=0.55, drift=0.0):
    time = np.linspace(0, 40e-9, 8001)
    ramp = np.clip(time / 1e-9, 0, 1)
    fast = 0.8 * (1 - np.exp(-time / 1e-9))
    slow = late_node_target * (1 - np.exp(-time / 3e-9)) + drift * time / 40e-9
    current = -7.5e-3 * ramp
    write_wrdata(directory / "powerup.dat", {"time": time, "v(outp)": fast,
                                             "v(xdut.midp)": slow, "i(vdd)": current})
    write_wrdata(directory / "op.dat", {"vdd": [1.2], "v(outp)": [0.8],
                                        "v(xdut.midp)": [0.55], "i(vdd)": [-7.5e-3]})


def test_powerup_figures(monkeypatch, capsys, tmp_path):
    powerup_files(tmp_path)
    status, figures, captured = run_post(monkeypatch, capsys, tmp_path, "powerup")
    assert status == 0
    assert figures["settle_ns"] == [pytest.approx(3 * np.log(0.55 / 5e-3), abs=0.01)]
    assert figures["power_mw"] == [pytest.approx(9.0)]
    assert "v(xdut.midp) settles last" in captured.out


def test_powerup_uses_signoff_vdd(monkeypatch, capsys, tmp_path):
    powerup_files(tmp_path)
    _, figures, _ = run_post(monkeypatch, capsys, tmp_path, "powerup", vdd="1.14")
    assert figures["power_mw"] == [pytest.approx(7.5 * 1.14)]


def test_powerup_drifting_node_fails(monkeypatch, capsys, tmp_path):
    # ends 30 mV away from its operating point, although nearly flat at the end
    powerup_files(tmp_path, drift=0.03)
    status, figures, captured = run_post(monkeypatch, capsys, tmp_path, "powerup")
    assert status != 0 and not figures
    assert "v(xdut.midp): not settled" in captured.err


def test_powerup_node_missing_from_op(monkeypatch, capsys, tmp_path):
    powerup_files(tmp_path)
    write_wrdata(tmp_path / "op.dat", {"vdd": [1.2], "v(outp)": [0.8]})
    status, _, captured = run_post(monkeypatch, capsys, tmp_path, "powerup")
    assert status != 0 and "v(xdut.midp)" in captured.err


def test_powerup_without_vdd(monkeypatch, capsys, tmp_path):
    powerup_files(tmp_path)
    status, _, captured = run_post(monkeypatch, capsys, tmp_path, "powerup", vdd="")
    assert status != 0 and "SIGNOFF_VDD" in captured.err


def test_powerup_garbled_vdd(monkeypatch, capsys, tmp_path):
    powerup_files(tmp_path)
    status, _, _ = run_post(monkeypatch, capsys, tmp_path, "powerup", vdd="1.2V")
    assert status != 0


# pd

def pd_files(directory, first=("v(outp)", 1e-9), second=("v(xdut.vnw)", 3e-9), falls_at=2e-9,
             drawn=12e-6, rising=False):
    time = np.linspace(0, 32e-9, 6401)
    pd = 1.2 * np.clip((falls_at + 0.1e-9 - time) / 0.1e-9, 0, 1)
    if rising:
        pd = 1.2 - pd
    after = np.clip(time - falls_at - 0.05e-9, 0, None)
    record = {"time": time, "v(pd)": pd}
    targets = {}
    for (node, tau), start, target in zip((first, second), (1.2, 1.2), (0.8, 0.95)):
        record[node] = target + (start - target) * np.exp(-after / tau)
        targets[node] = [target]
    record["i(vdd)"] = np.where(time < falls_at, -drawn, -7.5e-3)
    write_wrdata(directory / "pd.dat", record)
    write_wrdata(directory / "op.dat", {"vdd": [1.2], **targets})


def test_pd_figures(monkeypatch, capsys, tmp_path):
    pd_files(tmp_path)
    status, figures, captured = run_post(monkeypatch, capsys, tmp_path, "pd")
    assert status == 0
    assert figures["pd_current_ua"] == [pytest.approx(12.0)]
    # vnw leaves 0.25 V from its band at pd's half swing and settles with 3 ns
    assert figures["wake_ns"] == [pytest.approx(3 * np.log(0.25 / 5e-3), abs=0.01)]
    assert "v(xdut.vnw) settles last" in captured.out


def test_pd_slowest_node_in_either_order(monkeypatch, capsys, tmp_path):
    pd_files(tmp_path, first=("v(outp)", 3e-9), second=("v(xdut.vnw)", 1e-9))
    _, figures, captured = run_post(monkeypatch, capsys, tmp_path, "pd")
    assert figures["wake_ns"] == [pytest.approx(3 * np.log(0.4 / 5e-3), abs=0.01)]
    assert "v(outp) settles last" in captured.out


def test_pd_wake_counts_from_the_fall(monkeypatch, capsys, tmp_path):
    pd_files(tmp_path, falls_at=6e-9)
    _, figures, _ = run_post(monkeypatch, capsys, tmp_path, "pd")
    assert figures["wake_ns"] == [pytest.approx(3 * np.log(0.25 / 5e-3), abs=0.01)]


def test_pd_rising_edge_fails(monkeypatch, capsys, tmp_path):
    pd_files(tmp_path, rising=True)
    status, figures, captured = run_post(monkeypatch, capsys, tmp_path, "pd")
    assert status != 0 and not figures
    assert "start high and end low" in captured.err


def test_pd_current_not_flat_fails(monkeypatch, capsys, tmp_path):
    pd_files(tmp_path)
    record_path = tmp_path / "pd.dat"
    lines = record_path.read_text().splitlines()
    header, rows = lines[0], [line.split() for line in lines[1:]]
    column = header.split().index("i(vdd)")
    for row in rows:
        if 1.2e-9 < float(row[0]) < 1.5e-9:
            row[column] = "-2e-05"
    record_path.write_text("\n".join([header] + [" ".join(row) for row in rows]) + "\n")
    status, _, captured = run_post(monkeypatch, capsys, tmp_path, "pd")
    assert status != 0 and "not settled in power-down" in captured.err


def test_pd_too_short_before_the_fall(monkeypatch, capsys, tmp_path):
    pd_files(tmp_path, falls_at=0.5e-9)
    status, _, captured = run_post(monkeypatch, capsys, tmp_path, "pd")
    assert status != 0 and "before" in captured.err


def test_pd_node_missing_from_op(monkeypatch, capsys, tmp_path):
    pd_files(tmp_path)
    write_wrdata(tmp_path / "op.dat", {"vdd": [1.2], "v(outp)": [0.8]})
    status, _, captured = run_post(monkeypatch, capsys, tmp_path, "pd")
    assert status != 0 and "v(xdut.vnw)" in captured.err


def test_pd_missing_record(monkeypatch, capsys, tmp_path):
    status, _, captured = run_post(monkeypatch, capsys, tmp_path, "pd")
    assert status != 0 and "pd.dat" in captured.err


def test_pd_unsettled_node_fails(monkeypatch, capsys, tmp_path):
    pd_files(tmp_path, second=("v(xdut.vnw)", 30e-9))
    status, _, captured = run_post(monkeypatch, capsys, tmp_path, "pd")
    assert status != 0 and "v(xdut.vnw): not settled" in captured.err


# op

def op_folder(cases, directory):
    shutil.copy(cases / "op_cm075.txt", directory / "op_cm075.txt")
    shutil.copy(cases / "op_cm085.txt", directory / "op_cm085.txt")
    shutil.copy(cases / "op_devices.sp", directory / "op.sp")
    return str(directory / "op.sp")


def test_op_margins_of_both_points(monkeypatch, capsys, cases, tmp_path):
    deck = op_folder(cases, tmp_path)
    status, figures, captured = run_post(monkeypatch, capsys, tmp_path, "op", "--deck", deck)
    assert status == 0
    assert figures["sat_margin_mv"] == [pytest.approx(374.9), pytest.approx(236.817)]
    assert "# op_cm075.txt: n.xmdiode.nsg13_lv_pmos sets the margin" in captured.out
    assert "# op_cm085.txt: n.xmamp.nsg13_lv_nmos sets the margin" in captured.out


def test_op_device_off_without_exclusion(monkeypatch, capsys, cases, tmp_path):
    deck = op_folder(cases, tmp_path)
    text = (tmp_path / "op.sp").read_text()
    (tmp_path / "op.sp").write_text(text.replace("* saturation exclude:", "* no longer excluded:"))
    status, figures, captured = run_post(monkeypatch, capsys, tmp_path, "op", "--deck", deck)
    assert status != 0 and not figures
    assert "n.xmoff.nsg13_lv_nmos" in captured.err


def cell_folder(cases, directory):
    shutil.copy(cases / "op_cell_cm075.txt", directory / "op_cm075.txt")
    shutil.copy(cases / "op_cell_cm085.txt", directory / "op_cm085.txt")
    shutil.copy(cases / "op_cell.sp", directory / "op.sp")
    return str(directory / "op.sp")


def test_op_over_one_cell(monkeypatch, capsys, cases, tmp_path):
    deck = cell_folder(cases, tmp_path)
    status, figures, captured = run_post(monkeypatch, capsys, tmp_path, "op", "--deck", deck)
    assert status == 0
    assert figures["sat_margin_mv"] == [pytest.approx(533.449), pytest.approx(236.817)]
    assert ("# op_cm075.txt: 1 devices of n.xcore.* checked, 1 shorted left out "
            "(n.xcore.xmdummy.nsg13_lv_nmos)") in captured.out


def test_op_needs_vgs(monkeypatch, capsys, cases, tmp_path):
    deck = cell_folder(cases, tmp_path)
    dump = tmp_path / "op_cm075.txt"
    dump.write_text("".join(line for line in dump.read_text().splitlines(keepends=True)
                            if line.split()[:1] != ["vgs"]))
    status, figures, captured = run_post(monkeypatch, capsys, tmp_path, "op", "--deck", deck)
    assert status != 0 and not figures and "vgs" in captured.err


def test_op_missing_dump(monkeypatch, capsys, cases, tmp_path):
    deck = op_folder(cases, tmp_path)
    (tmp_path / "op_cm085.txt").unlink()
    status, figures, captured = run_post(monkeypatch, capsys, tmp_path, "op", "--deck", deck)
    assert status != 0 and not figures and "op_cm085.txt" in captured.err


def test_op_missing_deck(monkeypatch, capsys, cases, tmp_path):
    op_folder(cases, tmp_path)
    status, _, captured = run_post(monkeypatch, capsys, tmp_path, "op", "--deck",
                                   str(tmp_path / "gone.sp"))
    assert status != 0 and "gone.sp: no such file" in captured.err


def test_op_needs_its_deck(monkeypatch, capsys, cases, tmp_path):
    op_folder(cases, tmp_path)
    status, _, captured = run_post(monkeypatch, capsys, tmp_path, "op")
    assert status != 0 and "--deck" in captured.err


# command line

def test_without_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["thd"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_unknown_bench_exits_non_zero(root):
    result = subprocess.run([sys.executable, "-m", "flurx.post", "ac"], cwd=root,
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_module_runs_from_project_root(root, tmp_path):
    differential_file(tmp_path / "thd.dat", *sine_record())
    result = subprocess.run([sys.executable, "-m", "flurx.post", "thd"], cwd=root,
                            capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0
    assert result.stdout.startswith("thd_db = -27.9")


# code step

def code_step_file(directory, up=5.7e-3, down=-5.7e-3, tau=1e-9):
    time = np.arange(0, 45e-9 + 1e-12, 5e-12)
    rising = up * (1 - np.exp(-np.clip(time - 5e-9, 0, None) / tau))
    falling = up + down * (1 - np.exp(-np.clip(time - 25e-9, 0, None) / (2 * tau)))
    differential_file(directory / "code_step.dat", time, np.where(time < 25e-9, rising, falling))


def test_code_step_figures(monkeypatch, capsys, tmp_path):
    code_step_file(tmp_path)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "code_step")
    assert status == 0
    assert figures["lsb_out_mv"] == pytest.approx([5.7, 5.7], rel=2e-3)
    assert figures["code_settle_ns"] == pytest.approx([np.log(10), 2 * np.log(10)], rel=3e-3)


def test_code_step_wrong_sign_fails(monkeypatch, capsys, tmp_path):
    code_step_file(tmp_path, up=-5.7e-3, down=5.7e-3)
    status, _, captured = run_post(monkeypatch, capsys, tmp_path, "code_step")
    assert status == 1
    assert "rise then a fall" in captured.err


def test_code_step_missing_file(monkeypatch, capsys, tmp_path):
    status, _, _ = run_post(monkeypatch, capsys, tmp_path, "code_step")
    assert status == 1
