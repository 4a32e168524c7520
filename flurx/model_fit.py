"""Block runs of stage1 and stage2, and the fit of model/preamp.va to them."""

import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from flurx.wrdata import DataError, read_wrdata

TOP = Path("cells/preamp.spice")
SLICER = Path("benches/slicer_load.spice")

COMMON_MODE = 0.80
SOURCE_RESISTANCE = 50.0
# Vsp sweeps and Esn mirrors it, so the pins see about the value of Vsp
# differentially, and the gates twice that of Vgp
SOURCE_SWEEP = 0.17
SOURCE_SWEEP_STEP = 0.005
GATE_SWEEP = 0.1
GATE_SWEEP_STEP = 0.005
# least sweep of the pins and of the gates, either way
LEAST_SWEEP = 0.15
START_FREQUENCY = 1e7
STOP_FREQUENCY = 1.5e10
POINTS_PER_DECADE = 20
LEAST_AC_POINTS = 40
LEAST_DC_POINTS = 21

STAGE1_DC = "stage1_dc.dat"
STAGE2_DC = "stage2_dc.dat"
BLOCKS_AC = "blocks_ac.dat"

# code 32 and code 31 on the pins, d0 first
CODE_32 = (0, 0, 0, 0, 0, 1)
CODE_31 = (1, 1, 1, 1, 1, 0)

OPERATING_VECTORS = ("v(midp)", "v(midn)", "v(outp)", "v(outn)", "i(vdacp)", "i(vdacn)",
                     "v(inp)", "v(inn)", "v(midp_held)", "v(midn_held)",
                     "v(outp_stage2)", "v(outn_stage2)", "v(gate)")
AC_VECTORS = ("stage1", "pins", "load1", "stage2", "load2")
# whole amplifier, pd low and high
SUPPLY_VECTORS = ("i(vdd)", "v(outp)", "v(outn)")
POWER_DOWN_SOURCE = "vpd"


class FitError(Exception):
    """A block run is unusable or the fit did not converge."""


# block-run deck

def top_level_loads(top_text, nodes):
    """Lines of the top level's route capacitors and well diodes on `nodes`, renamed.

    `nodes` maps a net of preamp.spice to the net of the run. Only capacitors
    from such a net to vss are taken, and isolbox instances whose well is such
    a net, since the extracted stage2 carries no diode for its well.
    """
    lines = []
    inside = False
    for line in top_text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == "preamp"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c") and len(words) == 4 and words[2] == "vss":
            name, node, _, value = words
            if node in nodes:
                lines.append(f"{name}_{nodes[node]} {nodes[node]} 0 {value}")
        elif inside and keyword.startswith("x") and len(words) > 4 and words[4] == "isolbox":
            name, well, supply, ground = words[:4]
            if well in nodes and ground == "vss":
                lines.append(" ".join([f"{name}_{nodes[well]}", nodes[well], supply, "0", *words[4:]]))
    if not lines:
        raise FitError(f"{TOP}: no route capacitor on {', '.join(nodes)}")
    return lines


def renamed(suffix, names):
    return {name: f"{name}{suffix}" for name in names}


def block_circuit(top_text, slicer_path):
    """Stage1 in its real load, a held copy for the load impedance, and stage2 alone.

    The stage1 run is wired here from the leaf cells, and not through
    preamp.spice, so that the model bench's comparison with the whole
    amplifier also checks the top level's wiring.
    """
    stage1_nets = ("inp", "inn", "midp", "midn", "outp", "outn", "nb1", "nbd", "pb1", "nb2", "vpw")
    held_nets = ("midp", "midn", "outp", "outn", "nb1", "nbd", "pb1", "nb2", "vpw")
    stage2_nets = ("outp", "outn", "nb2", "vpw")
    reference = "i=50u*(temper+273.15)/300.15"
    lines = [
        f".include {slicer_path}",
        "",
        "* supplies, code 32 and search low",
        "Vdd vdd 0 {vdd}",
        "Vload vload 0 {vdd}",
        *(f"Vd{bit} d{bit} 0 {'{vdd}' if level else 0}" for bit, level in enumerate(CODE_32)),
        "Vsearch search 0 0",
        "",
        "* stage1 run: 50 ohm a side, termination, bias, stage1, the DAC and stage2 with the slicer",
        f"Vcm cm 0 {COMMON_MODE}",
        "Vsp sp cm dc 0 ac 0.5",
        "Esn sn cm sp cm -1",
        f"Rsp sp inp {SOURCE_RESISTANCE:g}",
        f"Rsn sn inn {SOURCE_RESISTANCE:g}",
        f"Bref vdd iref {reference}",
        "Vpd pd 0 0",
        "Xtermination inp inn 0 termination",
        "Xbias iref pd nb1 pb1 nb2 nbd vsw vnw vpw hr vdd 0 bias",
        "Xstage1 inp inn midp midn nb1 nbd pb1 vnw vdd 0 stage1",
        "Vdacp midp dacp 0",
        "Vdacn midn dacn 0",
        "Xdac d0 d1 d2 d3 d4 d5 search dacp dacn nbd vsw vdd 0 trim_dac",
        "Xstage2 midp midn outp outn nb2 vpw hr vdd 0 stage2",
        "Xload outp outn vload 0 slicer_load",
        *top_level_loads(top_text, {name: name for name in stage1_nets}),
        "",
        "* stage1's load: a copy with its inputs held at the common mode and 1 A into midp/midn",
        f"Bref_held vdd iref_held {reference}",
        "Xbias_held iref_held pd nb1_held pb1_held nb2_held nbd_held vsw_held vnw_held vpw_held hr_held vdd 0 bias",
        "Xstage1_held cm cm midp_held midn_held nb1_held nbd_held pb1_held vnw_held vdd 0 stage1",
        "Xdac_held d0 d1 d2 d3 d4 d5 search midp_held midn_held nbd_held vsw_held vdd 0 trim_dac",
        "Xstage2_held midp_held midn_held outp_held outn_held nb2_held vpw_held hr_held vdd 0 stage2",
        "Xload_held outp_held outn_held vload 0 slicer_load",
        "Iheldp 0 midp_held dc 0 ac 0.5",
        "Iheldn 0 midn_held dc 0 ac -0.5",
        *top_level_loads(top_text, renamed("_held", held_nets)),
        "",
        "* stage2 run: gates at stage1's common mode, which the bench sets after the first op",
        f"Bref_stage2 vdd iref_stage2 {reference}",
        "Xbias_stage2 iref_stage2 pd nb1_stage2 pb1_stage2 nb2_stage2 nbd_stage2 vsw_stage2 "
        "vnw_stage2 vpw_stage2 hr_stage2 vdd 0 bias",
        "Vgate gate 0 0.7",
        "Vgp gp gate dc 0 ac 0.5",
        "Egn gn gate gp gate -1",
        "Xstage2_alone gp gn outp_stage2 outn_stage2 nb2_stage2 vpw_stage2 hr_stage2 vdd 0 stage2",
        "Xload_stage2 outp_stage2 outn_stage2 vload 0 slicer_load",
        *top_level_loads(top_text, renamed("_stage2", stage2_nets)),
        "",
        "* stage2's load: gates held, 1 A into its outputs",
        f"Bref_stage2held vdd iref_stage2held {reference}",
        "Xbias_stage2held iref_stage2held pd nb1_stage2held pb1_stage2held nb2_stage2held "
        "nbd_stage2held vsw_stage2held vnw_stage2held vpw_stage2held hr_stage2held vdd 0 bias",
        "Xstage2_stage2held gate gate outp_stage2held outn_stage2held nb2_stage2held vpw_stage2held hr_stage2held vdd 0 stage2",
        "Xload_stage2held outp_stage2held outn_stage2held vload 0 slicer_load",
        "Iloadp 0 outp_stage2held dc 0 ac 0.5",
        "Iloadn 0 outn_stage2held dc 0 ac -0.5",
        *top_level_loads(top_text, renamed("_stage2held", stage2_nets)),
    ]
    return "\n".join(lines) + "\n"


# supply current and power-down level of the whole amplifier

@dataclass
class SupplyRuns:
    """Operating points of the whole amplifier with pd low (awake) and high (asleep)."""

    awake: dict
    asleep: dict
    transient_fallbacks: int = 0


def run_supply(simulator, supply):
    """Two operating points on a deck around benches/fixture.spice, pd low then high.

    pd is put back low afterwards, so that later analyses of the same
    process see the amplifier awake.
    """
    before = simulator.transient_fallbacks
    awake = simulator.operating_point({POWER_DOWN_SOURCE: 0}, SUPPLY_VECTORS)
    asleep = simulator.operating_point({POWER_DOWN_SOURCE: supply}, SUPPLY_VECTORS)
    simulator.transact([f"alter {POWER_DOWN_SOURCE} dc=0"])
    return SupplyRuns(awake, asleep, simulator.transient_fallbacks - before)


def fit_supply(runs):
    """idd and iddpd from the current that Vdd delivers, and vopd from the outputs with pd high."""
    for name, values in (("pd low", runs.awake), ("pd high", runs.asleep)):
        missing = [vector for vector in SUPPLY_VECTORS if vector not in values]
        if missing:
            raise DataError(f"operating point with {name} lacks {', '.join(missing)}")
        if not all(math.isfinite(values[vector]) for vector in SUPPLY_VECTORS):
            raise DataError(f"operating point with {name} holds a NaN or infinite value")

    # ngspice counts a source's current from its + node through it, so a supply's is negative
    idd = -runs.awake["i(vdd)"]
    iddpd = -runs.asleep["i(vdd)"]
    if not idd > 0:
        raise FitError(f"the supply delivers {idd * 1e3:.4g} mA with pd low")
    if not 0 <= iddpd < idd:
        raise FitError(f"the supply delivers {iddpd * 1e6:.4g} uA with pd high, "
                       f"against {idd * 1e6:.4g} uA with pd low")
    vopd = (runs.asleep["v(outp)"] + runs.asleep["v(outn)"]) / 2
    return {"idd": idd, "iddpd": iddpd, "vopd": vopd}


# records of the block runs

@dataclass
class BlockRuns:
    """What the fit reads from the block runs."""

    operating_point: dict
    code_31: dict
    stage1_dc: dict
    stage2_dc: dict
    ac: dict


def code_levels(code, supply):
    return {f"vd{bit}": supply * level for bit, level in enumerate(code)}


def sweep_commands():
    source = f"dc vsp {-SOURCE_SWEEP:g} {SOURCE_SWEEP:g} {SOURCE_SWEEP_STEP:g}"
    gate = f"dc vgp {-GATE_SWEEP:g} {GATE_SWEEP:g} {GATE_SWEEP_STEP:g}"
    return [
        "set wr_singlescale", "set wr_vecnames",
        source,
        "let source = v(sp)-v(sn)", "let pins = v(inp)-v(inn)", "let mid = v(midp)-v(midn)",
        f"wrdata {STAGE1_DC} source pins mid",
        gate,
        "let gates = v(gp)-v(gn)", "let out = v(outp_stage2)-v(outn_stage2)",
        f"wrdata {STAGE2_DC} gates out",
    ]


def ac_commands():
    responses = {
        "stage1": "(v(midp)-v(midn))/(v(inp)-v(inn))",
        "pins": "(v(inp)-v(inn))/(v(sp)-v(sn))",
        "load1": "v(midp_held)-v(midn_held)",
        "stage2": "(v(outp_stage2)-v(outn_stage2))/(v(gp)-v(gn))",
        "load2": "v(outp_stage2held)-v(outn_stage2held)",
    }
    commands = [f"ac dec {POINTS_PER_DECADE} {START_FREQUENCY:g} {STOP_FREQUENCY:g}"]
    for name, expression in responses.items():
        commands += [f"let {name} = {expression}", f"let {name}_re = real({name})",
                     f"let {name}_im = imag({name})"]
    columns = " ".join(f"{name}_re {name}_im" for name in responses)
    return commands + [f"wrdata {BLOCKS_AC} {columns}"]


def run_blocks(simulator, supply, directory):
    """Operating points, the two sweeps and the ac run, in one ngspice process."""
    first = simulator.operating_point({}, OPERATING_VECTORS)
    common_mode = (first["v(midp)"] + first["v(midn)"]) / 2

    # stage2's gates move to stage1's common mode, and the code to 31, for one more op
    alterations = {"vgate": common_mode, **code_levels(CODE_31, supply)}
    second = simulator.operating_point(alterations, OPERATING_VECTORS)
    operating_point = dict(first)
    for name in ("v(outp_stage2)", "v(outn_stage2)", "v(gate)"):
        operating_point[name] = second[name]

    commands = [f"alter {source} dc={value:.9g}"
                for source, value in code_levels(CODE_32, supply).items()]
    simulator.transact(commands + sweep_commands())
    simulator.transact(ac_commands())
    return read_block_runs(directory, operating_point, second)


def check_span(path, scale, low, high, least):
    if len(scale) < least:
        raise DataError(f"{path}: {len(scale)} points, at least {least} needed")
    if np.any(np.diff(scale) <= 0):
        raise DataError(f"{path}: sweep does not increase")
    if scale[0] > low or scale[-1] < high:
        raise DataError(f"{path}: runs from {scale[0]:.4g} to {scale[-1]:.4g}, "
                        f"{low:.4g} to {high:.4g} needed")


def read_block_runs(directory, operating_point, code_31):
    directory = Path(directory)
    for values in (operating_point, code_31):
        missing = [name for name in OPERATING_VECTORS if name not in values]
        if missing:
            raise DataError(f"operating point lacks {', '.join(missing)}")
        if not all(math.isfinite(value) for value in values.values()):
            raise DataError("operating point holds a NaN or infinite value")

    stage1_dc = read_wrdata(directory / STAGE1_DC, ("source", "pins", "mid"))
    check_span(directory / STAGE1_DC, stage1_dc["pins"], -LEAST_SWEEP, LEAST_SWEEP,
               LEAST_DC_POINTS)
    stage2_dc = read_wrdata(directory / STAGE2_DC, ("gates", "out"))
    check_span(directory / STAGE2_DC, stage2_dc["gates"], -LEAST_SWEEP, LEAST_SWEEP,
               LEAST_DC_POINTS)

    columns = [f"{name}_{part}" for name in AC_VECTORS for part in ("re", "im")]
    record = read_wrdata(directory / BLOCKS_AC, columns)
    frequency = record[next(iter(record))]
    check_span(directory / BLOCKS_AC, frequency, START_FREQUENCY * 1.001, STOP_FREQUENCY * 0.999,
               LEAST_AC_POINTS)
    ac = {"frequency": frequency}
    for name in AC_VECTORS:
        ac[name] = record[f"{name}_re"] + 1j * record[f"{name}_im"]
        if np.any(ac[name] == 0):
            raise DataError(f"{directory / BLOCKS_AC}: {name} is zero at some frequency")
    return BlockRuns(operating_point, code_31, stage1_dc, stage2_dc, ac)


# the model's parameters and responses

@dataclass
class ModelParameters:
    """Parameters of model/preamp.va, under the same names."""

    rterm: float
    cin: float
    vos: float
    gm1: float
    cgd1: float
    v1: float
    is1: float
    rs1: float
    l1: float
    rp1: float
    c1: float
    vmid: float
    unit: float
    gm2: float
    v2: float
    fz2: float
    fp2: float
    r2: float
    c2: float
    vocm: float
    idd: float
    iddpd: float
    vopd: float

    def model_card(self, name="preamp_fit"):
        values = " ".join(f"{item.name}={getattr(self, item.name):.8g}" for item in fields(self))
        return f".model {name} preamp {values}"

    def at_bounds(self):
        """Names of the parameters that their fit left on a bound."""
        return [name for name, (low, high) in BOUNDS.items()
                if not low * 1.001 < getattr(self, name) < high / 1.001]

    def output_pole(self):
        return 1 / (2 * math.pi * self.r2 * self.c2)


def laplace(frequency):
    return 2j * math.pi * np.asarray(frequency)


def stage1_load(frequency, rs1, l1, rp1, c1):
    """One side's impedance: Rs + L in parallel with Rp and C."""
    s = laplace(frequency)
    return 1 / (1 / (rs1 + s * l1) + 1 / rp1 + s * c1)


def stage2_load(frequency, r2, c2):
    return r2 / (1 + laplace(frequency) * r2 * c2)


def lead_lag(frequency, fz2, fp2):
    frequency = np.asarray(frequency)
    return (1 + 1j * frequency / fz2) / (1 + 1j * frequency / fp2)


def pin_ratio(frequency, rterm, cin):
    """Pins over sources, for 50 ohm a side into the termination and cin on each pin."""
    input_impedance = 1 / (1 / rterm + laplace(frequency) * cin / 2)
    return input_impedance / (input_impedance + 2 * SOURCE_RESISTANCE)


def dac_current(code, search, unit):
    """Units sunk from midn less those sunk from midp; the half unit follows search."""
    return unit * (2 * code - 63 + 0.5 - search)


def stage1_load_dc(current, rs1, rp1, is1):
    """Differential voltage of the two loads for a differential current.

    Each side takes half the current into Rp in parallel with the inductor's
    Rs, whose current saturates at is1. Solved by bisection, since the side's
    current rises monotonically with its voltage.
    """
    half = np.asarray(current, dtype=float) / 2
    low = -rp1 * np.abs(half) - 1e-12
    high = rp1 * np.abs(half) + 1e-12
    for _ in range(80):
        middle = (low + high) / 2
        above = middle / rp1 + is1 * np.tanh(middle / (is1 * rs1)) > half
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return low + high


def stage1_dc(pins, gm1, v1, vos, rs1, rp1, is1, unit, code=32, search=0):
    current = gm1 * v1 * np.tanh((np.asarray(pins) + vos) / v1) + dac_current(code, search, unit)
    return stage1_load_dc(current, rs1, rp1, is1)


def stage2_dc(gates, parameters):
    return parameters.r2 * parameters.gm2 * parameters.v2 * np.tanh(np.asarray(gates)
                                                                    / parameters.v2)


# fits

# the pins' dc sweep that stage1's fit takes, wider than the 75 mV peak of the PAM4 record
STAGE1_DC_WINDOW = 0.1
# bounds of the tanh voltages and of the inductor's current
V1_RANGE = (0.02, 5.0)
IS1_RANGE = (1e-6, 0.1)
# Stage2's zero and pole nearly cancel in this design, so they are held
# within a decade of the ac run, where either can be seen.
LEAD_LAG_RANGE = (START_FREQUENCY, 10 * STOP_FREQUENCY)
BOUNDS = {"v1": V1_RANGE, "v2": V1_RANGE, "is1": IS1_RANGE, "fz2": LEAD_LAG_RANGE,
          "fp2": LEAD_LAG_RANGE}

# a fit whose log error (magnitude in nepers and phase in radians) is worse than this is refused
LARGEST_AC_ERROR = 0.03
# and a dc fit worse than this share of its swing
LARGEST_DC_ERROR = 0.03


@dataclass
class FitQuality:
    """Root-mean-square error of each fit."""

    stage1_ac: float
    stage1_dc: float
    stage2_ac: float
    stage2_dc: float
    pins_ac: float


def log_error(model, data):
    ratio = np.log(model / data)
    return np.concatenate([ratio.real, ratio.imag])


def solve(residual, start, name, bounds=None):
    if bounds is None:
        result = least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12,
                               gtol=1e-12, max_nfev=4000)
    else:
        result = least_squares(residual, np.clip(start, *bounds), bounds=bounds, method="trf",
                               xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=4000)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise FitError(f"{name} fit did not converge: {result.message}")
    return result.x, math.sqrt(np.mean(result.fun ** 2))


def check_error(name, error, largest):
    if not error <= largest:
        raise FitError(f"{name} fit leaves an rms error of {error:.3g}, more than {largest:g}")


def rlc_start(frequency, impedance):
    """Rs, L, Rp and C from a linear fit of the admittance (Levy's method).

    With Y = G + sC + 1 / (Rs + sL), Y Rs + s Y L - G Rs - s (G L + C Rs)
    + w^2 C L = 1, which is linear in Rs, L, G Rs, G L + C Rs and C L.
    """
    omega = 2 * math.pi * np.asarray(frequency)
    admittance = 1 / np.asarray(impedance)
    columns = [admittance, 1j * omega * admittance, -np.ones_like(omega),
               -1j * omega, omega ** 2 + 0j]
    matrix = np.column_stack(columns)
    scale = np.abs(matrix).max(axis=0)
    stacked = np.vstack([(matrix / scale).real, (matrix / scale).imag])
    target = np.concatenate([np.ones_like(omega), np.zeros_like(omega)])
    solution = np.linalg.lstsq(stacked, target, rcond=None)[0] / scale
    rs1, l1, conductance_rs, _, capacitance_l = solution
    level = abs(impedance[0])
    if rs1 <= 0 or l1 <= 0 or conductance_rs <= 0 or capacitance_l <= 0:
        return level, level / (2 * math.pi * frequency[len(frequency) // 2]), 4 * level, 1e-13
    return rs1, l1, rs1 / conductance_rs, capacitance_l / l1


def stage1_response(frequency, gm1, cgd1, rs1, l1, rp1, c1):
    """midp - midn over the pins, with the pair's gate-drain feed-through."""
    load = stage1_load(frequency, rs1, l1, rp1, c1 + cgd1)
    return (gm1 - laplace(frequency) * cgd1) * load


def fit_stage1_ac(frequency, stage1, load1):
    """gm1, cgd1 and the load's Rs, L, Rp and C, from stage1's response and its load.

    The held copy's inputs are at AC ground, so its load holds cgd1 as a
    capacitance to ground, beside c1.
    """
    rs1, l1, rp1, capacitance = rlc_start(frequency, load1)
    gm1 = abs(stage1[0] / load1[0])
    names = ("gm1", "cgd1", "rs1", "l1", "rp1", "c1")

    def residual(x):
        gm1, cgd1, rs1, l1, rp1, c1 = np.exp(x)
        return np.concatenate([
            log_error(stage1_response(frequency, gm1, cgd1, rs1, l1, rp1, c1), stage1),
            log_error(stage1_load(frequency, rs1, l1, rp1, c1 + cgd1), load1)])

    starts = [np.log([gm1, capacitance * share, rs1, l1, rp1, capacitance * (1 - share)])
              for share in (0.1, 0.4)]
    x, error = min((solve(residual, start, "stage1 ac") for start in starts),
                   key=lambda item: item[1])
    return dict(zip(names, np.exp(x))), error


def fit_stage1_dc(pins, mid, ac, unit):
    """v1, is1 and vos from the dc sweep, with gm1 and the load from the ac fit.

    Only the sweep within STAGE1_DC_WINDOW of zero is fitted. Beyond it one
    side's inductor runs out of current and its bleed leaves saturation, a
    hard clip that the model leaves out.
    """
    keep = np.abs(pins) <= STAGE1_DC_WINDOW
    pins, mid = pins[keep], mid[keep]
    swing = np.abs(mid).max()
    slope = ac["gm1"] * ac["rs1"] * ac["rp1"] / (ac["rs1"] + ac["rp1"])
    offset = np.interp(0.0, pins, mid) / slope - dac_current(32, 0, unit) / ac["gm1"]

    def residual(x):
        v1, is1 = np.exp(x[:2])
        model = stage1_dc(pins, ac["gm1"], v1, x[2] * 1e-3, ac["rs1"], ac["rp1"], is1, unit)
        return (model - mid) / swing

    bounds = ([math.log(V1_RANGE[0]), math.log(IS1_RANGE[0]), -50],
              [math.log(V1_RANGE[1]), math.log(IS1_RANGE[1]), 50])
    starts = [np.array([math.log(v1), math.log(is1), offset * 1e3])
              for v1 in (0.2, 1.0) for is1 in (ac["gm1"] * 0.02, ac["gm1"] * 0.2)]
    x, error = min((solve(residual, start, "stage1 dc", bounds) for start in starts),
                   key=lambda item: item[1])
    return {"v1": math.exp(x[0]), "is1": math.exp(x[1]), "vos": x[2] * 1e-3}, error


def fit_stage2_ac(frequency, stage2, load2):
    """gm2, the lead-lag and the output's R and C, from stage2's response and its load.

    R and C come from the load, so the output pole is told apart from the
    lead-lag's pole whichever lies lower.
    """
    admittance = 1 / load2
    omega = 2 * math.pi * frequency
    r2 = 1 / np.mean(admittance.real[:3])
    c2 = np.polyfit(omega, admittance.imag, 1)[0]
    if c2 <= 0:
        c2 = 1e-13

    # Levy's method on stage2 over its load: q (1 + s tp) = g (1 + s tz)
    ratio = stage2 / load2
    s = 1j * omega
    matrix = np.column_stack([np.ones_like(s), s, -s * ratio])
    stacked = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([ratio.real, ratio.imag])
    gain, gain_tz, tp = np.linalg.lstsq(stacked, target, rcond=None)[0]
    gm2 = abs(ratio[0])
    tz = gain_tz / gain if gain > 0 else 0
    fz2 = 1 / (2 * math.pi * tz) if tz > 0 else STOP_FREQUENCY
    fp2 = 1 / (2 * math.pi * tp) if tp > 0 else STOP_FREQUENCY
    names = ("gm2", "fz2", "fp2", "r2", "c2")

    def residual(x):
        gm2, fz2, fp2, r2, c2 = np.exp(x)
        load = stage2_load(frequency, r2, c2)
        return np.concatenate([log_error(gm2 * lead_lag(frequency, fz2, fp2) * load, stage2),
                               log_error(load, load2)])

    low, high = (math.log(value) for value in LEAD_LAG_RANGE)
    bounds = ([-np.inf, low, low, -np.inf, -np.inf], [np.inf, high, high, np.inf, np.inf])
    x, error = solve(residual, np.log([gm2, fz2, fp2, r2, c2]), "stage2 ac", bounds)
    return dict(zip(names, np.exp(x))), error


def fit_stage2_dc(gates, out, ac):
    """v2 from the dc sweep of the gates, with gm2 and R from the ac fit."""
    swing = np.abs(out).max()
    gain = ac["gm2"] * ac["r2"]

    def residual(x):
        v2 = math.exp(x[0])
        return (gain * v2 * np.tanh(gates / v2) - out) / swing

    bounds = ([math.log(V1_RANGE[0])], [math.log(V1_RANGE[1])])
    x, error = min((solve(residual, np.array([math.log(start)]), "stage2 dc", bounds)
                    for start in (0.2, 1.0)), key=lambda item: item[1])
    return {"v2": math.exp(x[0])}, error


def fit_pins(frequency, pins, source, response, stage1):
    """rterm from the dc sweep, and cin from the pins' ac response.

    The input also carries cgd1 to the opposite midp/midn, which swings by
    stage1's gain as well as the input's own.
    """
    ratio = np.polyfit(source, pins, 1)[0]
    if not 0 < ratio < 1:
        raise FitError(f"pins take {ratio:.4g} of the source, which no termination gives")
    rterm = 2 * SOURCE_RESISTANCE * ratio / (1 - ratio)
    miller = stage1["cgd1"] * (1 + stage1_response(
        frequency, *(stage1[name] for name in ("gm1", "cgd1", "rs1", "l1", "rp1", "c1"))))

    def residual(x):
        cin = math.exp(x[0])
        return log_error(pin_ratio(frequency, rterm, cin + miller), response)

    x, error = solve(residual, np.array([math.log(20e-15)]), "pins")
    return {"rterm": rterm, "cin": math.exp(x[0])}, error


def fit(runs, supply):
    """Every parameter of the model from the block runs and the supply runs at one corner."""
    ac = runs.ac
    frequency = ac["frequency"]
    point = runs.operating_point

    def dac(values):
        return values["i(vdacn)"] - values["i(vdacp)"]

    unit = (dac(point) - dac(runs.code_31)) / 2
    if not unit > 0:
        raise FitError(f"code 32 sinks {dac(point) * 1e6:.4g} uA, code 31 {dac(runs.code_31) * 1e6:.4g} uA, "
                       "so the DAC unit is not positive")

    stage1, stage1_ac_error = fit_stage1_ac(frequency, ac["stage1"], ac["load1"])
    curve1, stage1_dc_error = fit_stage1_dc(runs.stage1_dc["pins"], runs.stage1_dc["mid"],
                                            stage1, unit)
    stage2, stage2_ac_error = fit_stage2_ac(frequency, ac["stage2"], ac["load2"])
    curve2, stage2_dc_error = fit_stage2_dc(runs.stage2_dc["gates"], runs.stage2_dc["out"], stage2)
    pins, pins_error = fit_pins(frequency, runs.stage1_dc["pins"], runs.stage1_dc["source"],
                                ac["pins"], stage1)

    quality = FitQuality(stage1_ac_error, stage1_dc_error, stage2_ac_error, stage2_dc_error,
                         pins_error)
    for name in ("stage1_ac", "stage2_ac", "pins_ac"):
        check_error(name, getattr(quality, name), LARGEST_AC_ERROR)
    for name in ("stage1_dc", "stage2_dc"):
        check_error(name, getattr(quality, name), LARGEST_DC_ERROR)

    levels = {
        "vmid": (point["v(midp)"] + point["v(midn)"]) / 2,
        "vocm": (point["v(outp_stage2)"] + point["v(outn_stage2)"]) / 2,
        "unit": unit,
    }
    values = {**pins, **stage1, **curve1, **stage2, **curve2, **levels, **fit_supply(supply)}
    parameters = ModelParameters(**{name: float(value) for name, value in values.items()})
    return parameters, quality
