import subprocess
import sys

import pytest

from flurx import carry

UNIT = 8e-6
CODES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63)


def write_log(path, currents, noise=True):
    lines = ["Doing analysis at TEMP = -20.000000 and TNOM = 27.000000", ""] if noise else []
    for code, current in currents.items():
        lines.append(f"code_current {code} {current:.9g}")
        if noise:
            lines.append("Using SPARSE 1.3 as Direct Linear Solver")
    path.write_text("\n".join(lines) + "\n")
    return path


def ideal(offset=0.5 * UNIT):
    """(2 code - 63) units, plus the search cell's half unit on midn."""
    return {code: (2 * code - 63) * UNIT + offset for code in CODES}


def figures(path):
    result = subprocess.run([sys.executable, "-m", "flurx.carry", str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines() if not line.startswith("#"))


# known answers

def test_ideal_dac_steps_two_units(tmp_path):
    found = figures(write_log(tmp_path / "run.log", ideal()))
    assert float(found["unit_ua"]) == pytest.approx(8.0, rel=1e-6)
    for code in (1, 2, 4, 8, 16, 32):
        assert float(found[f"carry{code}_units"]) == pytest.approx(2.0, abs=1e-6)
    assert float(found["carry_min_units"]) == pytest.approx(2.0, abs=1e-6)


def test_short_msb_carry_is_the_smallest(tmp_path):
    currents = ideal()
    currents[32] -= 1.5 * UNIT
    found = figures(write_log(tmp_path / "run.log", currents))
    assert float(found["carry32_units"]) == pytest.approx(0.5, abs=1e-6)
    assert float(found["carry_min_units"]) == pytest.approx(0.5, abs=1e-6)


def test_short_lsb_carry_is_the_smallest(tmp_path):
    currents = ideal()
    currents[1] -= 1.2 * UNIT
    found = figures(write_log(tmp_path / "run.log", currents))
    assert float(found["carry1_units"]) == pytest.approx(0.8, abs=1e-6)
    assert float(found["carry2_units"]) == pytest.approx(3.2, abs=1e-6)
    assert float(found["carry_min_units"]) == pytest.approx(0.8, abs=1e-6)


def test_negative_step_is_reported(tmp_path):
    currents = ideal()
    currents[16] -= 3 * UNIT
    unit, steps = carry.carry_steps(carry.read_currents(write_log(tmp_path / "run.log", currents)))
    assert unit == pytest.approx(UNIT)
    assert steps[16] == pytest.approx(-1.0)
    assert min(steps.values()) == pytest.approx(-1.0)


def test_reads_a_slow_sample_of_the_bench(cases):
    currents = carry.read_currents(cases / "carry_slow_sample.log")
    assert sorted(currents) == list(CODES)
    assert currents[31] == pytest.approx(5.97477e-7)
    unit, steps = carry.carry_steps(currents)

    # by hand from the log: (574.222 + 565.23) uA over 126, then (8.39485 - 0.597477) uA over that unit
    assert unit == pytest.approx(9.04327e-6, rel=1e-5)
    assert steps[32] == pytest.approx(0.862229, rel=1e-5)
    assert min(steps.values()) == steps[32]


def test_takes_run_log_from_signoff_dir(tmp_path, monkeypatch, capsys):
    write_log(tmp_path / "run.log", ideal())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert carry.main([]) == 0
    assert "carry_min_units = 2" in capsys.readouterr().out


# inputs that must fail

def failure(path):
    result = subprocess.run([sys.executable, "-m", "flurx.carry", str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "carry_min_units" not in result.stdout
    return result.stderr


def test_missing_log_fails(tmp_path):
    assert "no such file" in failure(tmp_path / "run.log")


def test_missing_code_fails(tmp_path):
    currents = ideal()
    del currents[63]
    assert "no current for code 63" in failure(write_log(tmp_path / "run.log", currents))


def test_no_code_lines_fails(tmp_path):
    (tmp_path / "run.log").write_text("Error: no such vector vmidp#branch\n")
    assert "no current for code" in failure(tmp_path / "run.log")


# "code_current 7 " is what the bench prints when the op at that code fails
@pytest.mark.parametrize("line", ["code_current 7 -4.4e-4x", "code_current 7 nan", "code_current seven 1e-4",
                                  "code_current 7", "code_current 7 "])
def test_garbled_line_fails(tmp_path, line):
    path = write_log(tmp_path / "run.log", ideal())
    text = path.read_text()
    lines = [line if entry.startswith("code_current 7 ") else entry for entry in text.splitlines()]
    path.write_text("\n".join(lines) + "\n")
    assert "code_current 7 " not in path.read_text().replace(line, "")
    failure(path)


def test_repeated_code_fails(tmp_path):
    path = write_log(tmp_path / "run.log", ideal())
    path.write_text(path.read_text() + "code_current 8 1e-6\n")
    assert "given twice" in failure(path)


def test_falling_full_scale_fails(tmp_path):
    currents = {code: -value for code, value in ideal().items()}
    assert "not positive" in failure(write_log(tmp_path / "run.log", currents))


def test_no_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert carry.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
