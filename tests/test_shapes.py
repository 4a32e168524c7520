import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def import_shapes(temp):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    environment = dict(os.environ, KLAYOUT_PATH=str(kit), TMPDIR=str(temp))
    script = ("import sys, tempfile; sys.path.insert(0, 'layout'); import shapes; "
              "print('temp', tempfile.gettempdir())")
    return subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_pcell_library_loads_in_a_temp_folder_of_its_own(tmp_path):
    # a directory where the kit would write its preprocessed bondpad module in the shared temp
    # folder, as another drawing's file in the way would be; the kit cannot write there
    (tmp_path / "bondpad_code_pre.py").mkdir()
    result = import_shapes(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    # the shared temp folder is given back, and the private one is removed
    assert f"temp {tmp_path}" in result.stdout
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bondpad_code_pre.py"]
