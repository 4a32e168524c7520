import math
import os
import subprocess
import sys
import textwrap

import numpy as np
import pytest

from conftest import need_ngspice, run_bench_command, write_wrdata
from flurx import pd_cycle_bench, trim, trim_bench
from flurx.ngspice import SimulatorError
from flurx.wrdata import DataError

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# gain 4, offset +3.1 mV and LSB 1.14 mV, as in the trim tests, so the trim ends on code 29
# with 1.0 mV at the output
TRIMMED_CODE = 29
BEFORE = 4 * (3.1e-3 - 2.5 * 1.14e-3)
# after pd falls the fake's output carries a lasting 0.05 mV at the input and a 4 mV tail
# at the output that decays with 5 ns
LASTING = 0.05e-3
TAIL = 4e-3
TAIL_TIME = 5e-9


def expected_shift_mv(sign=1, read_after=20e-9):
    return sign * (4 * LASTING + TAIL * math.exp(-read_after / TAIL_TIME)) / 4 * 1e3


# a stand-in for ngspice that runs the behavioural preamplifier above through a pd cycle,
# writes what wrdata would, and logs every command it reads

FAKE_NGSPICE = textwrap.dedent("""\
    import math
    import sys

    mode = sys.argv[1]
    sign = -1 if mode == "negative" else 1
    sources = {}
    corners = []
    trans = 0
    stop = 0.0
    log = open("commands.log", "w")

    def code():
        return sum(1 << bit for bit in range(6) if sources.get(f"vd{bit}", 0) > 0.6)

    def dc_output():
        pins = sources.get("vstepp", 0) - sources.get("vstepn", 0)
        search = 1 if sources.get("vsearch", 0) > 0.6 else 0
        return 4 * (pins + 3.1e-3 + 1.14e-3 * (code() - 31.5) - 0.57e-3 * search)

    def level(time):
        for (start, low), (end, high) in zip(corners, corners[1:]):
            if start <= time <= end:
                return low + (high - low) * (time - start) / (end - start) if end > start else high
        return corners[-1][1] if corners else 0.0

    def edges():
        rise = fall = None
        for (start, low), (end, high) in zip(corners, corners[1:]):
            if high > low and rise is None:
                rise = (start + end) / 2
            if high < low and fall is None:
                fall = (start + end) / 2
        return rise, fall

    def values(time):
        rise, fall = edges()
        output = dc_output()
        if mode == "moved_start":
            output += 50e-6
        high = rise is not None and rise < time and (fall is None or time < fall)
        lines = {"nb1": 0.7, "nb2": 0.8, "nbd": 0.48, "vsw": 0.78, "pb1": 0.5}
        if high:
            fade = math.exp(-(time - rise) / 2e-9)
            lines = {name: value * fade for name, value in lines.items()}
            lines["pb1"] = 1.2 - 0.7 * fade
            if mode == "no_collapse":
                lines["nb2"] = 0.03
            output = 0.0
        elif fall is not None and time >= fall:
            output += sign * (4 * 0.05e-3 + 4e-3 * math.exp(-(time - fall) / 5e-9))
        result = {"v(pd)": level(time), "v(outp)": 0.6 + output / 2, "v(outn)": 0.6 - output / 2}
        result.update({f"v(xdut.{name})": value for name, value in lines.items()})
        return result

    def write(name, vectors):
        if mode == "no_wrdata":
            return
        times = sorted({round(index * 20e-12, 15) for index in range(int(stop / 20e-12 + 1e-6) + 1)}
                       | {round(time, 15) for time, _ in corners if time <= stop} | {round(stop, 15)})
        rows = []
        for time in times:
            row = values(time)
            rows.append(" ".join(f"{value: .12e}" for value in [time] + [row[v] for v in vectors]))
        if mode == "garbled":
            rows[len(rows) // 2] = rows[len(rows) // 2][:20]
        with open(name, "w") as file:
            file.write(" ".join(["time"] + vectors) + "\\n" + "\\n".join(rows) + "\\n")

    print("Circuit: fake")
    for line in sys.stdin:
        log.write(line)
        log.flush()
        command = line.split()
        if not command:
            continue
        print(f"ngspice 1 -> {line.strip()}")
        if command[0] == "echo":
            print(" ".join(command[1:]))
        elif command[0] == "alter" and command[1] == "@vpd[pwl]":
            numbers = [float(value) for value in line.split("[", 2)[2].split("]")[0].split()]
            corners = list(zip(numbers[0::2], numbers[1::2]))
            if mode == "late_fall":
                corners = [(time + 1e-9 if index >= 3 else time, value)
                           for index, (time, value) in enumerate(corners)]
            if mode == "no_pd":
                corners = []
        elif command[0] == "alter":
            sources[command[1]] = float(command[2].split("=")[1])
        elif command[0] == "op":
            print("No. of Data Rows : 1")
        elif command[0] == "print":
            print(f"v(outp)-v(outn) = {dc_output():.9e}")
            print(f"v(inp)-v(inn) = {sources.get('vstepp', 0) - sources.get('vstepn', 0):.9e}")
            print("v(vdd) = 1.200000000e+00")
        elif command[0] == "tran":
            trans += 1
            stop = float(command[2].rstrip("n")) * 1e-9
            if mode == "truncate":
                print("Doing analysis at TEMP = 27")
                sys.exit(0)
            if mode == "tran_error":
                print("doAnalyses: TRAN:  Timestep too small; time = 4.1e-09, timestep = 1e-20")
                print("tran simulation(s) aborted")
                continue
            if mode == "short":
                stop -= 2e-9
            print("No. of Data Rows : 6000")
        elif command[0] == "wrdata":
            write(command[1], command[2:])
        elif command[0] == "quit":
            break
        sys.stdout.flush()
""")


@pytest.fixture
def fake_ngspice(tmp_path):
    script = tmp_path / "fake_ngspice.py"
    script.write_text(FAKE_NGSPICE)
    return script


def run_fake(tmp_path, fake_ngspice, root, mode):
    return pd_cycle_bench.run_pd_cycle("fake deck\n", tmp_path / "run", 1.2, root, PDK_ROOT,
                                       command=(sys.executable, str(fake_ngspice), mode))


def fake_shift(tmp_path, fake_ngspice, root, mode):
    result, before, cycle, _, _ = run_fake(tmp_path, fake_ngspice, root, mode)
    return pd_cycle_bench.shift_mv(before, cycle["after"], result.gain)


# the whole bench on the fake

def test_fake_run_gives_known_shift(tmp_path, root, fake_ngspice):
    result, before, cycle, count, fallbacks = run_fake(tmp_path, fake_ngspice, root, "clean")
    assert result.code == TRIMMED_CODE
    assert before == pytest.approx(BEFORE, abs=1e-9)
    assert pd_cycle_bench.shift_mv(before, cycle["after"], result.gain) == \
        pytest.approx(expected_shift_mv(), abs=1e-6)
    # twice as late the tail has fallen from exp(-4) to exp(-8)
    assert pd_cycle_bench.shift_mv(before, cycle["late"], result.gain) == \
        pytest.approx(expected_shift_mv(read_after=40e-9), abs=1e-6)
    assert count == 26 and fallbacks == 0


def test_shift_keeps_its_sign(tmp_path, root, fake_ngspice):
    assert fake_shift(tmp_path, fake_ngspice, root, "negative") == \
        pytest.approx(expected_shift_mv(-1), abs=1e-6)


def test_read_at_the_wake_up_limit(tmp_path, root, fake_ngspice):
    # a read 1 ns early or late, or from pd's rise, misses the tail's known value by far more
    shift = fake_shift(tmp_path, fake_ngspice, root, "clean")
    for wrong in (19e-9, 21e-9, 10e-9):
        assert abs(shift - expected_shift_mv(read_after=wrong)) > 1e-3
    assert pd_cycle_bench.WAKE_LIMIT == 20e-9
    assert pd_cycle_bench.READ == pytest.approx(pd_cycle_bench.FALL + 50e-12 + 20e-9)


def test_cycle_commands(tmp_path, root, fake_ngspice):
    run_fake(tmp_path, fake_ngspice, root, "clean")
    commands = [line.strip() for line in (tmp_path / "run/commands.log").read_text().splitlines()]
    first_tran = next(index for index, line in enumerate(commands) if line.startswith("tran"))
    assert commands[first_tran - 2:first_tran + 4] == [
        "alter @vpd[pwl] = [ 0 0 1e-09 0 1.1e-09 1.2 1.011e-07 1.2 1.012e-07 0 1.2115e-07 0 "
        "1.4115e-07 0 ]",
        "save v(pd) v(outp) v(outn) v(xdut.nb1) v(xdut.nb2) v(xdut.nbd) v(xdut.vsw) v(xdut.pb1)",
        "tran 20p 142.15n 0 100p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata pd_cycle.dat v(pd) v(outp) v(outn) v(xdut.nb1) v(xdut.nb2) v(xdut.nbd) "
        "v(xdut.vsw) v(xdut.pb1)",
    ]
    assert [line for line in commands if line.startswith("tran")] == ["tran 20p 142.15n 0 100p"]
    assert not any(line.startswith(("alter vd", "alter vsearch", "alter vstep"))
                   for line in commands[first_tran:])


@pytest.mark.parametrize("mode, error, message", [
    ("truncate", SimulatorError, "ends before marker"),
    ("tran_error", SimulatorError, "Timestep too small"),
    ("short", DataError, "record ends at 140.15 ns"),
    ("no_wrdata", DataError, "pd_cycle.dat: no such file"),
    ("garbled", DataError, "pd_cycle.dat:[0-9]+: 1 fields, header has 9"),
    ("no_pd", DataError, "pd does not rise"),
    ("late_fall", DataError, "pd falls at 102.15 ns, 101.15 ns wanted"),
    ("no_collapse", DataError, "nb2 is 30 mV from vss when pd falls"),
    ("moved_start", DataError, "before pd rises"),
])
def test_bad_cycle_fails(tmp_path, root, fake_ngspice, mode, error, message):
    with pytest.raises(error, match=message):
        run_fake(tmp_path, fake_ngspice, root, mode)


def test_data_of_an_earlier_run_is_not_read(tmp_path, root, fake_ngspice):
    run_fake(tmp_path, fake_ngspice, root, "clean")
    assert (tmp_path / "run/pd_cycle.dat").is_file()
    with pytest.raises(DataError, match="pd_cycle.dat: no such file"):
        run_fake(tmp_path, fake_ngspice, root, "no_wrdata")


# the shift and the pieces of the record

def test_shift_known_values():
    assert pd_cycle_bench.shift_mv(1.0e-3, 1.2e-3, 4.0) == pytest.approx(0.05)
    assert pd_cycle_bench.shift_mv(1.2e-3, 1.0e-3, 4.0) == pytest.approx(-0.05)
    assert pd_cycle_bench.shift_mv(1.0e-3, 1.2e-3, 2.0) == pytest.approx(0.1)


@pytest.mark.parametrize("gain", [0.0, -4.0, float("nan")])
def test_shift_needs_a_positive_gain(gain):
    with pytest.raises(trim.TrimError, match="DC gain"):
        pd_cycle_bench.shift_mv(1.0e-3, 1.2e-3, gain)


def pd_record(rise=pd_cycle_bench.RISE, fall=pd_cycle_bench.FALL, supply=1.2):
    time = np.arange(0, pd_cycle_bench.STOP + 1e-13, 20e-12)
    edge = pd_cycle_bench.EDGE
    pd = np.interp(time, [0, rise, rise + edge, fall, fall + edge, 1],
                   [0, 0, supply, supply, 0, 0])
    return time, pd


def test_pd_edges_known_values():
    rise, fall = pd_cycle_bench.pd_edges(*pd_record(), 1.2)
    assert rise == pytest.approx(1.05e-9, abs=1e-15)
    assert fall == pytest.approx(101.15e-9, abs=1e-15)


@pytest.mark.parametrize("record, message", [
    (pd_record(fall=pd_cycle_bench.FALL + 1e-9), "pd falls at 102.15 ns"),
    (pd_record(rise=2e-9), "pd rises at 2.05 ns"),
    (pd_record(fall=1), "pd does not start and end low"),
])
def test_pd_edges_off_schedule(record, message):
    with pytest.raises(DataError, match=message):
        pd_cycle_bench.pd_edges(*record, 1.2)


def test_pd_edges_inverted_or_missing():
    time, pd = pd_record()
    with pytest.raises(DataError, match="does not start and end low"):
        pd_cycle_bench.pd_edges(time, 1.2 - pd, 1.2)
    with pytest.raises(DataError, match="does not rise"):
        pd_cycle_bench.pd_edges(time, np.zeros_like(time), 1.2)


def line_record(**levels):
    time = np.array([0.0, pd_cycle_bench.FALL, pd_cycle_bench.STOP])
    record = {"time": time}
    defaults = {"nb1": 0.0, "nb2": 0.0, "nbd": 0.0, "vsw": 0.0, "pb1": 1.2}
    for line, value in {**defaults, **levels}.items():
        record[f"v(xdut.{line})"] = np.full(3, value)
    return record


def test_collapsed_lines_pass():
    distances = pd_cycle_bench.check_collapsed(line_record(nb1=0.019, pb1=1.19), pd_cycle_bench.FALL, 1.2)
    assert distances["nb1"] == pytest.approx(0.019)
    assert distances["pb1"] == pytest.approx(0.01)


@pytest.mark.parametrize("levels, message", [
    ({"nb2": 0.021}, "nb2 is 21 mV from vss"),
    ({"vsw": 0.6}, "vsw is 600 mV from vss"),
    ({"pb1": 1.17}, "pb1 is 30 mV from vdd"),
    # a line that went to the wrong rail
    ({"pb1": 0.0}, "pb1 is 1200 mV from vdd"),
    ({"nbd": 1.2}, "nbd is 1200 mV from vss"),
])
def test_lines_not_collapsed_fail(levels, message):
    with pytest.raises(DataError, match=message):
        pd_cycle_bench.check_collapsed(line_record(**levels), pd_cycle_bench.FALL, 1.2)


def test_missing_line_fails(tmp_path):
    time, pd = pd_record()
    columns = {"time": time, "v(pd)": pd, "v(outp)": time * 0 + 0.6, "v(outn)": time * 0 + 0.6}
    write_wrdata(tmp_path / "cycle.dat", columns)
    with pytest.raises(DataError, match="missing column v\\(xdut.nb1\\)"):
        pd_cycle_bench.read_cycle(tmp_path / "cycle.dat", 1.2, 0.0)


# the command as signoff runs it

def test_command_prints_the_shift_and_notes(tmp_path, root, fake_ngspice):
    result = run_bench_command(tmp_path, root, fake_ngspice, "clean", "flurx.pd_cycle_bench")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines()
                   if not line.startswith("#"))
    assert list(figures) == ["pd_offset_shift_mv"]
    assert float(figures["pd_offset_shift_mv"]) == pytest.approx(expected_shift_mv(), abs=1e-5)
    assert "# offset at code 29 0.25 mV before pd rises, 0.318316 mV 20 ns after pd falls" \
        in result.stdout
    assert "# shift 0.05034 mV 40 ns after pd falls" in result.stdout
    assert (tmp_path / "run/pd_cycle.sp").read_text().startswith("flurx power-down cycle bench")


@pytest.mark.parametrize("mode", ["truncate", "tran_error", "garbled", "no_collapse"])
def test_command_exits_non_zero(tmp_path, root, fake_ngspice, mode):
    result = run_bench_command(tmp_path, root, fake_ngspice, mode, "flurx.pd_cycle_bench")
    assert result.returncode != 0
    assert "flurx.pd_cycle_bench:" in result.stderr
    assert "pd_offset_shift_mv" not in result.stdout


def test_command_with_unknown_corner(root):
    result = subprocess.run([sys.executable, "-m", "flurx.pd_cycle_bench", "--corner", "nocorner"],
                            cwd=root, capture_output=True, text=True)
    assert result.returncode != 0 and "nocorner" in result.stderr


# behavioural preamplifier in the real trim circuit, whose reference stops while pd is high

def test_behavioural_preamp_in_ngspice(root, cases, tmp_path):
    need_ngspice()
    header = trim_bench.corner_header(
        trim_bench.find_corner(root / trim_bench.LIMITS, "typical"), None, PDK_ROOT)
    netlist = (cases / "behavioural_preamp_pd.spice").read_text()
    deck = "\n".join(["flurx power-down cycle bench", header, netlist,
                      (root / trim_bench.CIRCUIT).read_text(), ".end\n"])
    result, before, cycle, count, _ = pd_cycle_bench.run_pd_cycle(deck, tmp_path, 1.2, root,
                                                                   PDK_ROOT)
    assert result.code == TRIMMED_CODE
    assert before == pytest.approx(BEFORE, abs=1e-8)
    # the reference node recovers with 10 kohm and 0.4 pF, so 2 mV times exp(-20 / 4) is left
    shift = pd_cycle_bench.shift_mv(before, cycle["after"], result.gain)
    assert shift == pytest.approx(2 * math.exp(-5), rel=2e-3)
    assert pd_cycle_bench.shift_mv(before, cycle["late"], result.gain) == \
        pytest.approx(2 * math.exp(-10), rel=2e-2)
    assert max(cycle["levels"].values()) < 1e-3
    assert count == 26
