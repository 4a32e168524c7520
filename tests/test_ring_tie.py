import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import ring_tie  # noqa: E402
from ring_tie import RingError  # noqa: E402

LAYER = {name: gds for name, gds in ring_tie.LAYERS.items()}


def box(cell, layout, name, x0, y0, x1, y1):
    cell.shapes(layout.layer(*LAYER[name])).insert(db.DBox(x0, y0, x1, y1))


def well(cell, layout, x, contacts=True, label="vdd", gap=False, extra_label=None):
    """A 10 um isolated p-well at x: nBuLay, an n-well ring, its n-tap with contacts and Metal1."""
    box(cell, layout, "nBuLay", x, 0, x + 10, 10)
    ring = db.Region(db.DBox(x, 0, x + 10, 10).to_itype(0.001)) - db.Region(db.DBox(x + 2, 2, x + 8, 8).to_itype(0.001))
    if gap:
        ring -= db.Region(db.DBox(x + 4, 0, x + 6, 2).to_itype(0.001))
    cell.shapes(layout.layer(*LAYER["NWell"])).insert(ring)
    box(cell, layout, "Activ", x + 0.5, 0.5, x + 9.5, 1.5)
    box(cell, layout, "Metal1", x + 0.5, 0.5, x + 9.5, 1.5)
    if contacts:
        for i in range(5):
            box(cell, layout, "Cont", x + 1 + i, 0.92, x + 1.16 + i, 1.08)
    pin = layout.layer(8, 2)
    for text in filter(None, (label, extra_label)):
        cell.shapes(pin).insert(db.DText(text, db.DTrans(db.DVector(x + 1, 1))))


def write(tmp_path, *wells):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    for index, options in enumerate(wells):
        well(cell, layout, 20 * index, **options)
    path = tmp_path / "block.gds"
    layout.write(str(path))
    return path


def test_tied_ring_passes(tmp_path):
    lines = ring_tie.ring_nets(write(tmp_path, {}), "block")
    assert len(lines) == 1
    assert "5 contacts from its n-tap to vdd" in lines[0]


@pytest.mark.parametrize("options, message", [
    ({"contacts": False}, "no contacted n-tap"),
    ({"label": "vss"}, "on vss, not on vdd"),
    ({"label": None}, "on an unlabelled net"),
    ({"extra_label": "vss"}, "not on vdd alone"),
    ({"gap": True}, "ring is open"),
])
def test_untied_ring_fails(tmp_path, options, message):
    with pytest.raises(RingError, match=message):
        ring_tie.ring_nets(write(tmp_path, options), "block")


@pytest.mark.parametrize("order", [({}, {"contacts": False}), ({"contacts": False}, {})])
def test_one_bad_well_of_two_fails_in_either_order(tmp_path, order):
    with pytest.raises(RingError, match="no contacted n-tap"):
        ring_tie.ring_nets(write(tmp_path, *order), "block")


def test_two_tied_wells_pass(tmp_path):
    assert len(ring_tie.ring_nets(write(tmp_path, {}, {}), "block")) == 2


def test_missing_or_wrong_input_fails(tmp_path):
    with pytest.raises(RingError, match="no layout"):
        ring_tie.ring_nets(tmp_path / "none.gds", "block")
    path = write(tmp_path, {})
    with pytest.raises(RingError, match="no cell stage2"):
        ring_tie.ring_nets(path, "stage2")
    layout = db.Layout()
    layout.create_cell("block")
    layout.write(str(path))
    with pytest.raises(RingError, match="no buried layer"):
        ring_tie.ring_nets(path, "block")
    path.write_text("not a layout\n")
    with pytest.raises(RingError, match="cannot read"):
        ring_tie.ring_nets(path, "block")


def test_command_exit_status(tmp_path, capsys):
    assert ring_tie.main([str(write(tmp_path, {})), "block"]) == 0
    assert "ring tie PASS block" in capsys.readouterr().out
    assert ring_tie.main([str(write(tmp_path, {"contacts": False})), "block"]) == 1
    assert "ring tie FAIL block" in capsys.readouterr().out


def draw_stage2(tree):
    """Draw stage2 in a copy of the tree and return the GDS path."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    environment = dict(os.environ, KLAYOUT_PATH=str(kit))
    subprocess.run([sys.executable, "layout/stage2.py"], cwd=tree, env=environment, check=True,
                   capture_output=True, text=True)
    return tree / "build" / "gds" / "stage2.gds"


def test_planted_open_ring_is_caught(tmp_path):
    # the drawing must pass before the patch, so that the patch is what the check catches
    for folder in ("layout", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    assert "closed ring" in ring_tie.ring_nets(draw_stage2(tmp_path), "stage2")[0]

    patch = ROOT / "tests" / "faults" / "stage2_ring_open.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    with pytest.raises(RingError, match="ring is open"):
        ring_tie.ring_nets(draw_stage2(tmp_path), "stage2")
