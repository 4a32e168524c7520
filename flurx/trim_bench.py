"""Trim bench: one trim of one mismatch sample in one ngspice process."""

import argparse
import os
import resource
import sys
import tomllib
from pathlib import Path

from flurx import trim
from flurx.ngspice import Simulator, SimulatorError, spiceinit
from flurx.wrdata import DataError

CIRCUIT = Path("benches/trim_circuit.spice")
TOP = Path("cells/preamp.spice")
LIMITS = Path("signoff/flurx.limits.toml")
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OUTPUT = "v(outp)-v(outn)"
INPUT = "v(inp)-v(inn)"
SUPPLY = "v(vdd)"
SUPPLY_TOLERANCE = 1e-3
INPUT_TOLERANCE = 1e-3


class BenchError(Exception):
    """The bench cannot be set up."""


def read_file(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    return path.read_text()


def find_corner(limits, name):
    table = tomllib.loads(read_file(limits))
    for corner in table.get("corner", []):
        if corner.get("name") == name:
            return corner
    raise BenchError(f"{limits}: no corner named {name}")


def corner_header(corner, seed, pdk_root):
    """The header that signoff writes for a corner, with or without a sample."""
    models = Path(pdk_root) / MODELS
    suffix = "_mismatch" if seed is not None else ""
    process, res, cap, hbt = (corner[key] for key in ("process", "res", "cap", "hbt"))
    lines = [
        f"* {corner['name']} sample {seed}" if seed is not None else f"* {corner['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {models}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {models}/cornerRES.lib res_{res}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{cap}{suffix}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}{suffix}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={seed if seed is not None else 1}",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
    ]
    lines += [f".param {key}={value:g}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def leaf_netlist(root):
    cells = sorted(path for path in (Path(root) / "cells").glob("*.spice") if path.name != TOP.name)
    if not cells:
        raise BenchError(f"{Path(root) / 'cells'}: no leaf cells")
    return "".join(read_file(path) for path in cells)


def compose_deck(header, netlist, root, title="flurx trim bench"):
    parts = [f"{title}\n", header, netlist,
             read_file(Path(root) / TOP), read_file(Path(root) / CIRCUIT), ".end\n"]
    return "\n".join(part.rstrip("\n") + "\n" for part in parts)


class PinDriver:
    """Moves the code, search and input sources of the trim circuit with alter.

    The differential input is the voltage at the input pins. The 50 ohm
    sources and the 100 ohm termination divide the source step by about 2,
    so the first step sets the source to pin ratio and is run again if the
    pins missed it.
    """

    def __init__(self, simulator, supply):
        self.simulator = simulator
        self.supply = supply
        self.levels = {}
        self.pin_ratio = 0.5
        self.count = 0

    def pin_levels(self, code, search, source_step):
        if not 0 <= code <= trim.FULL_SCALE:
            raise ValueError(f"code {code} out of range")
        levels = {f"vd{bit}": self.supply * (code >> bit & 1) for bit in range(trim.BITS)}
        levels["vsearch"] = self.supply if search else 0.0
        levels["vstepp"] = source_step / 2
        levels["vstepn"] = -source_step / 2
        return levels

    def operate(self, code, search, source_step):
        levels = self.pin_levels(code, search, source_step)
        changed = {source: value for source, value in levels.items()
                   if self.levels.get(source) != value}
        values = self.simulator.operating_point(changed, (OUTPUT, INPUT, SUPPLY))
        self.levels = levels
        self.count += 1
        if abs(values[SUPPLY] - self.supply) > SUPPLY_TOLERANCE:
            raise SimulatorError(f"v(vdd) is {values[SUPPLY]:.4g} V, the bench expects {self.supply:g} V")
        return values

    def missed(self, values, differential_input):
        return abs(values[INPUT] - differential_input) > INPUT_TOLERANCE * abs(differential_input)

    def __call__(self, code, search, differential_input=0.0):
        source_step = differential_input / self.pin_ratio
        values = self.operate(code, search, source_step)
        if differential_input and self.missed(values, differential_input):
            self.pin_ratio = values[INPUT] / source_step
            values = self.operate(code, search, differential_input / self.pin_ratio)
            if self.missed(values, differential_input):
                raise SimulatorError(f"input pins at {values[INPUT] * 1e3:.4g} mV, "
                                   f"{differential_input * 1e3:.4g} mV wanted")
        return values[OUTPUT]


def open_simulator(deck_text, directory, root, pdk_root, command=("ngspice", "-p"),
                   deck_name="trim.sp"):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(spiceinit(pdk_root, root))
    (directory / deck_name).write_text(deck_text)
    return Simulator(deck_name, directory, command)


def run_trim(deck_text, directory, supply, root, pdk_root, command=("ngspice", "-p")):
    with open_simulator(deck_text, directory, root, pdk_root, command) as simulator:
        driver = PinDriver(simulator, supply)
        result = trim.trim(driver)
    return result, driver.count, simulator.transient_fallbacks


def ngspice_cpu():
    """CPU seconds of the ngspice processes that have ended so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def trim_lines(result):
    """The trim's figures and its gain and carry steps, as the trim rows read them."""
    return [
        f"offset_mv = {result.offset * 1e3:.6g}",
        f"untrimmed_mv = {result.untrimmed * 1e3:.6g}",
        f"span_mv = {result.span * 1e3:.6g}",
        f"code = {result.code}",
        f"# DC gain {result.gain:.5g}, carry steps "
        + " ".join(f"{step * 1e3:.4g}" for step in result.carry_steps) + " mV at the output",
    ]


def fallback_lines(fallbacks):
    if not fallbacks:
        return []
    return [f"# {fallbacks} operating points were found by ngspice's transient fallback"]


def report(result, count, fallbacks):
    lines = trim_lines(result) + [f"# {count} operating points, {ngspice_cpu():.2f} s of ngspice CPU"]
    return "\n".join(lines + fallback_lines(fallbacks))


def signoff_setup():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set, and no --corner given")
    header = read_file(os.environ["SIGNOFF_HEADER"])
    netlist = read_file(os.environ["SIGNOFF_NETLIST"])
    return header, netlist, Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def standalone_setup(corner_name, seed, root, pdk_root, bench="trim"):
    corner = find_corner(Path(root) / LIMITS, corner_name)
    header = corner_header(corner, seed, pdk_root)
    folder = corner_name if seed is None else f"{corner_name}_sample{seed}"
    return header, leaf_netlist(root), Path(root) / "build" / bench / folder, float(corner["vdd"])


def bench_setup(arguments, root, pdk_root, bench="trim"):
    """Header, cells, run folder and supply, from signoff or from --corner and --seed."""
    if arguments.corner:
        return standalone_setup(arguments.corner, arguments.seed, root, pdk_root, bench)
    if arguments.seed is not None:
        raise BenchError("--seed needs --corner")
    return signoff_setup()


def parse_arguments(argv, module="flurx.trim_bench"):
    parser = argparse.ArgumentParser(prog=f"python3 -m {module}")
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--seed", type=int, help="mismatch sample, with --corner")
    return parser.parse_args(argv)


def run_command(argv, module, bench, title, run, report):
    """A bench that trims first: set up from signoff or --corner, run, print the report."""
    arguments = parse_arguments(argv, module)
    root = Path.cwd()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        header, netlist, directory, supply = bench_setup(arguments, root, pdk_root, bench)
        deck = compose_deck(header, netlist, root, title)
        text = report(*run(deck, directory, supply, root, pdk_root))
    except (BenchError, SimulatorError, trim.TrimError, DataError, KeyError, ValueError) as error:
        print(f"{module}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


def main(argv=None):
    arguments = parse_arguments(argv)
    root = Path.cwd()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        header, netlist, directory, supply = bench_setup(arguments, root, pdk_root)
        deck = compose_deck(header, netlist, root)
        result, count, fallbacks = run_trim(deck, directory, supply, root, pdk_root)
    except (BenchError, SimulatorError, trim.TrimError, KeyError, ValueError) as error:
        print(f"flurx.trim_bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(report(result, count, fallbacks))
    return 0


if __name__ == "__main__":
    sys.exit(main())
