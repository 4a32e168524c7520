import os
import re
import shutil
import subprocess

import pytest

DRAWING = "layout/stage1.py"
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
], ids=["bench", "model"])
def test_draws_before_simulating(root, tmp_path, target, arguments, overrides):
    commands = dry_run(root, tmp_path / "project", target, *arguments, *overrides)

    assert DRAWING in commands, f"make -n {target} does not draw the core:\n{commands}"
    simulation = SIMULATION.search(commands)
    assert simulation, f"make -n {target} runs no simulation:\n{commands}"
    assert commands.index(DRAWING) < simulation.start(), \
        f"make -n {target} simulates before it draws the core:\n{commands}"
