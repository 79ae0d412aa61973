#!/usr/bin/env python3
"""Configurations for single jobs, cut down from the sign-off configuration."""

import json
import sys
import tomllib
from pathlib import Path

ROWS = ("regulation_400u", "efficiency_400u", "control_power_400u")

# One run for each forced latch state, outside CI
STATES_BENCH = {
    "name": "controller_states",
    "deck": "benches/blocks/controller_states.sp",
    "minutes": 15,
    "may_fail": ["t_p1", "t_p3"],
}
STATES_ROWS = [{
    "name": "latch_states_recovered",
    "about": "Controller reaches the S1 to S4 sequence from a forced latch state, one run for each of the 16 states (transistors)",
    "figure": "controller_states.recovered",
    "min": 1,
    "at": {"state": list(range(16))},
}]

# Controller sequence and timing, outside CI
BLOCKS_BENCH = {
    "name": "controller",
    "deck": "benches/blocks/controller.sp",
    "minutes": 25,
}
BLOCKS_ROWS = [
    {
        "name": "controller_order",
        "about": "Phases that follow their own half, or sharing that overlaps a phase (transistors)",
        "figure": "controller.order_errors",
        "max": 0,
    },
    {
        "name": "controller_wait",
        "about": "No phase change while REG is low, 1 for held (transistors)",
        "figure": "controller.wait_held",
        "min": 1,
    },
    {
        "name": "controller_break_before_make",
        "about": "Shortest gap between the sharing switch and a phase (transistors)",
        "figure": "controller.gap_ns",
        "min": 0,
        "unit": "ns",
    },
    {
        "name": "controller_transitions",
        "about": "Phase and sharing edges checked for order once released (transistors)",
        "figure": "controller.transitions",
        "min": 20,
    },
    {
        "name": "controller_drop_reset",
        "about": "Latches held in the sharing state with no phase through a 1 us EN drop, 1 for held (transistors)",
        "figure": "controller.drop_reset",
        "min": 1,
    },
    {
        "name": "controller_restart",
        "about": "RUN after EN returns from a 1 us drop with VDD up, with a phase following (transistors)",
        "figure": "controller.restart_ns",
        "min": 0,
        "max": 100,
        "unit": "ns",
    },
]

JOBS = {
    "states": (STATES_BENCH, STATES_ROWS),
    "blocks": (BLOCKS_BENCH, BLOCKS_ROWS),
}

# Block benches at the crossings of the corner ranges, outside CI
# The power stage's bench keeps its own configuration, which simulates the drawn stage.
CROSSING_BENCHES = ("comparator", "biasstart", "sharing", "decap_gate", "power_stage_char")
POWER_STAGE_CONFIG = "signoff/power_stage.toml"

# Each crossing is a locked corner with some keys taken from another one
CROSSINGS = [
    ("ff_hot_low", "ff_hot", "ss_cold", ("vdd",)),
    ("ss_cold_bcs", "ss_cold", "ff_hot", ("res", "cap", "hbt")),
    ("ff_hot_wcs", "ff_hot", "ss_cold", ("res", "cap", "hbt")),
]
KEPT_CORNERS = ("ss_cold",)

# The slow process at the hot end of the range, with the whole macro, outside CI
# At ss and 50 C the cells give about 0.82 V under load, so the start-up switch leaves VDD
# near 0.79 V, and the pump must lift the load from there. A pump that cannot never
# regulates: RUN then falls and rises about every 5.6 us. These runs take half an hour to
# two and a half hours each on one thread, so they are a make target (make slow_hot).
SLOW_HOT = ("ss_hot", "ss_cold", "ff_hot", ("temp",))
# At least three times the longest run of each bench in run S (149 and 35 minutes)
SLOW_HOT_MINUTES = {"startup": 450, "steady": 180}
SLOW_HOT_REASON = "VIN comes from the PV model and VDD is the regulated output, so no supply of the macro follows vdd"
SLOW_HOT_ROWS = [
    {
        "name": "startup_loaded_slow_hot",
        "about": "Start-up from VDD at zero at 100% light into a 200 uW load, final VDD over 40 us, slow process at 50 C (transistors)",
        "figure": "startup.final_v",
        "min": 1.16,
        "max": 1.24,
        "unit": "V",
        "at": {"light": 1.0, "load_uw": 200, "t_stop": 40e-6},
    },
    {
        "name": "startup_loaded_slow_hot_100u",
        "about": "Start-up from VDD at zero at 100% light into a 100 uW load, final VDD over 40 us, slow process at 50 C (transistors)",
        "figure": "startup.final_v",
        "min": 1.16,
        "max": 1.24,
        "unit": "V",
        "at": {"light": 1.0, "load_uw": 100, "t_stop": 40e-6},
    },
    {
        "name": "vdd_mean_200u_slow_hot",
        "about": "Mean VDD at 200 uW and 100% light, slow process at 50 C (transistors, mismatch)",
        "figure": "steady.vdd_mean",
        "min": 1.16,
        "max": 1.24,
        "unit": "V",
        "at": {"light": 1.0, "load_uw": 200},
        "samples": 3,
    },
    {
        "name": "efficiency_200u_slow_hot",
        "about": "Efficiency at 200 uW and 100% light, slow process at 50 C (transistors, mismatch)",
        "figure": "steady.efficiency_pct",
        "min": 50,
        "unit": "%",
        "at": {"light": 1.0, "load_uw": 200},
        "samples": 3,
    },
    # regulation_100u's light and load, at this crossing
    {
        "name": "regulation_100u_slow_hot",
        "about": "Mean VDD at 100 uW and 80% light, slow process at 50 C (transistors)",
        "figure": "steady.vdd_mean",
        "min": 1.16,
        "max": 1.24,
        "unit": "V",
        "at": {"light": 0.8, "load_uw": 100},
    },
]


def value(item):
    """TOML text of a string, number, boolean, list or inline table."""
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    return json.dumps(item)


def table(name, entries):
    lines = [name]
    lines += [f"{key} = {value(entry)}" for key, entry in entries.items()]
    return "\n".join(lines) + "\n"


def library_tables(config):
    """The cells, their drawn views, the variables they use and the simulator settings."""
    parts = [table("[vars]", config["vars"])] if "vars" in config else []
    parts.append(table("[library]", config["library"]))
    parts += [table("[[cell]]", cell) for cell in config.get("cell", [])]
    if "spice" in config:
        parts.append(table("[spice]", config["spice"]))
    return parts


def load(source):
    """A sign-off configuration and the limits file that it includes."""
    config = tomllib.loads(Path(source).read_text())
    return config, tomllib.loads(Path(config["include"]).read_text())


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def preamble(source, limits):
    """The generated file's first lines: its origin, kind, kit and models."""
    parts = ["# Written by tools/main_config.py from " + source + "; do not edit\n"]
    parts.append(f'kind = "{limits["kind"]}"\nkit = "{limits["kit"]}"\n')
    if "models" in limits:
        parts.append(table("[models]", limits["models"]))
    return parts


def crossing_corner(by_name, name, base, donor, keys):
    corner = dict(by_name[base], name=name)
    corner.update({key: by_name[donor][key] for key in keys})
    return corner


def crossing_corners(corners, kind):
    by_name = {corner["name"]: corner for corner in corners}
    result = [crossing_corner(by_name, *crossing) for crossing in CROSSINGS]

    # Keep tt in an analog configuration, which signoff refuses without a typical corner.
    # The crossings target never runs it.
    kept = ("tt", *KEPT_CORNERS) if kind == "analog" else KEPT_CORNERS
    return result + [by_name[name] for name in kept]


def crossing_config(source, extra_bench=None, extra_rows=()):
    config, limits = load(source)

    # Keep the kit, cells and simulator settings
    parts = preamble(source, limits)
    corners = crossing_corners(limits["corner"], limits["kind"])
    parts += [table("[[corner]]", corner) for corner in corners]
    parts += library_tables(config)

    # Take the block benches and their rows at every crossing
    # A row's own corners are dropped because they name corners this file lacks.
    # Its reason stays, since signoff asks for it where a deck has no vdd supply.
    benches = [bench for bench in config["bench"] if bench["name"] in CROSSING_BENCHES]
    if extra_bench:
        benches.append(extra_bench)
    names = {bench["name"] for bench in benches}
    rows = []
    for row in limits.get("spec", []) + config.get("spec", []):
        if row["figure"].split(".")[0] in names:
            rows.append({key: entry for key, entry in row.items() if key != "corners"})
    rows += extra_rows
    parts += [table("[[bench]]", bench) for bench in benches]
    parts += [table("[[spec]]", row) for row in rows]
    return "\n".join(parts), [corner["name"] for corner in corners], sorted(names), len(rows)


def write_crossings(source, target):
    outputs = [
        (target, crossing_config(source, BLOCKS_BENCH, BLOCKS_ROWS)),
        (target.with_name(target.stem + "_power_stage.toml"), crossing_config(POWER_STAGE_CONFIG)),
    ]
    for path, (text, corners, benches, count) in outputs:
        write(path, text)
        print(f"main_config: wrote {path} with corners {', '.join(corners)}, "
              f"benches {', '.join(benches)} and {count} rows")


def slow_hot_config(source):
    """The macro's start-up and steady benches with the slow-hot rows, at tt and ss_hot."""
    config, limits = load(source)
    parts = preamble(source, limits)

    # Keep tt, which signoff asks for in an analog configuration; the target never runs it
    by_name = {corner["name"]: corner for corner in limits["corner"]}
    corners = [by_name["tt"], crossing_corner(by_name, *SLOW_HOT)]
    parts += [table("[[corner]]", corner) for corner in corners]
    parts += library_tables(config)
    for bench in config["bench"]:
        if bench["name"] in SLOW_HOT_MINUTES:
            parts.append(table("[[bench]]", dict(bench, minutes=SLOW_HOT_MINUTES[bench["name"]])))
    rows = [dict(row, corners=[SLOW_HOT[0]], reason=SLOW_HOT_REASON) for row in SLOW_HOT_ROWS]
    parts += [table("[[spec]]", row) for row in rows]
    return "\n".join(parts), rows


def main(job, source, target):
    if job == "crossings":
        write_crossings(source, Path(target))
        return
    if job == "slow_hot":
        text, rows = slow_hot_config(source)
        write(target, text)
        print(f"main_config: wrote {target} with corner {SLOW_HOT[0]} and {len(rows)} rows")
        return

    config, limits = load(source)

    # Keep the kit, corners and cells, then one bench and its rows
    parts = preamble(source, limits)
    parts += [table("[[corner]]", corner) for corner in limits["corner"]]
    parts += library_tables(config)
    if job == "steady":
        parts += [table("[[bench]]", bench) for bench in config["bench"] if bench["name"] == "steady"]
        rows = [row for row in limits["spec"] if row["name"] in ROWS]
        if len(rows) != len(ROWS):
            raise SystemExit(f"main_config: rows {ROWS} not all found in {config['include']}")
    else:
        bench, rows = JOBS[job]
        parts.append(table("[[bench]]", bench))
    parts += [table("[[spec]]", row) for row in rows]

    write(target, "\n".join(parts))
    print(f"main_config: wrote {target} with {len(rows)} rows")


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("steady", "crossings", "slow_hot", *JOBS):
        raise SystemExit("usage: main_config.py steady|states|blocks|crossings|slow_hot SIGNOFF_CONFIG OUTPUT")
    main(sys.argv[1], sys.argv[2], sys.argv[3])
