#!/usr/bin/env python3
"""Model bench: block decks at the corner, then the Verilator model."""

import csv
import os
import subprocess
import sys

from deck import ROOT, DeckError, run_deck

DECKS = ["stage", "currents", "decap", "comparators", "controller"]

# Deck figure, model parameter and the scale from the deck's unit to SI
PARAMETERS = [
    ("c_fly_pf", "c_fly", 1e-12),
    ("r_charge_ohm", "r_charge", 1.0),
    ("r_deliver_ohm", "r_deliver", 1.0),
    ("c_bottom_pf", "c_bottom", 1e-12),
    ("c_top_pf", "c_top", 1e-12),
    ("e_gate_vdd_pj", "e_gate_vdd", 1e-12),
    ("e_gate_vin_pj", "e_gate_vin", 1e-12),
    ("t_charge_on_ns", "t_charge_on", 1e-9),
    ("t_charge_off_ns", "t_charge_off", 1e-9),
    ("t_deliver_on_ns", "t_deliver_on", 1e-9),
    ("t_deliver_off_ns", "t_deliver_off", 1e-9),
    ("t_phase_ns", "t_phase", 1e-9),
    ("t_phase_powerup_ns", "t_phase_powerup", 1e-9),
    ("t_reg_rise_ns", "t_reg_rise", 1e-9),
    ("t_reg_fall_ns", "t_reg_fall", 1e-9),
    ("t_entry_ns", "t_entry", 1e-9),
    ("t_holdoff_ns", "t_holdoff", 1e-9),
    ("t_timeout_ns", "t_timeout", 1e-9),
    ("t_done_ns", "t_done", 1e-9),
    ("t_exit_ns", "t_exit", 1e-9),
    ("t_share_ns", "t_share", 1e-9),
    ("i_ctl_idle_ua", "i_controller", 1e-6),
    ("e_ctl_cycle_pj", "e_controller", 1e-12),
    ("i_ctl_vin_ua", "i_controller_vin", 1e-6),
    ("i_phase_ua", "i_phase", 1e-6),
    ("i_reg_ua", "i_regulation", 1e-6),
    ("i_bias_ua", "i_bias", 1e-6),
    ("i_vdd_divider_ua", "i_vdd_divider", 1e-6),
    ("i_vin_divider_ua", "i_vin_divider", 1e-6),
    ("i_startup_vin_ua", "i_startup_vin", 1e-6),
    ("i_startup_vdd_ua", "i_startup_vdd", 1e-6),
    ("i_decap_060_ua", "i_decap_060", 1e-6),
    ("i_decap_080_ua", "i_decap_080", 1e-6),
    ("i_decap_100_ua", "i_decap_100", 1e-6),
    ("c_decap_nf", "c_decap", 1e-9),
    ("r_decap_ohm", "r_decap", 1.0),
]

# Steady points: the settling time, the shortest window and the give-up time
SETTLE = 10e-6
WINDOW = 1e-6
GIVE_UP = 150e-6
LIGHTS = [0.6, 0.8, 1.0]
LOADS = [30, 50, 100, 150, 200, 250, 300, 350, 400, 450, 500, 550, 600, 650, 700]
VDD_LOW = 1.16

# Light steps at 30 uW: 100% light, 60% from 20 us, 100% again from 40 us
STEP_DOWN = 20e-6
STEP_UP = 40e-6
STEP_END = 60e-6
STEP_FROM = 15e-6


class ModelError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def parameters(figures, temperature):
    """Model parameters in SI from the decks' figures."""
    values = {"temp_c": temperature}
    for figure, name, scale in PARAMETERS:
        if figure not in figures:
            raise ModelError(f"no deck printed {figure}")
        values[name] = figures[figure] * scale

    # Add the top plate's own parasitic to the bottom plate's
    # The top plate floats while its bottom plate is lifted and while the bottom plates
    # share, so its parasitic moves with the bottom plate's. The flying capacitance keeps
    # it too, because the charge switch charges it with the flying capacitor.
    values["c_bottom"] += values.pop("c_top")

    # Start the charge with the phase edge at the latest
    # CHA and CHB come from the same latch as P1 and P3 and cross mid-rail up to a ns
    # before them, so the deck can give a small negative entry delay.
    values["t_entry"] = max(values["t_entry"], 0.0)
    for name in ("c_fly", "r_charge", "r_deliver", "c_bottom", "t_phase", "t_reg_rise", "t_holdoff", "t_share",
                 "c_decap", "r_decap"):
        if values[name] <= 0:
            raise ModelError(f"{name} is {values[name]:.6g}, not positive")
    return values


def build(folder):
    """Verilate the model and the testbench into folder/obj."""
    print("model: building the model with Verilator", flush=True)
    sources = [os.path.join(ROOT, "model", name) for name in ("doubler.sv", "testbench.sv")]
    command = ["verilator", "--binary", "--timing", "-Wall", "-Wno-DECLFILENAME", "-Wno-PROCASSINIT",
               "-Wno-UNUSEDSIGNAL", "--top-module", "testbench", "--Mdir", os.path.join(folder, "obj"),
               "-o", "simv", *sources]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "build.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"Verilator failed; see {folder}/build.log")
    return os.path.join(folder, "obj", "simv")


def simulate(simv, values, run, label):
    """Run the model once and return the figures it printed."""
    arguments = [f"+{name}={value:.9g}" for name, value in {**values, **run}.items() if name != "record"]
    if "record" in run:
        arguments.append(f"+record={run['record']}")
    result = subprocess.run([simv, *arguments], capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "error" in output.lower():
        raise ModelError(f"model run {label} failed: {output.strip()[-400:]}")
    figures = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            try:
                figures[name] = float(value)
            except ValueError:
                raise ModelError(f"model run {label}: unparsed line '{line}'") from None
    if not figures:
        raise ModelError(f"model run {label} printed no figure")
    return figures


def steady(simv, values, light, load, vin_start):
    run = {"light": light, "load_uw": load, "settle": SETTLE, "window_min": WINDOW, "stop": SETTLE + GIVE_UP,
           "vin_start": vin_start}
    figures = simulate(simv, values, run, f"{load} uW at {light:.0%} light")
    for name in ("efficiency_pct", "vdd_mean", "balance_pct", "charge_end_high", "transfers_per_request"):
        if name not in figures:
            raise ModelError(f"model run {load} uW at {light:.0%} light printed no {name}")
    if abs(figures["balance_pct"]) > 1.0:
        raise ModelError(f"model run {load} uW at {light:.0%} light: energy balance {figures['balance_pct']:.3g}%")
    return figures


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    temperature = float(environment("SIGNOFF_TEMP"))
    light = float(environment("SIGNOFF_LIGHT"))
    vin_start = float(environment("SIGNOFF_VIN"))

    # Run the block decks
    figures = {}
    for deck in DECKS:
        figures.update(run_deck(os.path.join(ROOT, "model", "decks", deck + ".sp"),
                                os.path.join(folder, "decks", deck), header, netlist))
    values = parameters(figures, temperature)
    with open(os.path.join(folder, "parameters.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["parameter", "value"])
        writer.writerows(sorted(values.items()))
    for figure, _, _ in PARAMETERS:
        print(f"{figure} = {figures[figure]:.6g}")

    simv = build(folder)

    # Points compared with the transistors
    print("model: points compared with the transistors", flush=True)
    main_point = steady(simv, values, light, 400, vin_start)
    for name, value in main_point.items():
        if name != "efficiency_pct":
            print(f"{name}_400u = {value:.6g}")
    print(f"efficiency_400u_pct = {main_point['efficiency_pct']:.6g}")
    for load, fraction, name in ((200, 1.0, "200u"), (30, 0.6, "30u")):
        point = steady(simv, values, fraction, load, vin_start)
        print(f"efficiency_{name}_pct = {point['efficiency_pct']:.6g}")
        print(f"vdd_mean_{name} = {point['vdd_mean']:.6g}")
        print(f"transfers_per_request_{name} = {point['transfers_per_request']:.6g}")

    # Record the light steps at 30 uW
    print("model: light steps at 30 uW", flush=True)
    record = os.path.join(folder, "light_step.csv")
    run = {"light": 1.0, "light_low": 0.6, "load_uw": 30, "settle": STEP_FROM, "window_min": WINDOW,
           "stop": STEP_END, "step_down": STEP_DOWN, "step_up": STEP_UP, "error_from": STEP_FROM,
           "vin_start": vin_start, "record": record}
    step = simulate(simv, values, run, "light steps")
    if "light_step_mv" not in step:
        raise ModelError("the light-step run printed no error")
    print(f"light_step_mv = {step['light_step_mv']:.6g}")

    # Sweep the load until the cells run out
    print("model: efficiency against load", flush=True)
    rows = []
    for fraction in LIGHTS:
        for load in LOADS:
            point = steady(simv, values, fraction, load, vin_start)
            rows.append({"corner": corner, "light": fraction, "load_uw": load, **point})
            print(f"model: {load} uW at {fraction:.0%} light: {point['efficiency_pct']:.2f}% at "
                  f"{point['vdd_mean']:.4f} V", flush=True)
            if point["vdd_mean"] < VDD_LOW:
                break
    with open(os.path.join(folder, "sweep.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DeckError, ModelError) as problem:
        print(f"model: error, {problem}", file=sys.stderr)
        sys.exit(1)
