"""Tests of the real-number model and its bench."""

import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import bench  # noqa: E402

# A corner written by hand, near tt
CORNER = {
    "temp_c": 27, "c_fly": 78e-12, "r_charge": 50, "r_deliver": 115, "c_bottom": 1.5e-12,
    "e_gate_vdd": 1.2e-12, "e_gate_vin": 0.26e-12, "t_charge_on": 1.5e-9, "t_charge_off": 0.5e-9,
    "t_deliver_on": 2e-9, "t_deliver_off": 1e-9, "t_phase": 2e-9, "t_phase_powerup": 3e-9,
    "t_reg_rise": 5e-9, "t_reg_fall": 5e-9, "t_entry": 1e-9, "t_holdoff": 30e-9, "t_timeout": 30e-9,
    "t_done": 1.1e-9, "t_exit": 1e-9, "t_share": 10e-9, "i_controller": 3e-6, "e_controller": 1e-12,
    "i_controller_vin": 0, "i_phase": 5e-6, "i_regulation": 4e-6, "i_bias": 1e-6, "i_vdd_divider": 0.5e-6,
    "i_vin_divider": 0.85e-6, "i_startup_vin": 0, "i_startup_vdd": 1e-6, "i_decap_060": 1e-6,
    "i_decap_080": 4e-6, "i_decap_100": 10e-6, "c_decap": 1e-9, "r_decap": 1.5,
}


def verilate(folder, top, sources):
    command = ["verilator", "--binary", "--timing", "-Wall", "-Wno-DECLFILENAME", "-Wno-PROCASSINIT",
               "-Wno-UNUSEDSIGNAL", "--top-module", top, "--Mdir", str(folder / "obj"), "-o", "simv", *sources]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return str(folder / "obj" / "simv")


@pytest.fixture(scope="module")
def simv(tmp_path_factory):
    print("building the model")
    return bench.build(str(tmp_path_factory.mktemp("model")))


def point(simv, load=400, light=1.0, **changes):
    return bench.steady(simv, {**CORNER, **changes}, light, load, 0.85)


# PV stack against the ngspice fit

@pytest.mark.parametrize("light, isc, voc, vmpp, pmpp", [
    (1.0, 1.679, 938.4, 719.2, 813.1),
    (0.6, 1.008, 875.2, 634.0, 358.3),
])
def test_pv_stack_matches_ngspice(tmp_path, light, isc, voc, vmpp, pmpp):
    # The figures are pvcheck's at tt in run K, from the same diode in ngspice
    print("sweeping the model's PV stack at %.0f%% light" % (100 * light))
    harness = verilate(tmp_path, "pv_harness", [os.path.join(ROOT, "model", "doubler.sv"),
                                                 os.path.join(ROOT, "tests", "cases", "pv_harness.sv")])
    output = subprocess.run([harness, f"+light={light}"], capture_output=True, text=True).stdout
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}
    assert figures["isc_ma"] == pytest.approx(isc, rel=2e-3)
    assert figures["voc_mv"] == pytest.approx(voc, abs=1.0)
    assert figures["vmpp_mv"] == pytest.approx(vmpp, abs=2.0)
    assert figures["pmpp_uw"] == pytest.approx(pmpp, rel=2e-3)


# Whole model against closed forms

def test_energy_balances(simv):
    figures = point(simv)
    assert abs(figures["balance_pct"]) < 0.1
    losses = sum(figures[name] for name in ("conduction_uw", "parasitic_uw", "gate_uw", "control_uw", "other_uw"))
    assert figures["input_uw"] == pytest.approx(figures["output_uw"] + losses, rel=2e-3)
    assert figures["output_uw"] == pytest.approx(figures["vdd_mean"] ** 2 / (1.44 / 400e-6) * 1e6, rel=2e-3)


def test_decap_resistance_loss_counted(simv):
    # The ripple current through the decap's series resistance is lost in it, and the
    # balance must still close
    plain = point(simv, r_decap=0.0)
    lossy = point(simv, r_decap=5.0)
    assert lossy["other_uw"] > plain["other_uw"] + 1.0
    assert abs(lossy["balance_pct"]) < 0.1


def test_efficiency_below_ceiling(simv):
    figures = point(simv)
    ceiling = 100 * figures["vdd_mean"] / (2 * figures["vin_mean"])
    assert 0.5 * ceiling < figures["efficiency_pct"] < ceiling


def test_gate_energy_once_a_transfer(simv):
    figures = point(simv)
    per_transfer = figures["gate_uw"] * 1e-6 / (figures["freq_khz"] * 1e3)
    assert per_transfer == pytest.approx(CORNER["e_gate_vdd"] + CORNER["e_gate_vin"], rel=0.02)


def test_sharing_halves_bottom_plate_charge(simv):
    shared = point(simv)
    unshared = bench.steady(simv, {**CORNER, "no_sharing": 1}, 1.0, 400, 0.85)
    ratio = (shared["parasitic_uw"] / shared["freq_khz"]) / (unshared["parasitic_uw"] / unshared["freq_khz"])
    assert 0.45 < ratio < 0.56


def test_bottom_plate_loss_follows_capacitance(simv):
    single = point(simv)
    double = point(simv, c_bottom=2 * CORNER["c_bottom"])
    ratio = (double["parasitic_uw"] / double["freq_khz"]) / (single["parasitic_uw"] / single["freq_khz"])
    assert ratio == pytest.approx(2.0, rel=0.05)


def test_charge_end_follows_delay(simv):
    # The top plate passes 0.9 VIN and charges on for the comparator, controller and
    # switch delays, so it ends near 1 - 0.1 exp(-delay / RC).
    for delay in (2e-9, 6e-9):
        figures = point(simv, t_phase=delay)
        late = delay + CORNER["t_done"] + CORNER["t_charge_off"]
        expected = 1 - 0.1 * math.exp(-late / (CORNER["r_charge"] * CORNER["c_fly"]))
        assert figures["charge_end_high"] == pytest.approx(expected, abs=0.004)
        assert figures["timeouts"] == 0


def test_time_out_ends_slow_charge(simv):
    figures = point(simv, t_phase=40e-9)
    assert figures["timeouts"] > 0
    assert figures["charge_end_high"] < 1.0


def test_regulates_light_load(simv):
    figures = point(simv, load=30, light=0.6)
    assert figures["vdd_mean"] == pytest.approx(1.2, abs=0.02)
    assert figures["transfers_per_request"] == 1


def test_late_request_release_repeats_transfers(simv):
    # REG still asserted when the hold-off and the sharing phase are over starts
    # another transfer for the same request
    figures = point(simv, load=30, light=0.6, t_reg_fall=80e-9)
    assert figures["transfers_per_request"] > 1


# Bench inputs

def test_missing_deck_figure_fails():
    figures = {figure: 1.0 for figure, _, _ in bench.PARAMETERS}
    del figures["t_phase_ns"]
    with pytest.raises(bench.ModelError, match="t_phase_ns"):
        bench.parameters(figures, 27.0)


def test_non_positive_parameter_fails():
    figures = {figure: 1.0 for figure, _, _ in bench.PARAMETERS}
    figures["c_fly_pf"] = -1.0
    with pytest.raises(bench.ModelError, match="c_fly"):
        bench.parameters(figures, 27.0)


def test_early_charge_entry_counts_as_zero():
    figures = {figure: 1.0 for figure, _, _ in bench.PARAMETERS}
    figures["t_entry_ns"] = -0.6
    assert bench.parameters(figures, 27.0)["t_entry"] == 0.0


def test_garbled_model_output_fails(tmp_path):
    fake = tmp_path / "simv"
    fake.write_text("#!/bin/sh\necho 'efficiency_pct = sixty'\n")
    fake.chmod(0o755)
    with pytest.raises(bench.ModelError, match="unparsed"):
        bench.simulate(str(fake), CORNER, {"light": 1.0}, "a garbled run")


def test_silent_model_fails(tmp_path):
    fake = tmp_path / "simv"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    with pytest.raises(bench.ModelError, match="no figure"):
        bench.simulate(str(fake), CORNER, {"light": 1.0}, "a silent run")


def test_failed_model_run_fails(tmp_path):
    fake = tmp_path / "simv"
    fake.write_text("#!/bin/sh\necho 'vdd_mean = 1.2'\nexit 3\n")
    fake.chmod(0o755)
    with pytest.raises(bench.ModelError, match="failed"):
        bench.simulate(str(fake), CORNER, {"light": 1.0}, "a failed run")
