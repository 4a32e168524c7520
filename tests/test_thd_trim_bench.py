import math
import os
import subprocess
import sys
import textwrap

import numpy as np
import pytest

from conftest import need_ngspice, run_bench_command, write_wrdata
from flurx import thd_trim_bench, trim, trim_bench
from flurx.ngspice import SimulatorError
from flurx.wrdata import DataError

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# gain 4, offset +3.1 mV and LSB 1.14 mV, as in the trim tests, so the trim ends on code 29
TRIMMED_CODE = 29
CUBIC = 40.0
PIN_AMPLITUDE = 0.075


def third_harmonic_db(amplitude=PIN_AMPLITUDE, cubic=CUBIC):
    """THD of x + cubic x^3 for x = amplitude sin(wt), from the third harmonic alone."""
    third = cubic * amplitude ** 3 / 4
    fundamental = amplitude + 3 * cubic * amplitude ** 3 / 4
    return 20 * math.log10(third / fundamental)


# a stand-in for ngspice that runs the behavioural preamplifier above, writes what wrdata
# would, and logs every command it reads

FAKE_NGSPICE = textwrap.dedent("""\
    import math
    import re
    import sys

    mode = sys.argv[1]
    step = 4e-12
    # source to pin ratio of the transient and of the 1 GHz ac run; pins_low makes the
    # transient's pins fall below what the ac run promised
    ratio = 0.45 if mode in ("pins_low", "termination_low") else 0.5
    ac_ratio = 0.45 if mode == "termination_low" else 0.5
    sources = {}
    sines = {}
    saved = []
    trans = 0
    stop = 0.0
    wrote = {}
    log = open("commands.log", "w")

    def code():
        return sum(1 << bit for bit in range(6) if sources.get(f"vd{bit}", 0) > 0.6)

    def dc_output():
        pins = ratio * (sources.get("vstepp", 0) - sources.get("vstepn", 0))
        search = 1 if sources.get("vsearch", 0) > 0.6 else 0
        return 4 * (pins + 3.1e-3 + 1.14e-3 * (code() - 31.5) - 0.57e-3 * search)

    def pin_signal(time):
        amplitude = sines.get("vstepp", (0, 0, 1))[1] - sines.get("vstepn", (0, 0, 1))[1]
        frequency = sines.get("vstepp", (0, 0, 1e9))[2]
        return ratio * amplitude * math.sin(2 * math.pi * frequency * time)

    def write(name, vectors):
        if mode == "no_wrdata" and name == "thd.dat":
            return
        points = round(stop / step) + 1
        rows = []
        for index in range(points):
            time = index * step
            pins = pin_signal(time)
            output = dc_output() + 4 * (pins + 40.0 * pins ** 3)
            # a start-up burst that the last 4 periods must leave out
            if time < 4.9e-9:
                output += 0.2 * math.copysign(1, math.sin(4 * math.pi * 1e9 * time))
            values = {"v(inp)": 0.8 + pins / 2, "v(inn)": 0.8 - pins / 2,
                      "v(outp)": 0.6 + output / 2, "v(outn)": 0.6 - output / 2}
            rows.append(" ".join(f"{value: .8e}" for value in [time] + [values[v] for v in vectors]))
        if mode == "garbled" and name == "thd.dat":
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
        elif command[0] == "alter" and command[1].startswith("@"):
            name = re.match(r"@(\\w+)\\[sin\\]", command[1]).group(1)
            sines[name] = tuple(float(value) for value in line.split("[")[2].split("]")[0].split())
        elif command[0] == "alter":
            sources[command[1]] = float(command[2].split("=")[1])
        elif command[0] == "op":
            print("No. of Data Rows : 1")
        elif command[0] == "ac":
            if mode != "no_ac":
                print("No. of Data Rows : 1")
        elif command[0] == "let":
            pass
        elif command[:2] == ["print", "pin_ratio"]:
            print(f"pin_ratio = {ac_ratio:.9e}")
        elif command[0] == "print":
            print(f"v(outp)-v(outn) = {dc_output():.9e}")
            print(f"v(inp)-v(inn) = {ratio * (sources.get('vstepp', 0) - sources.get('vstepn', 0)):.9e}")
            print("v(vdd) = 1.200000000e+00")
        elif command[0] == "tran":
            trans += 1
            stop = float(command[2].rstrip("n")) * 1e-9
            if trans == 1 and mode == "truncate":
                print("Doing analysis at TEMP = 27")
                sys.exit(0)
            if trans == 1 and mode == "tran_error":
                print("doAnalyses: TRAN:  Timestep too small; time = 4.1e-09, timestep = 1e-20")
                print("tran simulation(s) aborted")
                continue
            if trans == 1 and mode == "short":
                stop = 8e-9
            print(f"No. of Data Rows : {round(stop / step) + 1}")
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


def run_fake(tmp_path, root, fake_ngspice, mode):
    return thd_trim_bench.run_thd_trim("fake deck\n", tmp_path / "run", 1.2, root, PDK_ROOT,
                                       command=(sys.executable, str(fake_ngspice), mode))


def test_fake_run_gives_known_thd(tmp_path, root, fake_ngspice):
    thd, swing, result, count, fallbacks = run_fake(tmp_path, root, fake_ngspice, "clean")
    assert result.code == TRIMMED_CODE
    assert result.offset == pytest.approx(3.1e-3 - 2.5 * 1.14e-3, abs=1e-8)
    assert swing == pytest.approx(2 * PIN_AMPLITUDE, rel=1e-4)
    assert thd == pytest.approx(third_harmonic_db(), abs=0.02)
    assert count == 25 and fallbacks == 0


def replay(commands):
    """Source levels from the alter lines of `commands`."""
    levels = {}
    for line in commands:
        fields = line.split()
        if fields[:1] == ["alter"] and fields[2].startswith("dc="):
            levels[fields[1]] = float(fields[2].split("=")[1])
    return levels


def test_trimmed_code_and_search_low_are_sent_before_the_transient(tmp_path, root, fake_ngspice):
    run_fake(tmp_path, root, fake_ngspice, "clean")
    commands = [line.strip() for line in (tmp_path / "run/commands.log").read_text().splitlines()]
    first_tran = next(index for index, line in enumerate(commands) if line.startswith("tran"))
    last_op = max(index for index, line in enumerate(commands[:first_tran]) if line == "op")
    last_print = max(index for index, line in enumerate(commands[:last_op]) if line.startswith("print"))

    # the last operating point before the transient sends every pin itself
    sent = replay(commands[last_print:last_op])
    expected = {f"vd{bit}": 1.2 * (TRIMMED_CODE >> bit & 1) for bit in range(trim.BITS)}
    expected.update(vsearch=0.0, vstepp=0.0, vstepn=0.0)
    assert sent == expected
    assert replay(commands[:first_tran]) == expected

    assert commands[last_op + 2:first_tran] == [
        "echo @@flurx 26",
        "ac lin 1 1e+09 1e+09",
        "let pin_ratio = abs(v(inp)-v(inn))",
        "print pin_ratio",
        "echo @@flurx 27",
        "alter @vstepp[sin] = [ 0 0.075 1e+09 ]",
        "alter @vstepn[sin] = [ 0 -0.075 1e+09 ]",
        "save v(outp) v(outn) v(inp) v(inn)",
    ]
    assert commands[first_tran] == "tran 4p 9n 0 4p"
    assert [line for line in commands if line.startswith("tran")] == ["tran 4p 9n 0 4p"]
    assert commands[first_tran + 3] == "wrdata thd.dat v(outp) v(outn) v(inp) v(inn)"
    assert not any(line.startswith(("reset", "alter vd", "alter vsearch"))
                   for line in commands[first_tran:])


@pytest.mark.parametrize("mode, error, message", [
    ("truncate", SimulatorError, "ends before marker 28"),
    ("tran_error", SimulatorError, "Timestep too small"),
    ("short", DataError, "record ends at 8 ns"),
    ("no_wrdata", DataError, "thd.dat: no such file"),
    ("garbled", DataError, "thd.dat:[0-9]+: 2 fields, header has 5"),
    ("pins_low", SimulatorError, "input pins swing 135 mVppd"),
    ("no_ac", SimulatorError, "the analysis gave no data row"),
])
def test_bad_transient_fails(tmp_path, root, fake_ngspice, mode, error, message):
    with pytest.raises(error, match=message):
        run_fake(tmp_path, root, fake_ngspice, mode)


def test_source_follows_the_pin_ratio_at_1_ghz(tmp_path, root, fake_ngspice):
    # a termination that takes the ratio from 0.5 to 0.45 raises each source from 75 to 83.3 mV,
    # which keeps 150 mVppd at the pins
    thd, swing, _, _, _ = run_fake(tmp_path, root, fake_ngspice, "termination_low")
    assert swing == pytest.approx(2 * PIN_AMPLITUDE, rel=1e-4)
    assert thd == pytest.approx(third_harmonic_db(), abs=0.02)
    commands = (tmp_path / "run/commands.log").read_text().splitlines()
    assert "alter @vstepp[sin] = [ 0 0.0833333 1e+09 ]" in commands
    assert "alter @vstepn[sin] = [ 0 -0.0833333 1e+09 ]" in commands


@pytest.mark.parametrize("ratio", [0.0, -0.5, 1.5, float("nan")])
def test_source_amplitude_needs_a_ratio_in_range(ratio):
    with pytest.raises(SimulatorError, match="source to pin ratio"):
        thd_trim_bench.source_amplitude(ratio)


def test_source_amplitude_known_values():
    assert thd_trim_bench.source_amplitude(0.5) == pytest.approx(0.075)
    assert thd_trim_bench.source_amplitude(0.25) == pytest.approx(0.150)


def test_data_of_an_earlier_run_is_not_read(tmp_path, root, fake_ngspice):
    run_fake(tmp_path, root, fake_ngspice, "clean")
    assert (tmp_path / "run/thd.dat").is_file()
    with pytest.raises(DataError, match="thd.dat: no such file"):
        run_fake(tmp_path, root, fake_ngspice, "no_wrdata")


# pin swing from a written record

def pin_record(path, amplitude_p, amplitude_n, stop=9e-9):
    time = np.arange(0, stop + 1e-13, 2e-12)
    phase = 2 * np.pi * 1e9 * time
    write_wrdata(path, {"time": time, "v(inp)": 0.8 + amplitude_p * np.sin(phase),
                        "v(inn)": 0.8 + amplitude_n * np.sin(phase)})


def test_pin_swing_known_values(tmp_path):
    pin_record(tmp_path / "pins.dat", 0.0375, -0.0375)
    assert thd_trim_bench.pin_swing(tmp_path / "pins.dat") == pytest.approx(0.150, rel=1e-4)
    thd_trim_bench.check_pins(0.150)

    # sides in phase leave no differential swing, and a doubled source doubles it
    pin_record(tmp_path / "pins.dat", 0.0375, 0.0375)
    assert thd_trim_bench.pin_swing(tmp_path / "pins.dat") == pytest.approx(0, abs=1e-6)
    pin_record(tmp_path / "pins.dat", 0.075, -0.075)
    assert thd_trim_bench.pin_swing(tmp_path / "pins.dat") == pytest.approx(0.300, rel=1e-4)


@pytest.mark.parametrize("swing", [0.147 - 1e-4, 0.153 + 1e-4, 0.075, 0.300, 0.0])
def test_pins_off_fail(swing):
    with pytest.raises(SimulatorError, match="mVppd wanted"):
        thd_trim_bench.check_pins(swing)


@pytest.mark.parametrize("swing", [0.147 + 1e-4, 0.153 - 1e-4])
def test_pins_within_tolerance(swing):
    thd_trim_bench.check_pins(swing)


def test_pin_record_too_short_or_missing(tmp_path):
    pin_record(tmp_path / "pins.dat", 0.0375, -0.0375, stop=8.5e-9)
    with pytest.raises(DataError, match="record ends at 8.5 ns"):
        thd_trim_bench.pin_swing(tmp_path / "pins.dat")
    with pytest.raises(DataError, match="no such file"):
        thd_trim_bench.pin_swing(tmp_path / "missing.dat")


def test_residual_at_the_trimmed_code_is_checked():
    class Driver:
        levels = {"vd0": 1.2}

        def __call__(self, code, search):
            assert (code, search, self.levels) == (29, False, {})
            return 1.0e-3 + 20e-6

    result = trim.TrimResult(code=29, offset=0.25e-3, untrimmed=3.67e-3, span=32.8e-3, gain=4.0,
                             carry_steps=())
    with pytest.raises(trim.SampleChanged, match="code 29 reads 1.020000 mV"):
        thd_trim_bench.set_trimmed_code(Driver(), result)


# the command as signoff runs it

def project_with_fake(tmp_path, root, fake_ngspice, mode):
    return run_bench_command(tmp_path, root, fake_ngspice, mode, "flurx.thd_trim_bench")


def test_command_prints_figures(tmp_path, root, fake_ngspice):
    result = project_with_fake(tmp_path, root, fake_ngspice, "clean")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines()
                   if not line.startswith("#"))
    assert float(figures["thd_db"]) == pytest.approx(third_harmonic_db(), abs=0.02)
    assert figures["code"] == str(TRIMMED_CODE)
    assert float(figures["offset_mv"]) == pytest.approx(0.25, abs=1e-4)
    # the trim rows read the same run: at midscale with search low the fake reads its 3.1 mV
    # of offset and half of its 1.14 mV LSB, and its span is 31.5 LSB less that offset
    assert float(figures["untrimmed_mv"]) == pytest.approx(3.67, abs=1e-4)
    assert float(figures["span_mv"]) == pytest.approx(31.5 * 1.14 - 3.1, abs=1e-3)
    assert "# input pins 150 mVppd at 1 GHz" in result.stdout
    assert (tmp_path / "run/thd_trim.sp").read_text().startswith("flurx thd bench")


@pytest.mark.parametrize("mode", ["truncate", "tran_error", "garbled"])
def test_command_exits_non_zero(tmp_path, root, fake_ngspice, mode):
    result = project_with_fake(tmp_path, root, fake_ngspice, mode)
    assert result.returncode != 0
    assert "flurx.thd_trim_bench:" in result.stderr
    assert "thd_db" not in result.stdout


def test_command_with_unknown_corner(root):
    result = subprocess.run([sys.executable, "-m", "flurx.thd_trim_bench", "--corner", "nocorner"],
                            cwd=root, capture_output=True, text=True)
    assert result.returncode != 0 and "nocorner" in result.stderr


def test_command_seed_needs_corner(root):
    result = subprocess.run([sys.executable, "-m", "flurx.thd_trim_bench", "--seed", "3"],
                            cwd=root, capture_output=True, text=True)
    assert result.returncode != 0 and "--seed needs --corner" in result.stderr


# behavioural preamplifier with a termination and a cubic term, in the real bench circuit

def test_behavioural_preamp_in_ngspice(root, cases, tmp_path):
    need_ngspice()
    header = trim_bench.corner_header(
        trim_bench.find_corner(root / trim_bench.LIMITS, "typical"), None, PDK_ROOT)
    netlist = (cases / "behavioural_preamp_cubic.spice").read_text()
    deck = "\n".join(["flurx thd bench at the trimmed code", header, netlist,
                      (root / trim_bench.CIRCUIT).read_text(), ".end\n"])
    thd, swing, result, count, _ = thd_trim_bench.run_thd_trim(deck, tmp_path, 1.2, root, PDK_ROOT)
    assert result.code == TRIMMED_CODE
    assert result.offset == pytest.approx(3.1e-3 - 2.5 * 1.14e-3, abs=1e-7)
    # the 50 ohm legs halve the 75 mV sources exactly
    assert swing == pytest.approx(2 * PIN_AMPLITUDE, rel=1e-3)
    assert thd == pytest.approx(third_harmonic_db(), abs=0.05)
    assert count == 25
