"""Model bench: block runs, the fit, then the model beside the transistors."""

import os
import resource
import subprocess
import sys
from dataclasses import fields
from pathlib import Path

import numpy as np

from flurx import eye, model_fit, pam4, trim_bench
from flurx.ngspice import Simulator, SimulatorError, spiceinit
from flurx.post import check_finite, read_transient
from flurx.wrdata import DataError, read_wrdata

MODEL = Path("model/preamp.va")
FIXTURE = Path("benches/fixture.spice")
PRBS7_STIMULUS = Path("benches/pam4_stimulus.spice")
PRBS13_STIMULUS = "prbs13_stimulus.spice"
OSDI = "preamp.osdi"
MODEL_CARD = "preamp_fit"

BLOCKS_DECK = "blocks.sp"
TRANSISTOR_AC_DECK = "transistor_ac.sp"
TRANSISTOR_PAM4_DECK = "transistor_pam4.sp"
MODEL_DECK = "model.sp"
TRANSISTOR_AC = "transistor_ac.dat"
TRANSISTOR_PAM4 = "transistor_pam4.dat"
MODEL_AC = "model_ac.dat"
MODEL_PAM4 = "model_pam4.dat"

GAIN_FREQUENCY = 1e9
NOTE_FREQUENCIES = (1e8, 1e9)
AC_COMMAND = "ac dec 50 1e7 2e10"
# The transistor record steps by 5 ps as the pam4 bench does, which keeps
# this bench inside its CPU budget and still gives the eye 40 points a
# symbol. The model runs at the same step.
PAM4_STEP = 5e-12
LONGEST_EYE_STEP = pam4.UNIT_INTERVAL / 16
OPTIONS = ".option reltol=1e-4 method=gear"


class BenchError(Exception):
    """The bench cannot be set up or its model does not compile."""


def compile_model(root, directory, command="openvaf"):
    source = Path(root) / MODEL
    if not source.is_file():
        raise BenchError(f"{source}: no such file")
    target = Path(directory) / OSDI
    target.unlink(missing_ok=True)
    try:
        result = subprocess.run([command, str(source), "-o", str(target)],
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command} is not installed") from None
    if result.returncode != 0 or not target.is_file():
        message = (result.stderr or result.stdout).strip().splitlines()
        raise BenchError(f"{command} failed on {source}: {' | '.join(message[-3:])}")
    return target


def run_folder_spiceinit(pdk_root, root, osdi):
    return spiceinit(pdk_root, root) + f"osdi {Path(osdi).resolve()}\n"


def deck(title, *parts):
    return "\n".join([title, *(part.rstrip("\n") for part in parts), ".end"]) + "\n"


# transistor runs

def source_lines(names=("sp", "sn"), pins=("inp", "inn"), small_signal=True):
    positive, negative = names
    lines = []
    if small_signal:
        lines += [f"Vcm cm_{positive} 0 {model_fit.COMMON_MODE}",
                  f"V{positive} {positive} cm_{positive} dc 0 ac 0.5",
                  f"V{negative} {negative} cm_{positive} dc 0 ac -0.5"]
    lines += [f"R{positive} {positive} {pins[0]} {model_fit.SOURCE_RESISTANCE:g}",
              f"R{negative} {negative} {pins[1]} {model_fit.SOURCE_RESISTANCE:g}"]
    return "\n".join(lines)


def transistor_ac_deck(header, netlist, root):
    circuit = "\n".join([
        f".include {Path(root).resolve() / FIXTURE}",
        "* 50 ohm a side at 0.80 V common mode, 1 V differential",
        source_lines(),
    ])
    return deck("flurx model bench: whole amplifier, ac", header, netlist, OPTIONS, circuit)


def transistor_pam4_deck(header, netlist, root):
    circuit = "\n".join([
        f".include {Path(root).resolve() / FIXTURE}",
        f".include {Path(root).resolve() / PRBS7_STIMULUS}",
        "* the pam4 bench's PRBS7 source through 50 ohm a side",
        "Xsource sp sn pam4_source",
        source_lines(small_signal=False),
    ])
    return deck("flurx model bench: whole amplifier, PRBS7", header, netlist, OPTIONS, circuit)


def ac_commands(data, outputs=("outp", "outn"), sources=("sp", "sn"), name="gain"):
    response = f"(v({outputs[0]})-v({outputs[1]}))/(v({sources[0]})-v({sources[1]}))"
    return [AC_COMMAND, f"let {name} = {response}", f"let {name}_re = real({name})",
            f"let {name}_im = imag({name})", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {data} {name}_re {name}_im"]


def tran_command(stop):
    step = f"{PAM4_STEP * 1e12:g}p"
    return f"tran {step} {stop * 1e9:.6g}n 0 {step}"


def transistor_pam4_commands():
    return ["save v(outp) v(outn)", tran_command(pam4.stop_time()), "set wr_singlescale",
            "set wr_vecnames", "let prbs7 = v(outp)-v(outn)", f"wrdata {TRANSISTOR_PAM4} prbs7"]


# model runs

def model_deck(parameters, supply, root, prbs13_path):
    codes = [f"Vd{bit} d{bit} 0 {supply * level:g}"
             for bit, level in enumerate(model_fit.CODE_32)]
    lines = [
        parameters.model_card(MODEL_CARD),
        f".include {prbs13_path}",
        f".include {Path(root).resolve() / PRBS7_STIMULUS}",
        "",
        "* supply, code 32, search and pd low",
        f"Vdd vdd 0 {supply:g}",
        *codes,
        "Vsearch search 0 0",
        "Vpd pd 0 0",
        "",
        "* ac: 50 ohm a side at 0.80 V common mode; the model holds the slicer's load in its own C",
        source_lines(),
        f"Nac inp inn outp outn d0 d1 d2 d3 d4 d5 search pd vdd 0 {MODEL_CARD}",
        "",
        "* the long PRBS13 record",
        "Xprbs13 sp13 sn13 pam4_source_prbs13",
        source_lines(("sp13", "sn13"), ("inp13", "inn13"), small_signal=False),
        f"Nprbs13 inp13 inn13 outp13 outn13 d0 d1 d2 d3 d4 d5 search pd vdd 0 {MODEL_CARD}",
        "",
        "* the pam4 bench's PRBS7 record",
        "Xprbs7 sp7 sn7 pam4_source",
        source_lines(("sp7", "sn7"), ("inp7", "inn7"), small_signal=False),
        f"Nprbs7 inp7 inn7 outp7 outn7 d0 d1 d2 d3 d4 d5 search pd vdd 0 {MODEL_CARD}",
        "",
        "* supply current with pd low and high, each copy on its own supply, inputs at the common mode",
        f"Vddawake vddawake 0 {supply:g}",
        "Rawakep cm_sp inpawake 50",
        "Rawaken cm_sp innawake 50",
        "Nawake inpawake innawake outpawake outnawake d0 d1 d2 d3 d4 d5 search pd vddawake 0 "
        f"{MODEL_CARD}",
        f"Vddasleep vddasleep 0 {supply:g}",
        "Rasleepp cm_sp inpasleep 50",
        "Rasleepn cm_sp innasleep 50",
        "Nasleep inpasleep innasleep outpasleep outnasleep d0 d1 d2 d3 d4 d5 search vddasleep "
        f"vddasleep 0 {MODEL_CARD}",
    ]
    return deck("flurx model bench: fitted model", "\n".join(lines))


MODEL_SUPPLY_VECTORS = ("i(vddawake)", "i(vddasleep)", "v(outpasleep)", "v(outnasleep)")


def model_pam4_commands():
    return [
        "save v(outp13) v(outn13) v(outp7) v(outn7)",
        tran_command(pam4.stop_time(pam4.PRBS13)),
        "let prbs13 = v(outp13)-v(outn13)",
        "let prbs7 = v(outp7)-v(outn7)",
        f"wrdata {MODEL_PAM4} prbs13 prbs7",
    ]


# measurements

def read_response(path, name="gain"):
    record = read_wrdata(path, (f"{name}_re", f"{name}_im"))
    frequency = record[next(iter(record))]
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise DataError(f"{path}: frequency does not increase")
    return frequency, record[f"{name}_re"] + 1j * record[f"{name}_im"]


def gain_db(frequency, response, at):
    """Gain in dB at `at`, interpolated on a log frequency scale."""
    if not frequency[0] <= at <= frequency[-1]:
        raise DataError(f"{at:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise DataError("response is zero at some frequency")
    return float(np.interp(np.log(at), np.log(frequency), 20 * np.log10(magnitude)))


def read_record(path, name):
    record = read_transient(path, (name,))
    time_points = record["time"]
    longest = np.diff(time_points).max()
    if longest > LONGEST_EYE_STEP:
        raise DataError(f"{path}: time step of {longest * 1e12:.3g} ps is too coarse for the eye")
    return time_points, record[name]


def record_rlm(time_points, differential, pattern):
    """Level separation mismatch ratio at the delay of the widest smallest eye."""
    delay, eyes, levels = eye.best_eye(time_points, differential, pattern)
    return eye.level_mismatch_ratio(levels), delay, eyes


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# the bench

def run_bench(header, netlist, directory, supply, root, pdk_root, command=("ngspice", "-p"),
              compiler="openvaf"):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    for stale in (model_fit.STAGE1_DC, model_fit.STAGE2_DC, model_fit.BLOCKS_AC, TRANSISTOR_AC,
                  TRANSISTOR_PAM4, MODEL_AC, MODEL_PAM4, PRBS13_STIMULUS):
        (directory / stale).unlink(missing_ok=True)

    osdi = compile_model(root, directory, compiler)
    (directory / ".spiceinit").write_text(run_folder_spiceinit(pdk_root, root, osdi))
    top = trim_bench.read_file(Path(root) / model_fit.TOP)

    # block runs
    blocks = deck("flurx model bench: stage1 and stage2 block runs", header, netlist, OPTIONS,
                  model_fit.block_circuit(top, Path(root).resolve() / model_fit.SLICER))
    (directory / BLOCKS_DECK).write_text(blocks)
    with Simulator(BLOCKS_DECK, directory, command) as simulator:
        runs = model_fit.run_blocks(simulator, supply, directory)

    # transistors, then the fit, which takes its supply figures from the ac deck's operating points
    (directory / TRANSISTOR_AC_DECK).write_text(transistor_ac_deck(header, netlist, root))
    with Simulator(TRANSISTOR_AC_DECK, directory, command) as simulator:
        simulator.transact(ac_commands(TRANSISTOR_AC))
        transistor_supply = model_fit.run_supply(simulator, supply)
    parameters, quality = model_fit.fit(runs, transistor_supply)
    (directory / TRANSISTOR_PAM4_DECK).write_text(transistor_pam4_deck(header, netlist, root))
    with Simulator(TRANSISTOR_PAM4_DECK, directory, command) as simulator:
        simulator.transient(transistor_pam4_commands())

    # model
    prbs13 = directory / PRBS13_STIMULUS
    prbs13.write_text(pam4.stimulus_deck(pam4.PRBS13, "pam4_source_prbs13",
                                         "Written by flurx.model_bench for this run"))
    (directory / MODEL_DECK).write_text(model_deck(parameters, supply, root, prbs13.resolve()))
    with Simulator(MODEL_DECK, directory, command) as simulator:
        supply_values = simulator.operating_point({}, MODEL_SUPPLY_VECTORS)
        simulator.transact(ac_commands(MODEL_AC))
        simulator.transient(model_pam4_commands())

    return measure(directory, parameters, quality, transistor_supply, supply_values)


def supply_notes(transistors, model):
    """Supply current with pd low and high, and the outputs with pd high, model beside transistors.

    `transistors` is a model_fit.SupplyRuns, and `model` the values of MODEL_SUPPLY_VECTORS.
    """
    check_finite(model)
    awake, asleep = transistors.awake, transistors.asleep
    notes = [
        f"supply current with pd low: model {-model['i(vddawake)'] * 1e3:.4f} mA, "
        f"transistors {-awake['i(vdd)'] * 1e3:.4f} mA",
        f"supply current with pd high: model {-model['i(vddasleep)'] * 1e6:.4g} uA, "
        f"transistors {-asleep['i(vdd)'] * 1e6:.4g} uA",
        "outp and outn with pd high: model "
        f"{model['v(outpasleep)']:.4f} and {model['v(outnasleep)']:.4f} V, transistors "
        f"{asleep['v(outp)']:.4f} and {asleep['v(outn)']:.4f} V",
    ]
    if transistors.transient_fallbacks:
        notes.append(f"{transistors.transient_fallbacks} of the transistors' supply operating "
                     "points fell back to a transient op")
    return notes


def measure(directory, parameters, quality, transistor_supply, model_supply):
    directory = Path(directory)
    model_frequency, model_response = read_response(directory / MODEL_AC)
    transistor_frequency, transistor_response = read_response(directory / TRANSISTOR_AC)
    model_gain = {at: gain_db(model_frequency, model_response, at) for at in NOTE_FREQUENCIES}
    transistor_gain = {at: gain_db(transistor_frequency, transistor_response, at)
                       for at in NOTE_FREQUENCIES}

    long_time, long_record = read_record(directory / MODEL_PAM4, "prbs13")
    rlm, delay, _ = record_rlm(long_time, long_record, pam4.PRBS13)
    model_prbs7 = record_rlm(long_time, read_wrdata(directory / MODEL_PAM4, ("prbs7",))["prbs7"],
                             pam4.PRBS7)[0]
    transistor_prbs7 = record_rlm(*read_record(directory / TRANSISTOR_PAM4, "prbs7"),
                                  pam4.PRBS7)[0]

    figures = {
        "gain_err_db": model_gain[GAIN_FREQUENCY] - transistor_gain[GAIN_FREQUENCY],
        "rlm": rlm,
    }
    check_finite(figures)
    notes = [
        "gains are from the sources, because the model carries the termination",
        *(f"gain at {at / 1e9:g} GHz: model {model_gain[at]:.4f} dB, "
          f"transistors {transistor_gain[at]:.4f} dB" for at in NOTE_FREQUENCIES),
        f"PRBS13 rlm sampled {delay / pam4.UNIT_INTERVAL:.4g} UI after each symbol starts",
        f"PRBS7 rlm of the pam4 bench's record: model {model_prbs7:.4f}, "
        f"transistors {transistor_prbs7:.4f}, both at a {PAM4_STEP * 1e12:g} ps step",
        "fitted: " + " ".join(f"{item.name}={getattr(parameters, item.name):.5g}"
                              for item in fields(parameters)),
        f"output pole {parameters.output_pole() / 1e9:.4g} GHz",
        "on a bound of its fit, so not set by the block runs: "
        + (", ".join(parameters.at_bounds()) or "none"),
        "fit rms errors: " + " ".join(f"{item.name} {getattr(quality, item.name):.3g}"
                                      for item in fields(quality)),
        *supply_notes(transistor_supply, model_supply),
    ]
    return figures, notes


def report(figures, notes, cpu):
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines += [f"# {note}" for note in notes]
    lines.append(f"# {cpu:.1f} s of CPU, ngspice and OpenVAF included")
    return "\n".join(lines)


def main(argv=None):
    arguments = trim_bench.parse_arguments(argv, "flurx.model_bench")
    root = Path.cwd()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        header, netlist, directory, supply = trim_bench.bench_setup(arguments, root, pdk_root,
                                                                    "model")
        figures, notes = run_bench(header, netlist, directory, supply, root, pdk_root)
    except (BenchError, trim_bench.BenchError, SimulatorError, model_fit.FitError, DataError,
            KeyError, ValueError) as error:
        print(f"flurx.model_bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(report(figures, notes, cpu_seconds()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
