import os
import subprocess
import sys
import textwrap
import time

import pytest

from conftest import need_ngspice, run_bench_command
from flurx import trim, trim_bench
from flurx.ngspice import Simulator, SimulatorError, spiceinit

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

SIGNOFF_FAST_SAMPLE_3 = """\
* fast sample 3
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=3
.temp 105
.param vdd=1.26
"""


def corner(root, name):
    return trim_bench.find_corner(root / trim_bench.LIMITS, name)


def test_header_of_a_sample(root):
    assert trim_bench.corner_header(corner(root, "fast"), 3, "/opt/pdk") == SIGNOFF_FAST_SAMPLE_3


def test_header_without_sample(root):
    header = trim_bench.corner_header(corner(root, "slow"), None, "/opt/pdk").splitlines()
    assert header[0] == "* slow"
    assert header[1].endswith("cornerMOSlv.lib mos_ss")
    assert header[3].endswith("cornerRES.lib res_wcs")
    assert ".option seed=1" in header and ".temp -20" in header and ".param vdd=1.14" in header
    assert not any("mismatch" in line for line in header)


def test_unknown_corner(root):
    with pytest.raises(trim_bench.BenchError, match="no corner named nocorner"):
        corner(root, "nocorner")


def test_deck_parts_in_order(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells/preamp.spice").write_text(".subckt preamp\n.ends\n")
    (tmp_path / "cells/stage1.spice").write_text(".subckt stage1\n.ends\n")
    (tmp_path / "benches/trim_circuit.spice").write_text("Vdd vdd 0 dc {vdd}\n")
    netlist = trim_bench.leaf_netlist(tmp_path)
    assert "stage1" in netlist and "preamp" not in netlist
    deck = trim_bench.compose_deck("* header\n", netlist, tmp_path).splitlines()
    assert deck[0] == "flurx trim bench"
    order = [deck.index(line) for line in ("* header", ".subckt stage1", ".subckt preamp",
                                            "Vdd vdd 0 dc {vdd}", ".end")]
    assert order == sorted(order)

    (tmp_path / "cells/preamp.spice").unlink()
    with pytest.raises(trim_bench.BenchError, match="preamp.spice: no such file"):
        trim_bench.compose_deck("* header\n", netlist, tmp_path)


def test_spiceinit_lines(tmp_path):
    lines = spiceinit(PDK_ROOT, tmp_path).splitlines()
    assert lines[0] == "set num_threads=1"
    models = [line.rsplit("/", 1)[1] for line in lines if line.startswith("osdi ")]
    assert models == ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    with pytest.raises(SimulatorError, match="no such file"):
        spiceinit(tmp_path / "nokit", tmp_path)


def test_pin_levels():
    driver = trim_bench.PinDriver(simulator=None, supply=1.2)
    levels = driver.pin_levels(0b100101, True, 2e-3)
    assert [levels[f"vd{bit}"] for bit in range(6)] == [1.2, 0, 1.2, 0, 0, 1.2]
    assert levels["vsearch"] == 1.2
    assert (levels["vstepp"], levels["vstepn"]) == (1e-3, -1e-3)


class DividerSimulator:
    """Stands in for ngspice: the pins see `ratio` of the source step."""

    def __init__(self, ratio):
        self.ratio = ratio
        self.sources = {}
        self.runs = 0

    def operating_point(self, alterations, vectors):
        self.sources.update(alterations)
        self.runs += 1
        pins = self.ratio * (self.sources["vstepp"] - self.sources["vstepn"])
        return {"v(outp)-v(outn)": 4 * pins + 1e-3, "v(inp)-v(inn)": pins, "v(vdd)": 1.2}


def test_step_is_set_at_the_pins():
    simulator = DividerSimulator(ratio=0.477)
    driver = trim_bench.PinDriver(simulator, supply=1.2)
    assert driver(32, False) == pytest.approx(1e-3)
    assert driver(32, False, 1e-3) == pytest.approx(5e-3)
    assert simulator.runs == 3
    assert driver(32, False, -1e-3) == pytest.approx(-3e-3)
    assert simulator.runs == 4
    assert trim.dc_gain(driver, 32) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        driver.pin_levels(64, False, 0.0)


# behavioural preamplifier in the real bench circuit

def behavioural_deck(root, cases):
    header = trim_bench.corner_header(corner(root, "typical"), None, PDK_ROOT)
    netlist = (cases / "behavioural_preamp.spice").read_text()
    parts = ["flurx trim bench\n", header, netlist, (root / trim_bench.CIRCUIT).read_text(),
             ".end\n"]
    return "\n".join(parts)


def test_trim_of_behavioural_preamp(root, cases, tmp_path):
    need_ngspice()
    result, count, _ = trim_bench.run_trim(behavioural_deck(root, cases), tmp_path, 1.2, root,
                                        PDK_ROOT)
    # zero crossing at code 31.5 - 3.1 / 1.14 = 28.78, search high moves it to 28.28
    assert result.code == 29
    assert result.gain == pytest.approx(4.0, rel=1e-6)
    assert result.offset == pytest.approx(3.1e-3 - 2.5 * 1.14e-3, abs=1e-8)
    assert result.untrimmed == pytest.approx(3.1e-3 + 0.5 * 1.14e-3, abs=1e-8)
    assert result.span == pytest.approx(31.5 * 1.14e-3 - 3.1e-3, abs=1e-8)
    # the behavioural preamplifier has no termination, so the first step runs twice
    assert count == 25


def test_wrong_supply_is_caught(root, cases, tmp_path):
    need_ngspice()
    with pytest.raises(SimulatorError, match="v\\(vdd\\) is 1.2 V"):
        trim_bench.run_trim(behavioural_deck(root, cases), tmp_path, 1.26, root, PDK_ROOT)


def test_alter_keeps_mismatch_draw(root, cases, tmp_path):
    need_ngspice()
    header = trim_bench.corner_header(corner(root, "typical"), 3, PDK_ROOT)
    deck = "\n".join(["mismatch pair", header, (cases / "mismatch_pair.spice").read_text(),
                      ".end\n"])
    (tmp_path / ".spiceinit").write_text(spiceinit(PDK_ROOT, root))
    (tmp_path / "pair.sp").write_text(deck)
    vectors = ("@n.xm1.nsg13_lv_nmos[vth]", "@n.xm2.nsg13_lv_nmos[vth]", "v(d1)")
    with Simulator("pair.sp", tmp_path) as simulator:
        first = simulator.operating_point({}, vectors)
        moved = simulator.operating_point({"vg": 0.65}, vectors)
        back = simulator.operating_point({"vg": 0.6}, vectors)
    assert moved["v(d1)"] < first["v(d1)"] - 0.05
    assert abs(first[vectors[0]] - first[vectors[1]]) > 1e-4
    assert back == first


def test_cells_trim_at_typical(root, tmp_path):
    need_ngspice()
    missing = [name for name in ("termination", "bias", "stage1", "stage2", "trim_dac", "preamp")
               if not (root / "cells" / f"{name}.spice").is_file()]
    assert not missing, f"cells missing: {', '.join(missing)}"
    header = trim_bench.corner_header(corner(root, "typical"), 1, PDK_ROOT)
    deck = trim_bench.compose_deck(header, trim_bench.leaf_netlist(root), root)
    start = time.process_time()
    result, count, _ = trim_bench.run_trim(deck, tmp_path, 1.2, root, PDK_ROOT)
    assert 0 <= result.code <= trim.FULL_SCALE
    assert result.gain > 0
    # the first gain step runs again wherever the termination moves the divider off 1/2
    assert count in (24, 25)
    assert time.process_time() - start < 20


# failing and truncated ngspice output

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
        elif command[0] == "op":
            ops += 1
            if mode == "truncate" and ops == 5:
                print("Doing analysis at TEMP = 27")
                sys.exit(0)
            if mode == "error" and ops == 3:
                print("Error: The operating point could not be simulated successfully.")
            print("No. of Data Rows : 1")
        elif command[0] == "print":
            if not (mode == "novalue" and ops == 2):
                print("v(outp)-v(outn) = -1.000000e-03")
            print("v(inp)-v(inn) = 0.000000e+00")
            print("v(vdd) = 1.200000000e+00")
        elif command[0] == "quit":
            break
        sys.stdout.flush()
""")


@pytest.fixture
def fake_ngspice(tmp_path):
    script = tmp_path / "fake_ngspice.py"
    script.write_text(FAKE_NGSPICE)
    return script


@pytest.mark.parametrize("mode, message", [
    ("truncate", "ends before marker"),
    ("error", "operating point could not"),
    ("novalue", "no value of v\\(outp\\)-v\\(outn\\)"),
])
def test_bad_ngspice_output_fails(tmp_path, root, fake_ngspice, mode, message):
    with pytest.raises(SimulatorError, match=message):
        trim_bench.run_trim("fake deck\n", tmp_path / "run", 1.2, root, PDK_ROOT,
                            command=(sys.executable, str(fake_ngspice), mode))


HANGUP_NGSPICE = textwrap.dedent("""\
    import os
    import sys
    print("Circuit: fake")
    for line in sys.stdin:
        if line.startswith("echo"):
            break
    # stdin closes before the first marker is echoed, so the next write meets a broken pipe
    os.close(0)
    print(line.split(None, 1)[1].strip())
    print("Error: fake stop after the first marker")
""")


def test_stop_seen_by_the_writer(tmp_path, root):
    script = tmp_path / "hangup_ngspice.py"
    script.write_text(HANGUP_NGSPICE)
    simulator = Simulator("deck.sp", tmp_path, (sys.executable, str(script)))
    with pytest.raises(SimulatorError, match="ends before marker 2 .*fake stop"):
        simulator.operating_point({"vd0": 1.2}, ("v(outp)",))
    assert simulator.close() == 0


def test_fake_ngspice_runs_through(tmp_path, root, fake_ngspice):
    # a constant negative output searches to full scale, so the carry check rejects it
    with pytest.raises(trim.DacRejected):
        trim_bench.run_trim("fake deck\n", tmp_path / "run", 1.2, root, PDK_ROOT,
                            command=(sys.executable, str(fake_ngspice), "clean"))


def test_command_exits_non_zero_on_truncated_run(tmp_path, root, fake_ngspice):
    result = run_bench_command(tmp_path, root, fake_ngspice, "truncate", "flurx.trim_bench")
    assert result.returncode != 0
    assert "ends before marker" in result.stderr
    assert "offset_mv" not in result.stdout


def test_command_without_environment(root):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "flurx.trim_bench"], cwd=root,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_HEADER" in result.stderr


def test_command_with_unknown_corner(root):
    result = subprocess.run([sys.executable, "-m", "flurx.trim_bench", "--corner", "nocorner"],
                            cwd=root, capture_output=True, text=True)
    assert result.returncode != 0 and "nocorner" in result.stderr
