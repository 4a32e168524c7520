import os
import re
import shutil
import subprocess

import pytest

DRAWINGS = ("layout/stage1.py", "layout/stage2.py", "layout/trim_dac.py")
SIMULATION = re.compile(r"signoff sim|-m flurx\.")


def dry_run(root, tree, target, *overrides):
    if shutil.which("make") is None:
        pytest.fail("make is not installed")

    # a fresh clone, with no build/ and nothing but the Makefile
    tree.mkdir()
    shutil.copy(root / "Makefile", tree / "Makefile")
    home = tree.parent / "home"
    home.mkdir()

    # Drop make's own variables, so that `make test` does not hand its flags down to this make.
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("MAKE") and name != "MFLAGS"}
    environment["HOME"] = str(home)
    result = subprocess.run(["make", "-n", target, *overrides], cwd=tree, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, f"make -n {target} exit {result.returncode}\n{result.stderr}"
    return result.stdout


@pytest.mark.parametrize("overrides", [(), ("KLAYOUT_PYTHON=",)],
                         ids=["klayout_found", "no_klayout"])
@pytest.mark.parametrize("target, arguments", [
    ("bench", ("CORNER=slow", "TEMP=-20")),
    ("model", ()),
    ("pd-cycle", ("CORNER=slow", "SAMPLES=20")),
], ids=["bench", "model", "pd_cycle"])
def test_draws_before_simulating(root, tmp_path, target, arguments, overrides):
    commands = dry_run(root, tmp_path / "project", target, *arguments, *overrides)

    simulation = SIMULATION.search(commands)
    assert simulation, f"make -n {target} runs no simulation:\n{commands}"
    for drawing in DRAWINGS:
        assert drawing in commands, f"make -n {target} does not run {drawing}:\n{commands}"
        assert commands.index(drawing) < simulation.start(), \
            f"make -n {target} simulates before {drawing}:\n{commands}"


def test_layout_checks_the_ring_and_signs_off_every_drawn_block(root, tmp_path):
    commands = dry_run(root, tmp_path / "project", "layout")
    ring = commands.index("layout/ring_tie.py build/gds/stage2.gds stage2")
    assert commands.index("layout/stage2.py") < ring
    assert "for block in core stage2 trim_dac" in commands
    assert "signoff sim signoff/flurx.toml ac" in commands


def test_check_runs_the_ring_tie(root, tmp_path):
    commands = dry_run(root, tmp_path / "project", "check")
    assert "layout/ring_tie.py build/gds/stage2.gds stage2" in commands


def test_plots_extract_before_the_sweeps(root, tmp_path):
    commands = dry_run(root, tmp_path / "project", "plots")
    extraction = commands.index("signoff extract signoff/trim_dac.toml trim_dac")
    assert extraction < commands.index("-m flurx.datasheet_plots")
    assert extraction < commands.index("-m flurx.large_signal")
