import dataclasses
import math

import numpy as np
import pytest

from conftest import write_wrdata
from flurx import model_fit
from flurx.model_fit import FitError, ModelParameters
from flurx.wrdata import DataError

KNOWN = ModelParameters(
    rterm=98.0, cin=60e-15, vos=1.5e-3, gm1=18e-3, cgd1=90e-15, v1=0.15, is1=0.5e-3,
    rs1=125.0, l1=8e-9, rp1=170.0, c1=500e-15, vmid=0.74, unit=11e-6, gm2=22e-3, v2=0.3,
    fz2=3e9, fp2=9e9, r2=160.0, c2=300e-15, vocm=0.80, idd=8.9e-3, iddpd=2.5e-6, vopd=1.19)


def frequencies():
    decades = math.log10(model_fit.STOP_FREQUENCY / model_fit.START_FREQUENCY)
    count = round(decades * model_fit.POINTS_PER_DECADE) + 1
    return np.logspace(math.log10(model_fit.START_FREQUENCY),
                       math.log10(model_fit.STOP_FREQUENCY), count)


def synthetic_ac(p):
    frequency = frequencies()
    stage1 = model_fit.stage1_response(frequency, p.gm1, p.cgd1, p.rs1, p.l1, p.rp1, p.c1)
    load2 = model_fit.stage2_load(frequency, p.r2, p.c2)
    return {
        "frequency": frequency,
        "stage1": stage1,
        "pins": model_fit.pin_ratio(frequency, p.rterm, p.cin + p.cgd1 * (1 + stage1)),
        "load1": model_fit.stage1_load(frequency, p.rs1, p.l1, p.rp1, p.c1 + p.cgd1),
        "stage2": p.gm2 * model_fit.lead_lag(frequency, p.fz2, p.fp2) * load2,
        "load2": load2,
    }


def operating_point(p, code):
    """An operating point of the block runs, with the DAC's current split over its sides."""
    current = model_fit.dac_current(code, 0, p.unit)
    values = {name: 0.5 for name in model_fit.OPERATING_VECTORS}
    values.update({"v(midp)": p.vmid + 1e-3, "v(midn)": p.vmid - 1e-3,
                   "v(outp_stage2)": p.vocm, "v(outn_stage2)": p.vocm,
                   "i(vdacp)": 300e-6 - current / 2, "i(vdacn)": 300e-6 + current / 2})
    return values


def synthetic_runs(p):
    pins = np.linspace(-0.17, 0.17, 69)
    ratio = p.rterm / (p.rterm + 2 * model_fit.SOURCE_RESISTANCE)
    mid = model_fit.stage1_dc(pins, p.gm1, p.v1, p.vos, p.rs1, p.rp1, p.is1, p.unit)
    gates = np.linspace(-0.2, 0.2, 41)
    return model_fit.BlockRuns(
        operating_point(p, 32), operating_point(p, 31),
        {"source": pins / ratio, "pins": pins, "mid": mid},
        {"gates": gates, "out": model_fit.stage2_dc(gates, p)},
        synthetic_ac(p))


def synthetic_supply(p):
    """Operating points of the whole amplifier, with Vdd's current negative as ngspice prints it."""
    return model_fit.SupplyRuns(
        {"i(vdd)": -p.idd, "v(outp)": p.vocm + 0.02, "v(outn)": p.vocm - 0.02},
        {"i(vdd)": -p.iddpd, "v(outp)": p.vopd + 1e-4, "v(outn)": p.vopd - 1e-4})


def fit_known(p):
    return model_fit.fit(synthetic_runs(p), synthetic_supply(p))


def assert_close(fitted, known, tolerance=0.02):
    for item in dataclasses.fields(known):
        expected = getattr(known, item.name)
        assert getattr(fitted, item.name) == pytest.approx(expected, rel=tolerance), item.name


def test_synthetic_blocks_are_fitted_back():
    fitted, quality = fit_known(KNOWN)
    assert_close(fitted, KNOWN)
    assert quality.stage1_ac < 1e-3 and quality.stage2_dc < 1e-3
    assert fitted.at_bounds() == []


def test_dac_unit_and_offset_are_told_apart():
    shifted = dataclasses.replace(KNOWN, vos=-2e-3, unit=15e-6)
    assert_close(fit_known(shifted)[0], shifted)


@pytest.mark.parametrize("output_pole, degeneration_pole, zero", [
    (3e9, 9e9, 5e9),
    (9e9, 3e9, 2e9),
])
def test_stage2_poles_keep_their_names(output_pole, degeneration_pole, zero):
    known = dataclasses.replace(KNOWN, c2=1 / (2 * math.pi * KNOWN.r2 * output_pole),
                                fp2=degeneration_pole, fz2=zero)
    fitted = fit_known(known)[0]
    assert fitted.output_pole() == pytest.approx(output_pole, rel=0.02)
    assert fitted.fp2 == pytest.approx(degeneration_pole, rel=0.02)
    assert fitted.fz2 == pytest.approx(zero, rel=0.02)


@pytest.mark.parametrize("rs1, rp1, l1", [(125.0, 170.0, 8e-9), (170.0, 125.0, 3e-9)])
def test_stage1_load_branches_keep_their_names(rs1, rp1, l1):
    known = dataclasses.replace(KNOWN, rs1=rs1, rp1=rp1, l1=l1)
    fitted = fit_known(known)[0]
    assert (fitted.rs1, fitted.rp1, fitted.l1) == pytest.approx((rs1, rp1, l1), rel=0.02)


def test_load_without_dc_path_through_rp():
    # at dc the two sides carry +-1 mA into Rp in parallel with the saturating Rs
    voltage = model_fit.stage1_load_dc(np.array([2e-3, -2e-3]), rs1=100.0, rp1=400.0, is1=0.5e-3)
    side = voltage[0] / 2
    assert side / 400 + 0.5e-3 * math.tanh(side / 0.05) == pytest.approx(1e-3, rel=1e-9)
    assert voltage[1] == pytest.approx(-voltage[0])
    small = model_fit.stage1_load_dc(np.array([2e-7]), 100.0, 400.0, 0.5e-3)[0]
    assert small == pytest.approx(2e-7 * 80.0, rel=1e-6)


def test_dac_current_follows_code_and_search():
    assert model_fit.dac_current(32, 0, 1.0) == 1.5
    assert model_fit.dac_current(31, 0, 1.0) == -0.5
    assert model_fit.dac_current(32, 1, 1.0) == 0.5
    assert model_fit.dac_current(0, 1, 1.0) == -63.5


def test_unusable_response_is_refused():
    runs = synthetic_runs(KNOWN)
    frequency = runs.ac["frequency"]
    # a notch that no stage1 of the model can make
    runs.ac["stage1"] = runs.ac["stage1"] * (1 - 0.9 / (1 + ((frequency - 2e9) / 2e8) ** 2))
    with pytest.raises(FitError, match="stage1_ac"):
        model_fit.fit(runs, synthetic_supply(KNOWN))


def test_dac_step_of_the_wrong_sign_is_refused():
    runs = synthetic_runs(KNOWN)
    runs = dataclasses.replace(runs, code_31=operating_point(KNOWN, 33))
    with pytest.raises(FitError, match="DAC unit"):
        model_fit.fit(runs, synthetic_supply(KNOWN))


# supply current and power-down level

def test_supply_figures_of_known_points():
    fitted = model_fit.fit_supply(synthetic_supply(KNOWN))
    assert fitted == pytest.approx({"idd": 8.9e-3, "iddpd": 2.5e-6, "vopd": 1.19}, rel=1e-12)


def supply_with(side, vector, value):
    runs = synthetic_supply(KNOWN)
    getattr(runs, side)[vector] = value
    return runs


@pytest.mark.parametrize("runs, message", [
    # a supply that takes current in, with pd low and with pd high
    (supply_with("awake", "i(vdd)", 8.9e-3), "delivers -8.9 mA with pd low"),
    (supply_with("asleep", "i(vdd)", 2.5e-6), "delivers -2.5 uA with pd high"),
    # pd that leaves the amplifier drawing as much as it does awake
    (supply_with("asleep", "i(vdd)", -8.9e-3), "delivers 8900 uA with pd high"),
])
def test_supply_of_the_wrong_sign_or_size_is_refused(runs, message):
    with pytest.raises(FitError, match=message):
        model_fit.fit_supply(runs)


@pytest.mark.parametrize("runs, message", [
    (supply_with("asleep", "v(outn)", math.nan), "pd high holds a NaN"),
    (supply_with("awake", "i(vdd)", math.inf), "pd low holds a NaN or infinite"),
])
def test_supply_with_a_bad_value_fails(runs, message):
    with pytest.raises(DataError, match=message):
        model_fit.fit_supply(runs)


class PowerDownSimulator:
    """Answers op with 9 mA and 0.8 V outputs while vpd is low, 0.5 uA and vdd while it is high."""

    def __init__(self):
        self.pd = 0.0
        self.transient_fallbacks = 0
        self.commands = []

    def operating_point(self, alterations, vectors):
        self.pd = alterations.get("vpd", self.pd)
        if self.pd > 0.6:
            self.transient_fallbacks += 1
            return {"i(vdd)": -0.5e-6, "v(outp)": 1.2, "v(outn)": 1.2}
        return {"i(vdd)": -9e-3, "v(outp)": 0.81, "v(outn)": 0.79}

    def transact(self, commands):
        self.commands += commands
        self.pd = 0.0


def test_supply_runs_take_pd_low_then_high_and_leave_it_low():
    simulator = PowerDownSimulator()
    runs = model_fit.run_supply(simulator, 1.2)
    assert runs.awake["i(vdd)"] == -9e-3 and runs.asleep["i(vdd)"] == -0.5e-6
    assert runs.transient_fallbacks == 1
    assert simulator.commands == ["alter vpd dc=0"]
    assert model_fit.fit_supply(runs) == pytest.approx({"idd": 9e-3, "iddpd": 0.5e-6,
                                                        "vopd": 1.2})


def test_supply_without_a_value_fails():
    runs = synthetic_supply(KNOWN)
    del runs.asleep["v(outp)"]
    with pytest.raises(DataError, match="pd high lacks v\\(outp\\)"):
        model_fit.fit_supply(runs)


def test_model_card_names_every_parameter():
    card = KNOWN.model_card("fit")
    assert card.startswith(".model fit preamp rterm=98 ")
    assert len(card.split()) == 3 + len(dataclasses.fields(KNOWN))
    assert "fz2=3e+09" in card and "vos=0.0015" in card


# records of the block runs

def write_runs(directory, p=KNOWN):
    runs = synthetic_runs(p)
    write_wrdata(directory / model_fit.STAGE1_DC, {"v-sweep": runs.stage1_dc["source"] / 2,
                                                   **runs.stage1_dc})
    write_wrdata(directory / model_fit.STAGE2_DC, {"v-sweep": runs.stage2_dc["gates"] / 2,
                                                   **runs.stage2_dc})
    columns = {"frequency": runs.ac["frequency"]}
    for name in model_fit.AC_VECTORS:
        columns[f"{name}_re"] = runs.ac[name].real
        columns[f"{name}_im"] = runs.ac[name].imag
    write_wrdata(directory / model_fit.BLOCKS_AC, columns)
    return runs


def read(directory):
    return model_fit.read_block_runs(directory, operating_point(KNOWN, 32),
                                     operating_point(KNOWN, 31))


def test_written_runs_read_back(tmp_path):
    runs = write_runs(tmp_path)
    back = read(tmp_path)
    assert back.ac["stage1"] == pytest.approx(runs.ac["stage1"], rel=1e-7)
    assert back.stage1_dc["mid"] == pytest.approx(runs.stage1_dc["mid"], rel=1e-7, abs=1e-12)
    assert_close(model_fit.fit(back, synthetic_supply(KNOWN))[0], KNOWN)


def cut_lines(path, keep):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:keep]) + "\n")


def replace_field(path, row, column, text):
    lines = path.read_text().splitlines()
    fields_ = lines[row].split()
    fields_[column] = text
    lines[row] = " ".join(fields_)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage, message", [
    (lambda d: (d / model_fit.BLOCKS_AC).unlink(), "no such file"),
    (lambda d: cut_lines(d / model_fit.BLOCKS_AC, 50), "runs from"),
    (lambda d: cut_lines(d / model_fit.BLOCKS_AC, 30), "points, at least"),
    (lambda d: cut_lines(d / model_fit.STAGE1_DC, 12), "points, at least|runs from"),
    (lambda d: cut_lines(d / model_fit.STAGE2_DC, 30), "runs from"),
    (lambda d: replace_field(d / model_fit.BLOCKS_AC, 5, 3, "nan"), "NaN"),
    (lambda d: replace_field(d / model_fit.STAGE1_DC, 7, 2, "0.0x1"), "not a number"),
    (lambda d: replace_field(d / model_fit.STAGE2_DC, 0, 1, "outx"), "missing column"),
    (lambda d: (d / model_fit.STAGE2_DC).write_text(
        (d / model_fit.STAGE2_DC).read_text() + "1 2\n"), "fields"),
])
def test_damaged_runs_fail(tmp_path, damage, message):
    write_runs(tmp_path)
    damage(tmp_path)
    with pytest.raises(DataError, match=message):
        read(tmp_path)


def test_operating_point_with_a_missing_or_bad_value_fails(tmp_path):
    write_runs(tmp_path)
    point = operating_point(KNOWN, 32)
    del point["i(vdacn)"]
    with pytest.raises(DataError, match="lacks i\\(vdacn\\)"):
        model_fit.read_block_runs(tmp_path, point, operating_point(KNOWN, 31))
    point = operating_point(KNOWN, 32)
    point["v(midp)"] = math.nan
    with pytest.raises(DataError, match="NaN"):
        model_fit.read_block_runs(tmp_path, point, operating_point(KNOWN, 31))


# the block-run deck

TOP = """\
.subckt preamp inp inn outp outn d0 d1 d2 d3 d4 d5 search pd iref vdd vss
Xstage1 inp inn midp midn nb1 nbd pb1 vnw vdd vss stage1
* routes
Cw_route_midp midp vss 35f
Cw_route_outp outp vss 20f
Cw_route_nb1 nb1 vss 20f
Xwell_stage2 vpw vdd vss isolbox w=14.8u l=36.9u $ the well's junctions
.ends preamp
Cstray midp vss 1p
"""


def test_top_level_loads_only_on_the_run_nets():
    lines = model_fit.top_level_loads(TOP, {"midp": "midp_held", "outp": "outp_held"})
    assert lines == ["Cw_route_midp_midp_held midp_held 0 35f",
                     "Cw_route_outp_outp_held outp_held 0 20f"]
    lines = model_fit.top_level_loads(TOP, {"vpw": "vpw_stage2"})
    assert lines == ["Xwell_stage2_vpw_stage2 vpw_stage2 vdd 0 isolbox w=14.8u l=36.9u"]
    with pytest.raises(FitError, match="no route capacitor"):
        model_fit.top_level_loads(TOP, {"inp": "inp"})


def test_block_circuit_takes_every_route_of_the_top_level(root):
    top = (root / model_fit.TOP).read_text()
    circuit = model_fit.block_circuit(top, "slicer.spice")
    routes = [line for line in top.splitlines() if line.startswith("Cw_")]
    for line in routes:
        name, node, _, value = line.split()
        assert f"{name}_{node} {node} 0 {value}" in circuit
    # every stage2 of the runs keeps the well's junctions that its extraction lacks
    assert circuit.count(" isolbox ") == 4
    # stage1's run is wired from the leaf cells, never through the top level
    assert "preamp" not in circuit
    assert "Xstage2 midp midn outp outn nb2 vpw hr vdd 0 stage2" in circuit
