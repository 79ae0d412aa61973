#!/usr/bin/env python3
"""Model plots: efficiency against load, light steps, model against transistors."""

import argparse
import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$", re.M)


class PlotError(Exception):
    pass


def model_runs(spec):
    """Each corner's model run folder under a sign-off output's spec folder."""
    runs = {}
    for corner in CORNERS:
        folders = sorted(glob.glob(os.path.join(spec, "model", corner + "_*")))
        if not folders:
            raise PlotError(f"no model run at {corner} under {spec}")
        runs[corner] = folders[0]
    return runs


def read_csv(path):
    if not os.path.isfile(path):
        raise PlotError(f"no file {path}")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise PlotError(f"{path} has no rows")
    return rows


def printed(folder, name):
    """A figure that the run printed in its log."""
    for log in ("command.log", "post.log", "run.log"):
        path = os.path.join(folder, log)
        if os.path.isfile(path):
            figures = dict(FIGURE.findall(open(path).read()))
            if name in figures:
                return float(figures[name])
    raise PlotError(f"{folder} printed no {name}")


def transistor_efficiency(spec, corner, light, load):
    """Mean efficiency of the steady runs at one condition, with the number of runs."""
    pattern = os.path.join(spec, "steady", f"{corner}_*light_{light}*load_uw_{load}*")
    values = [printed(folder, "efficiency_pct") for folder in sorted(glob.glob(pattern))]
    if not values:
        raise PlotError(f"no steady run at {corner}, {light} light, {load} uW under {spec}")
    return sum(values) / len(values), len(values)


def label(axes, run, top=False):
    axes.text(0.99, 0.99 if top else 0.01, run, transform=axes.transAxes, ha="right",
              va="top" if top else "bottom", fontsize=6, color="0.4")


def plot_sweep(runs, run, path):
    figure, panels = plt.subplots(1, 3, figsize=(9, 2.8), sharey=True)
    for axes, corner in zip(panels, CORNERS):
        rows = read_csv(os.path.join(runs[corner], "sweep.csv"))
        for light in sorted({row["light"] for row in rows}):
            points = [row for row in rows if row["light"] == light]
            axes.plot([float(row["load_uw"]) for row in points], [float(row["efficiency_pct"]) for row in points],
                      marker="o", markersize=3, label=f"{float(light):.0%} light")
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("load (uW)")
        axes.grid(alpha=0.3)
        label(axes, run)
    panels[0].set_ylabel("efficiency (%)")
    panels[0].legend(fontsize=7)
    figure.suptitle("Efficiency against load (model)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    print(f"plot: wrote {path}")


def plot_light_step(runs, run, path):
    figure, panels = plt.subplots(2, 3, figsize=(9, 4), sharex=True, sharey="row")
    for column, corner in enumerate(CORNERS):
        rows = read_csv(os.path.join(runs[corner], "light_step.csv"))
        time = [float(row["time_us"]) for row in rows]
        panels[0][column].plot(time, [float(row["vdd"]) for row in rows], linewidth=0.7)
        panels[0][column].axhline(1.2, color="0.5", linewidth=0.5)
        panels[0][column].set_title(f"{corner}, light step error {printed(runs[corner], 'light_step_mv'):.1f} mV",
                                    fontsize=9)
        panels[1][column].plot(time, [float(row["vin"]) for row in rows], linewidth=0.7, color="tab:orange")
        panels[1][column].set_xlabel("time (us)")
        label(panels[1][column], run)
    panels[0][0].set_ylabel("VDD (V)")
    panels[1][0].set_ylabel("VIN (V)")
    figure.suptitle("100%-60%-100% light steps at 30 uW (model)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    print(f"plot: wrote {path}")


def read_columns(path):
    """Columns of an ngspice wrdata file with its vector names on the first line."""
    if not os.path.isfile(path):
        raise PlotError(f"no file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise PlotError(f"{path} has no rows or a row of the wrong length")
    return {name: [float(row[index]) for row in rows] for index, name in enumerate(names)}


def plot_step_against_transistors(runs, run, transistor_file, transistor_run, path):
    """The model's light steps at tt over the transistors' run of the same steps."""
    model = read_csv(os.path.join(runs["tt"], "light_step.csv"))
    transistors = read_columns(transistor_file)
    figure, axes = plt.subplots(figsize=(6, 2.8))
    axes.plot([1e6 * t for t in transistors["time"]], transistors["vdd"], linewidth=0.6,
              label=f"transistors ({transistor_run})")
    axes.plot([float(row["time_us"]) for row in model], [float(row["vdd"]) for row in model], linewidth=0.6,
              label=f"model ({run})")
    axes.axhline(1.2, color="0.5", linewidth=0.5)
    for edge in (20, 40):
        axes.axvline(edge, color="0.7", linewidth=0.5, linestyle="--")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VDD (V)")
    axes.set_ylim(1.15, 1.25)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    figure.suptitle("Light steps at 30 uW, tt: 100% to 60% at 20 us, back at 40 us", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    print(f"plot: wrote {path}")


def plot_comparison(spec, runs, run, path):
    points = [("tt", 1.0, 400, "efficiency_400u_pct"), ("tt", 0.6, 30, "efficiency_30u_pct")]
    points += [(corner, 1.0, 200, "efficiency_200u_pct") for corner in CORNERS]
    names, model, transistors = [], [], []
    for corner, light, load, figure_name in points:
        names.append(f"{corner}\n{load} uW, {light:.0%}")
        model.append(printed(runs[corner], figure_name))
        transistors.append(transistor_efficiency(spec, corner, light, load)[0])
    figure, axes = plt.subplots(figsize=(6, 2.8))
    positions = range(len(points))
    axes.bar([x - 0.2 for x in positions], transistors, width=0.4, label="transistors, extracted stage")
    axes.bar([x + 0.2 for x in positions], model, width=0.4, label="model")
    axes.set_xticks(list(positions), names, fontsize=7)
    axes.set_ylabel("efficiency (%)")
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(axis="y", alpha=0.3)
    axes.set_ylim(0, 1.15 * max(model + transistors))
    label(axes, run, top=True)
    figure.suptitle("Model against transistors", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    print(f"plot: wrote {path}")
    for name, left, right in zip(names, model, transistors):
        print(f"plot: {name.replace(chr(10), ' ')}: model {left:.2f}%, transistors {right:.2f}%")


def main():
    parser = argparse.ArgumentParser(description="Draw the model's plots from a sign-off output")
    parser.add_argument("spec", help="the spec folder of a sign-off output, such as build/signoff/doubler/spec")
    parser.add_argument("--run", required=True, help="the run's name and commit, printed in every plot")
    parser.add_argument("--to", default="doc/model")
    parser.add_argument("--model-only", action="store_true", help="skip the comparison with the transistors")
    parser.add_argument("--transistor-step", help="lightstep.dat of a transistor light-step run at tt")
    parser.add_argument("--transistor-run", help="that run's name and commit")
    args = parser.parse_args()
    try:
        os.makedirs(args.to, exist_ok=True)
        runs = model_runs(args.spec)
        plot_sweep(runs, args.run, os.path.join(args.to, "efficiency_sweep.png"))
        plot_light_step(runs, args.run, os.path.join(args.to, "light_step.png"))
        if not args.model_only:
            plot_comparison(args.spec, runs, args.run, os.path.join(args.to, "comparison.png"))
        if args.transistor_step:
            if not args.transistor_run:
                raise PlotError("--transistor-step needs --transistor-run")
            plot_step_against_transistors(runs, args.run, args.transistor_step, args.transistor_run,
                                          os.path.join(args.to, "light_step_tt.png"))
    except PlotError as problem:
        print(f"plot: error, {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
