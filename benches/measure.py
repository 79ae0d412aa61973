#!/usr/bin/env python3
"""Transfer-period measurements for the doubler benches."""

import collections
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# Table reading

def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2 or header[0] != "time":
            raise MeasureError(f"{path}: header does not start with time")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line") from None
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than three rows")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(values[:, 0]) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return {name.lower(): values[:, column] for column, name in enumerate(header)}


def column(table, name):
    for key in (name.lower(), f"v({name.lower()})"):
        if key in table:
            return table[key]
    raise MeasureError(f"no column {name}")


# Edges and means

def crossings(time, signal, level, rising=True):
    """Interpolated times where signal crosses level upwards (or downwards)."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def value_at(time, signal, when):
    return float(np.interp(when, time, signal))


def mean_over(time, signal, start, stop):
    """Time-weighted mean of a piecewise-linear signal over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([value_at(time, signal, start)], signal[inside],
                             [value_at(time, signal, stop)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return float(area / (stop - start))


# Steady state

def transfer_starts(table, logic_high):
    """Entries of S1 and S3: each starts one transfer."""
    time = column(table, "time")
    level = 0.5 * logic_high
    starts = np.concatenate((crossings(time, column(table, "p1"), level),
                             crossings(time, column(table, "p3"), level)))
    return np.sort(starts)


def requests_per_transfer(starts, requests):
    """Most transfers that followed any one REG request, before the next."""
    if len(requests) == 0:
        raise MeasureError("no REG request")
    edges = np.append(requests, math.inf)
    counts = [int(np.sum((starts > edges[k]) & (starts <= edges[k + 1])))
              for k in range(len(requests))]
    return max(counts)


def regulation_start(table, logic_high):
    """First end of a REG request after the first transfer.

    A bench that starts VDD above regulation has no clear lowest point, so the start
    is taken from the transfers rather than from VDD. A run whose pump never satisfies
    REG is judged on its second half, so that its figures still show how far it fell
    short."""
    time = column(table, "time")
    starts = transfer_starts(table, logic_high)
    if len(starts) == 0:
        raise MeasureError("no transfer in the run")
    ends = crossings(time, column(table, "reg"), 0.5 * logic_high, rising=False)
    ends = ends[ends > starts[0]]
    return ends[0] if len(ends) else 0.5 * (time[0] + time[-1])


# Block powers from .probe p(X), and the limits of a steady window
CONTROL_BLOCKS = ("xbias", "xdivd", "xdivi", "xcreg", "xcph", "xctl", "xhold")
OTHER_BLOCKS = {"stage_uw": "xps", "decap_uw": "xdec", "startup_uw": "xsu"}
BENCH_INPUTS = ("input_ref", "input_enable")
LOAD_CAP = 2e-9
VIN_DECAP = 1e-9
DRIFT_LIMIT_PCT = 0.1
BALANCE_LIMIT_PCT = 1.0

# Switch gates that the steady bench exports, and the levels read on them
# Both gates are driven from VDD, so the levels are fractions of VDD. The delivery
# switch is an hv PMOS with its source near VDD, and at 0.75 VDD its gate is about
# 0.4 V short of its 0.7 V threshold, so it is off. The sharing switch is an lv NMOS
# with its source at ground, and at 0.25 VDD it is just short of conducting.
SD_GATES = {"a": "sd_gate_a", "b": "sd_gate_b"}
SH_GATE = "sh_gate"
SD_OFF_FRACTION = 0.75
SH_ON_FRACTION = 0.25


def block_power(table, name, first, last):
    key = name + ":power"
    if key not in table:
        raise MeasureError(f"no power column for block {name}")
    return mean_over(column(table, "time"), table[key], first, last)


def decap_share(time, vin, p_in_signal, first, last):
    """Energy that the VIN decap gives up or takes over a window, in percent of the input energy."""
    e_in = mean_over(time, p_in_signal, first, last) * (last - first)
    if e_in <= 0:
        raise MeasureError("no power drawn from the PV stack")
    v0, v1 = value_at(time, vin, first), value_at(time, vin, last)
    return 100.0 * 0.5 * VIN_DECAP * abs(v1 ** 2 - v0 ** 2) / e_in


def settled_window(table, starts, least):
    """Earliest window, of an even count of whole periods ending at the last transfer, with VIN settled.

    An even count starts and ends the window at entries of the same half. The
    window is refused when the VIN decap's energy change over it exceeds
    DRIFT_LIMIT_PCT of the input energy, since the input power misses it."""
    time = column(table, "time")
    vin = column(table, "vin")
    p_in_signal = vin * column(table, "ipv")
    periods = len(starts) - 1
    least_seen = math.inf
    for k in range(periods - least + 1):
        if (periods - k) % 2:
            continue
        share = decap_share(time, vin, p_in_signal, starts[k], starts[-1])
        if share <= DRIFT_LIMIT_PCT:
            return k, share
        least_seen = min(least_seen, share)
    raise MeasureError(f"VIN has not settled: the decap gives {least_seen:.3g}% of the input energy "
                       f"at best, limit {DRIFT_LIMIT_PCT}%")


Charge = collections.namedtuple("Charge", "end begin half ratio timed_out")


def charges(table, first, last, logic_high):
    """Every charge that ends inside the window, in time order.

    The charge switch opens a gate delay after CHA falls, and the top plate then floats
    until the sharing switch lifts its bottom plate. Each end is therefore the top plate's
    peak between CHA falling and SH rising, over VIN at that instant. A charge that saw
    no DONE since it began was ended by the time-out."""
    time = column(table, "time")
    vin = column(table, "vin")
    level = 0.5 * logic_high
    sharing = crossings(time, column(table, "sh"), level)
    done_rises = crossings(time, column(table, "done"), level)
    found = []
    for half in ("a", "b"):
        charge = column(table, "ch" + half)
        top = column(table, "top" + half)
        begins = crossings(time, charge, level)
        for end in crossings(time, charge, level, rising=False):
            if not first < end < last:
                continue

            # Peak of the floating top plate
            after = sharing[sharing > end]
            if len(after) == 0:
                raise MeasureError(f"no SH rise after the charge of half {half.upper()} that ended at {end:g} s")
            inside = (time > end) & (time < after[0])
            points = np.concatenate(([end], time[inside], [after[0]]))
            levels = np.interp(points, time, top)
            peak = int(np.argmax(levels))
            ratio = float(levels[peak] / value_at(time, vin, points[peak]))

            # Time-out or DONE
            begin = begins[begins < end]
            start = float(begin[-1]) if len(begin) else math.nan
            timed_out = len(begin) == 0 or not np.any((done_rises > start) & (done_rises <= end))
            found.append(Charge(float(end), start, half.upper(), ratio, bool(timed_out)))
    return sorted(found)


def charge_ends(table, first, last, logic_high):
    """Top plate over VIN at the end of every charge inside the window, and the count of time-outs."""
    found = charges(table, first, last, logic_high)
    if not found:
        raise MeasureError("no charge ended inside the window")
    return [charge.ratio for charge in found], sum(charge.timed_out for charge in found)


def sd_sh_gaps(table, first, last, logic_high):
    """Time from the delivery switch's gate reaching off to the sharing switch's gate reaching on, per transfer.

    Each transfer ends where its phase falls (P3 for half A, P1 for half B), and both
    gates move after that edge and before the next transfer starts. A negative gap is
    an overlap."""
    time = column(table, "time")
    vdd = column(table, "vdd")
    level = 0.5 * logic_high
    sh_on = crossings(time, column(table, SH_GATE) - SH_ON_FRACTION * vdd, 0.0)
    starts = transfer_starts(table, logic_high)
    gaps = []
    for half, phase in (("a", "p3"), ("b", "p1")):
        sd_off = crossings(time, column(table, SD_GATES[half]) - SD_OFF_FRACTION * vdd, 0.0)
        for fall in crossings(time, column(table, phase), level, rising=False):
            if not first < fall < last:
                continue
            following = starts[starts > fall]
            if len(following) == 0:
                raise MeasureError(f"no transfer after the one of half {half.upper()} that ended at {fall:g} s")
            off = sd_off[(sd_off > fall) & (sd_off < following[0])]
            on = sh_on[(sh_on > fall) & (sh_on < following[0])]
            if len(off) == 0 or len(on) == 0:
                raise MeasureError(f"a switch gate did not move after the transfer of half {half.upper()} "
                                   f"that ended at {fall:g} s")
            gaps.append(on[0] - off[0])
    if not gaps:
        raise MeasureError("no transfer ended inside the window")
    return gaps


def low_supply_time(table, first, last):
    """Time inside the window with the controller's low-supply paths on, where fastb is below half of VDD."""
    time = column(table, "time")
    on = (column(table, "fastb") < 0.5 * column(table, "vdd")).astype(float)
    return mean_over(time, on, first, last) * (last - first)


def steady(table, load_ohm, logic_high=1.2, skip=6, least=16):
    time = column(table, "time")
    vdd = column(table, "vdd")
    vin = column(table, "vin")
    if "settled_flag" not in table:
        raise MeasureError("no settled_flag column from the bench")
    if np.any(table["settled_flag"] < 0.5):
        raise MeasureError("the bench stopped before VIN settled")

    # Window from regulation onwards, once VIN has settled
    engaged = regulation_start(table, logic_high)
    starts = transfer_starts(table, logic_high)
    starts = starts[starts > engaged][skip:]
    if len(starts) < least + 1:
        raise MeasureError(f"{max(len(starts) - 1, 0)} whole transfer periods after settling, need {least}")
    k, drift = settled_window(table, starts, least)
    starts = starts[k:]
    first, last = starts[0], starts[-1]
    periods = len(starts) - 1

    # Power in and out
    vdd_mean = mean_over(time, vdd, first, last)
    p_load = mean_over(time, vdd ** 2 / load_ohm, first, last)
    stored = 0.5 * LOAD_CAP * (value_at(time, vdd, last) ** 2 - value_at(time, vdd, first) ** 2)
    p_out = p_load + stored / (last - first)
    p_in = mean_over(time, vin * column(table, "ipv"), first, last)
    if p_in <= 0:
        raise MeasureError("no power drawn from the PV stack")

    # Energy balance over every block
    # Columns of blocks beyond the named ones still enter the balance.
    blocks = {name[:-len(":power")]: mean_over(time, table[name], first, last)
              for name in table if name.endswith(":power")}
    control = sum(block_power(table, name, first, last) for name in CONTROL_BLOCKS)
    others = {figure: block_power(table, name, first, last) for figure, name in OTHER_BLOCKS.items()}
    inputs = sum(mean_over(time, column(table, name), first, last) for name in BENCH_INPUTS)
    balance_pct = 100.0 * (p_in + inputs - p_out - sum(blocks.values())) / p_in
    if abs(balance_pct) > BALANCE_LIMIT_PCT:
        raise MeasureError(f"energy balance misses by {balance_pct:.3g}% of the input power, "
                           f"limit {BALANCE_LIMIT_PCT}%")

    # Requests, charge ends and switch gaps
    window = (time >= first) & (time <= last)
    reg = column(table, "reg")
    requests = crossings(time, reg, 0.5 * logic_high)
    inside = requests[(requests >= first) & (requests < last)]

    # A pump that never satisfies REG holds one request over the whole window
    if len(inside) == 0 and np.all(reg[window] > 0.5 * logic_high):
        earlier = requests[requests < first]
        inside = earlier[-1:] if len(earlier) else time[:1]
    requests = inside
    ends, timeouts = charge_ends(table, first, last, logic_high)
    gaps = sd_sh_gaps(table, first, last, logic_high)

    figures = {
        "vdd_mean": vdd_mean,
        "efficiency_pct": 100.0 * p_out / p_in,
        "control_uw": 1e6 * control,
        "ripple_mv": 1e3 * float(np.ptp(vdd[window])),
        "freq_khz": 1e-3 * periods / (last - first),
        "transfers_per_request": float(requests_per_transfer(starts[:-1], requests)),
        "charge_end_ratio": float(min(ends)),
        "charge_end_high": float(max(ends)),
        "timeouts": float(timeouts),
        "sd_sh_gap_ps": 1e12 * float(min(gaps)),
        "phase_cmp_ua": 1e6 * mean_over(time, column(table, "iphase"), first, last),
        "low_supply_ns": 1e9 * low_supply_time(table, first, last),
        "pin_uw": 1e6 * p_in,
        "pout_uw": 1e6 * p_out,
        "periods": float(periods),
        "window_start_us": 1e6 * first,
        "vin_decap_pct": drift,
        "balance_pct": balance_pct,
        "inputs_uw": 1e6 * inputs,
    }
    figures.update({figure: 1e6 * value for figure, value in others.items()})
    return figures


# Start-up

def settle_time(table, enable_time, logic_high=1.2, tolerance=0.02, tail=2,
                low=1.16, high=1.24, active=0.7):
    """Time from EN until VDD stays within tolerance of the mean of the last transfer periods."""
    time = column(table, "time")
    vdd = column(table, "vdd")
    starts = transfer_starts(table, logic_high)
    if len(starts) < tail + 1:
        raise MeasureError(f"{len(starts)} transfers, need {tail + 1}")
    final = mean_over(time, vdd, starts[-tail - 1], starts[-1])
    if not low <= final <= high:
        raise MeasureError(f"final mean VDD {final:.4f} V lies outside {low} to {high} V")
    if starts[-1] < active * time[-1]:
        raise MeasureError("no transfer in the last part of the run, so the pump has stopped")
    outside = np.nonzero(np.abs(vdd - final) > tolerance * final)[0]
    if len(outside) == 0:
        raise MeasureError("VDD never left its final band, so the run did not start from zero")
    last_out = outside[-1]
    if last_out + 1 >= len(time):
        raise MeasureError("VDD is still outside its final band at the end of the run")
    settled = time[last_out + 1]
    figures = {"settle_us": 1e6 * (settled - enable_time), "final_v": final}

    # Transfers per request once regulating
    if "reg" in table:
        requests = crossings(time, column(table, "reg"), 0.5 * logic_high)
        requests = requests[requests > settled]
        if len(requests):
            figures["transfers_per_request"] = float(
                requests_per_transfer(starts[starts > settled], requests))
    return figures


# Overload

def regulation_after(table, since, logic_high):
    """First end of a REG request after the first transfer that follows since, or None."""
    time = column(table, "time")
    starts = transfer_starts(table, logic_high)
    starts = starts[starts > since]
    if len(starts) == 0:
        return None
    ends = crossings(time, column(table, "reg"), 0.5 * logic_high, rising=False)
    ends = ends[ends > starts[0]]
    return float(ends[0]) if len(ends) else None


def overload(table, logic_high=1.2, tail=2):
    """Recovery after a load burst, measured as a start-up from the burst's release.

    The pump must regulate before the burst, the burst must reset the controller through
    the brown-out detector, and the last tail periods must follow the pump's return to
    regulation."""
    time = column(table, "time")
    burst = float(column(table, "t_over_col")[0])
    release = float(column(table, "t_back_col")[0])
    if not time[0] < burst < release < time[-1]:
        raise MeasureError(f"burst {burst:g} to {release:g} s lies outside the run")

    # Regulation before the burst
    engaged = regulation_after(table, time[0], logic_high)
    if engaged is None or engaged >= burst:
        raise MeasureError("the pump did not regulate before the burst")

    # Brown-out reset inside the burst
    # RUN is driven from VDD, so it is judged against half of VDD. A fixed level would
    # take a high RUN for a reset once the burst has pulled VDD low enough.
    inside = (time >= burst) & (time <= release)
    if not np.any(column(table, "run")[inside] < 0.5 * column(table, "vdd")[inside]):
        raise MeasureError("the burst did not reset the controller")

    # Return to regulation ahead of the final periods
    back = regulation_after(table, release, logic_high)
    if back is None:
        raise MeasureError("the pump did not regulate again after the burst")
    starts = transfer_starts(table, logic_high)
    if len(starts) < tail + 1 or starts[-tail - 1] <= back:
        raise MeasureError(f"fewer than {tail + 1} transfers after the pump regulated again")
    figures = settle_time(table, release, logic_high, tail=tail)
    figures["back_us"] = 1e6 * (back - release)
    return figures


# Return from an EN drop

def enable(table, logic_high=1.2):
    """Ends of the first charges after EN returns from its drop.

    The 0.9 VIN divider and the decap switch are still recovering when the pump restarts,
    so these charges can end late or by the time-out. The bench writes how many it waited
    for, and a run with fewer is refused."""
    time = column(table, "time")
    back = float(column(table, "t_return_col")[0])
    count = int(round(float(column(table, "return_charges_col")[0])))
    if count < 1:
        raise MeasureError(f"the bench asks for {count} charges after the return")

    # Window from the return to just past the last charge read
    level = 0.5 * logic_high
    falls = np.sort(np.concatenate([crossings(time, column(table, "ch" + half), level, rising=False)
                                    for half in ("a", "b")]))
    falls = falls[falls > back]
    if len(falls) < count:
        raise MeasureError(f"{len(falls)} charges ended after EN returned at {back:g} s, need {count}")
    last = falls[count] if len(falls) > count else time[-1]
    found = charges(table, back, last, logic_high)
    if len(found) != count:
        raise MeasureError(f"{len(found)} charges read after the return, expected {count}")

    # Report each charge
    for number, charge in enumerate(found, start=1):
        cause = "the time-out" if charge.timed_out else "DONE"
        print(f"enable: charge {number} after the return, half {charge.half}, "
              f"{1e9 * (charge.end - charge.begin):.1f} ns long, ended {1e9 * (charge.end - back):.1f} ns "
              f"after EN at {charge.ratio:.4f} VIN, by {cause}")
    ratios = [charge.ratio for charge in found]
    return {
        "return_charge_end_min": min(ratios),
        "return_charge_end_max": max(ratios),
        "return_timeouts": float(sum(charge.timed_out for charge in found)),
        "return_charges_us": 1e6 * (found[-1].end - back),
    }


# Entry point

def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("steady", "startup", "overload", "enable"):
        raise MeasureError("usage: measure.py steady|startup|overload|enable [RUN_FOLDER]")
    kind = argv[1]
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder given and SIGNOFF_DIR is unset")
    table = read_table(os.path.join(folder, kind + ".dat"))
    if kind == "steady":
        figures = steady(table, float(column(table, "load_ohm")[0]))
    elif kind == "startup":
        figures = settle_time(table, float(column(table, "t_enable_col")[0]))
    elif kind == "enable":
        figures = enable(table)
    else:
        figures = overload(table)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
