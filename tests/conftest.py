import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def root():
    return ROOT


def write_wrdata(path, columns):
    """Write columns the way wrdata does, header of names then rows."""
    names = list(columns)
    rows = zip(*columns.values())
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


def run_bench_command(tmp_path, root, fake_ngspice, mode, module, files=None):
    """Run a command bench as signoff does, with a fake ngspice first on PATH.

    `files` maps paths in the project to their text, over the few that every bench reads.
    """
    binaries = tmp_path / "bin"
    binaries.mkdir()
    wrapper = binaries / "ngspice"
    wrapper.write_text(f"#!/bin/sh\nexec {sys.executable} {fake_ngspice} {mode} \"$@\"\n")
    wrapper.chmod(wrapper.stat().st_mode | stat.S_IEXEC)
    project = tmp_path / "project"
    (project / "cells").mkdir(parents=True)
    (project / "benches").mkdir()
    (project / "cells/preamp.spice").write_text(".subckt preamp\n.ends\n")
    (project / "benches/trim_circuit.spice").write_text("* circuit\n")
    for path, text in (files or {}).items():
        (project / path).parent.mkdir(parents=True, exist_ok=True)
        (project / path).write_text(text)
    (tmp_path / "header.spice").write_text("* typical\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    environment = dict(os.environ, PATH=f"{binaries}:{os.environ['PATH']}",
                       PYTHONPATH=str(root), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD="1.2")
    return subprocess.run([sys.executable, "-m", module], cwd=project,
                          env=environment, capture_output=True, text=True)
