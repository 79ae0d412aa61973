"""Known-answer tests of the transfer-period measurements."""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
PERIOD = 100e-9
EDGE = 1e-9


def square(time, start, high_for, period):
    """Logic wave at 1.2 V, high from start for high_for in every period."""
    phase = np.mod(time - start, period)
    return np.where((time >= start) & (phase < high_for), 1.2, 0.0)


def pulse(time, start, high_for, period, ramp=2e-9):
    """Wave from 0 to 1 with linear edges of ramp, rising at start and falling high_for later, every period."""
    phase = np.mod(time - start, period)
    shape = np.clip(phase / ramp, 0, 1) - np.clip((phase - high_for) / ramp, 0, 1)
    return np.where(time >= start, shape, 0.0)


# Block powers of the synthetic macro, W
CONTROL = {"xctl": 10e-6, "xcreg": 5e-6, "xcph": 2.4e-6, "xbias": 1e-6, "xdivd": 1.2e-6, "xdivi": 0.8e-6, "xhold": 1e-9}
LEAKS = {"xdec": 1.5e-6, "xsu": 0.5e-6}
INPUTS = {"input_ref": 4e-6, "input_enable": 4e-6}
STAGE_DRAW = 612e-6
LOAD_OHM = 3600.0


# Switch gates after a phase falls: the delivery gate starts to rise after sd_delay
# and crosses 0.75 VDD 1.5 ns later, the sharing gate starts at SH_START and crosses
# 0.25 VDD 0.5 ns later, so the default gap is 500 ps.
SD_DELAY = 0.5e-9
SH_START = 2e-9


def steady_table(count=60, doubled_requests=False, top_a=0.8, top_b=0.8, done_high=True,
                 vin=None, vin_slope=None, vdd_ramp=0.0, miss=0.0, sd_delay_a=SD_DELAY, sd_delay_b=SD_DELAY,
                 fast_from=None, fast_for=0.0, fast_level=0.0):
    """Balanced synthetic run: the stage draws STAGE_DRAW, from the PV stack and the VIN decap.

    vin(time) and vin_slope(time) give a moving VIN, whose 1 nF decap then supplies
    part of the draw. miss takes that fraction of the PV power out of the stage's
    column, so the balance misses by it."""
    time = np.arange(0, count * PERIOD, 0.25e-9)
    table = {"time": time}

    # Two halves in antiphase, a transfer every PERIOD
    table["p1"] = square(time, 5e-9, 40e-9, 2 * PERIOD)
    table["p3"] = square(time, 5e-9 + PERIOD, 40e-9, 2 * PERIOD)
    table["cha"] = square(time, 5e-9, 30e-9, 2 * PERIOD)
    table["chb"] = square(time, 5e-9 + PERIOD, 30e-9, 2 * PERIOD)
    table["sh"] = square(time, 47e-9, 56e-9, PERIOD)

    # Top plates: the given value from charge start until the state ends
    table["topa"] = np.where(table["p1"] > 0.6, top_a, 0.3)
    table["topb"] = np.where(table["p3"] > 0.6, top_b, 0.3)
    # DONE rises inside each charge and stays up past its end
    table["done"] = np.maximum(square(time, 25e-9, 15e-9, 2 * PERIOD),
                               square(time, 25e-9 + PERIOD, 15e-9, 2 * PERIOD))
    if not done_high:
        table["done"] = np.zeros_like(time)

    # One REG pulse before each transfer, or two
    table["reg"] = square(time, 2e-9, 2e-9, PERIOD)
    if doubled_requests:
        table["reg"] = square(time, 2e-9, 2e-9, 2 * PERIOD)

    # VDD: 1.2 V with a 20 mV ripple that averages to zero over a period, and a ramp
    phase = 2 * np.pi * (time - 5e-9) / PERIOD
    ramp = vdd_ramp / time[-1]
    vdd = 1.2 + 0.01 * np.sin(phase) + ramp * time
    vdd_slope = 0.01 * 2 * np.pi / PERIOD * np.cos(phase) + ramp
    table["vdd"] = vdd

    # Delivery gates low through their half's transfer, and the sharing gate between transfers
    delivery_a = pulse(time, 6e-9 + PERIOD, 39e-9 + sd_delay_a, 2 * PERIOD)
    delivery_b = pulse(time, 6e-9, 39e-9 + sd_delay_b, 2 * PERIOD)
    table["sd_gate_a"] = vdd * (1 - delivery_a)
    table["sd_gate_b"] = vdd * (1 - delivery_b)
    table["sh_gate"] = vdd * pulse(time, 45e-9 + SH_START, 54e-9, PERIOD)

    # VIN and the share of the draw that its decap gives
    vin_now = np.full_like(time, 0.85) if vin is None else vin(time)
    decap = 1e-9 * vin_now * (np.zeros_like(time) if vin_slope is None else vin_slope(time))
    p_pv = STAGE_DRAW + decap
    table["vin"] = vin_now
    table["ipv"] = p_pv / vin_now

    # Blocks and bench inputs
    for name, power in {**CONTROL, **LEAKS}.items():
        table[name + ":power"] = np.full_like(time, power)
    table["xdec:power"] = table["xdec:power"] + decap
    for name, power in INPUTS.items():
        table[name] = np.full_like(time, power)
    out = vdd ** 2 / LOAD_OHM + 2e-9 * vdd * vdd_slope
    fixed = sum(CONTROL.values()) + sum(LEAKS.values()) - sum(INPUTS.values())
    table["xps:power"] = p_pv - out - fixed - decap - miss * p_pv

    # Low-supply paths off, unless fast_from puts fastb at fast_level for fast_for
    table["fastb"] = vdd.copy()
    if fast_from is not None:
        inside = (time >= fast_from) & (time < fast_from + fast_for)
        table["fastb"][inside] = fast_level

    table["iphase"] = np.full_like(time, 2e-6)
    table["load_ohm"] = np.full_like(time, LOAD_OHM)
    table["settled_flag"] = np.ones_like(time)
    return table


def write(table, path):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def load_power():
    """Mean load power of 1.2 V with a 10 mV sine ripple."""
    return (1.2 ** 2 + 0.5 * 0.01 ** 2) / LOAD_OHM


def test_steady_known_answer():
    figures = measure.steady(steady_table(), LOAD_OHM)
    assert figures["vdd_mean"] == pytest.approx(1.2, abs=2e-5)
    assert figures["efficiency_pct"] == pytest.approx(100 * load_power() / STAGE_DRAW, rel=2e-4)
    assert figures["pin_uw"] == pytest.approx(612.0, rel=1e-6)
    assert figures["control_uw"] == pytest.approx(20.401, rel=1e-6)
    assert figures["stage_uw"] == pytest.approx(1e6 * (STAGE_DRAW - load_power()) - 20.401 - 2.0 + 8.0, rel=1e-4)
    assert figures["decap_uw"] == pytest.approx(1.5, rel=1e-6)
    assert figures["startup_uw"] == pytest.approx(0.5, rel=1e-6)
    assert figures["inputs_uw"] == pytest.approx(8.0, rel=1e-6)
    assert figures["balance_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["vin_decap_pct"] == 0
    assert figures["freq_khz"] == pytest.approx(1e-3 / PERIOD, rel=1e-3)
    assert figures["ripple_mv"] == pytest.approx(20.0, rel=0.01)
    assert figures["transfers_per_request"] == 1
    assert figures["phase_cmp_ua"] == pytest.approx(2.0, rel=1e-6)
    assert figures["timeouts"] == 0
    assert figures["periods"] % 2 == 0


def test_stored_energy_counts_with_its_sign():
    # A 20 mV rise of VDD over 6 us stores about 8 uW in the 2 nF
    for ramp in (0.02, -0.02):
        table = steady_table(vdd_ramp=ramp)
        figures = measure.steady(table, LOAD_OHM)
        time, vdd = table["time"], table["vdd"]
        first = figures["window_start_us"] * 1e-6
        last = first + figures["periods"] * PERIOD
        p_load = measure.mean_over(time, vdd ** 2 / LOAD_OHM, first, last)
        stored = 1e-9 * (np.interp(last, time, vdd) ** 2 - np.interp(first, time, vdd) ** 2) / (last - first)
        assert abs(stored) > 6e-6
        assert figures["efficiency_pct"] == pytest.approx(100 * (p_load + stored) / STAGE_DRAW, abs=0.01)
        assert figures["balance_pct"] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("count", [60, 61])
def test_window_holds_whole_pairs(count):
    # Halves that draw unequal power must weigh equally
    table = steady_table(count=count)
    table["xps:power"] = table["xps:power"] + np.where(table["p1"] + table["cha"] > 0.6, 30e-6, 0.0)
    table["ipv"] = table["ipv"] + np.where(table["p1"] + table["cha"] > 0.6, 30e-6, 0.0) / table["vin"]
    figures = measure.steady(table, LOAD_OHM)
    assert figures["periods"] % 2 == 0
    assert figures["window_start_us"] * 1e-6 + figures["periods"] * PERIOD == pytest.approx(
        5e-9 + (count - 1) * PERIOD, abs=0.25e-9)
    assert figures["pin_uw"] == pytest.approx(612 + 30 * 40 / 200, rel=1e-4)


# VIN settling

def test_decaying_vin_refused():
    # A steady fall whose decap energy is 0.15% of the input in every window
    slope = -0.0015 * STAGE_DRAW / (1e-9 * 0.85)
    table = steady_table(vin=lambda t: 0.85 + slope * t, vin_slope=lambda t: slope + 0 * t)
    with pytest.raises(measure.MeasureError, match="VIN has not settled"):
        measure.steady(table, LOAD_OHM)


def test_slow_vin_fall_accepted_within_limit():
    # The same fall at 0.06% gives the true efficiency within its share
    slope = -0.0006 * STAGE_DRAW / (1e-9 * 0.85)
    table = steady_table(vin=lambda t: 0.85 + slope * t, vin_slope=lambda t: slope + 0 * t)
    figures = measure.steady(table, LOAD_OHM)
    assert figures["vin_decap_pct"] == pytest.approx(0.06, rel=0.02)
    true = 100 * load_power() / STAGE_DRAW
    assert figures["efficiency_pct"] == pytest.approx(true, abs=0.001 * true)
    assert figures["efficiency_pct"] > true


def test_window_waits_for_vin_to_settle():
    # VIN falls 30 mV with a 0.5 us time constant, as after EN rises
    tau = 0.5e-6
    table = steady_table(vin=lambda t: 0.85 + 0.03 * np.exp(-t / tau),
                         vin_slope=lambda t: -0.03 / tau * np.exp(-t / tau))
    figures = measure.steady(table, LOAD_OHM)
    first = figures["window_start_us"] * 1e-6
    last = first + figures["periods"] * PERIOD
    assert first > 1e-6
    assert figures["periods"] >= 16

    # Recompute the decap's share over the chosen window
    vin = table["vin"]
    e_in = measure.mean_over(table["time"], vin * table["ipv"], first, last) * (last - first)
    v0, v1 = (np.interp(when, table["time"], vin) for when in (first, last))
    share = 100 * 0.5e-9 * (v0 ** 2 - v1 ** 2) / e_in
    assert figures["vin_decap_pct"] == pytest.approx(share, rel=0.01)
    assert 0.05 < share <= 0.1

    # The figure lies within that share of the true efficiency
    true = 100 * load_power() / STAGE_DRAW
    assert figures["efficiency_pct"] == pytest.approx(true, abs=0.001 * true)
    assert figures["balance_pct"] == pytest.approx(0.0, abs=0.02)


def test_vin_rising_is_refused_too():
    tau = 2e-6
    table = steady_table(vin=lambda t: 0.85 - 0.03 * np.exp(-t / tau),
                         vin_slope=lambda t: 0.03 / tau * np.exp(-t / tau))
    with pytest.raises(measure.MeasureError, match="VIN has not settled"):
        measure.steady(table, LOAD_OHM)


def test_unsettled_bench_refused():
    table = steady_table()
    table["settled_flag"][:] = 0.0
    with pytest.raises(measure.MeasureError, match="before VIN settled"):
        measure.steady(table, LOAD_OHM)
    del table["settled_flag"]
    with pytest.raises(measure.MeasureError):
        measure.steady(table, LOAD_OHM)


# Energy balance

@pytest.mark.parametrize("miss", [0.005, -0.005])
def test_small_balance_miss_reported(miss):
    figures = measure.steady(steady_table(miss=miss), LOAD_OHM)
    assert figures["balance_pct"] == pytest.approx(100 * miss, abs=0.01)


@pytest.mark.parametrize("miss", [0.02, -0.02])
def test_balance_miss_refused(miss):
    with pytest.raises(measure.MeasureError, match="energy balance"):
        measure.steady(steady_table(miss=miss), LOAD_OHM)


@pytest.mark.parametrize("name", ["input_ref", "input_enable"])
def test_bench_inputs_enter_with_their_sign(name):
    table = steady_table()
    table[name] = -table[name]
    with pytest.raises(measure.MeasureError, match="energy balance"):
        measure.steady(table, LOAD_OHM)


def test_extra_block_enters_balance():
    table = steady_table()
    table["cw_p1:power"] = np.full_like(table["time"], 0.015 * STAGE_DRAW)
    with pytest.raises(measure.MeasureError, match="energy balance"):
        measure.steady(table, LOAD_OHM)


@pytest.mark.parametrize("name", ["xps", "xdec", "xsu", "xbias", "xdivd", "xdivi", "xcreg", "xcph", "xctl", "xhold"])
def test_every_block_needed(name):
    table = steady_table()
    del table[name + ":power"]
    with pytest.raises(measure.MeasureError, match=name):
        measure.steady(table, LOAD_OHM)


@pytest.mark.parametrize("name", ["input_ref", "input_enable", "ipv"])
def test_every_input_needed(name):
    table = steady_table()
    del table[name]
    with pytest.raises(measure.MeasureError):
        measure.steady(table, LOAD_OHM)


def test_steady_counts_two_transfers_per_request():
    figures = measure.steady(steady_table(doubled_requests=True), LOAD_OHM)
    assert figures["transfers_per_request"] == 2


def test_unregulated_window_is_one_request():
    table = steady_table()
    table["reg"] = np.full_like(table["time"], 1.2)
    figures = measure.steady(table, LOAD_OHM)
    assert figures["transfers_per_request"] == figures["periods"]
    assert figures["window_start_us"] >= 0.5 * 1e6 * table["time"][-1]
    assert figures["charge_end_ratio"] == pytest.approx(0.8 / 0.85)


def test_unregulated_window_counts_from_last_request():
    table = steady_table()
    time = table["time"]
    # REG rises once, early, and then stays high
    table["reg"] = np.where(time > 0.3 * time[-1], 1.2, 0.0)
    figures = measure.steady(table, LOAD_OHM)
    assert figures["transfers_per_request"] == figures["periods"]


def test_idle_window_refused():
    table = steady_table()
    time = table["time"]
    # One request that ends early, and none after it
    table["reg"] = np.where(time < 10e-9, 1.2, 0.0)
    with pytest.raises(measure.MeasureError, match="no REG request"):
        measure.steady(table, LOAD_OHM)


def test_charge_end_read_once_switch_open():
    table = steady_table()
    time = table["time"]
    # The top plate still rises for 1 ns after CHA falls at 35 ns, then floats, and
    # jumps by 0.4 V once the sharing gate has risen 2 ns after SH
    phase = np.mod(time - 5e-9, 2 * PERIOD)
    charging = np.clip(0.81 - 0.01 * (31e-9 - phase) / 1e-9, 0.3, 0.81)
    table["topa"] = np.where(phase < 44e-9, charging, np.where(phase < 60e-9, 1.21, 0.3))
    figures = measure.steady(table, LOAD_OHM)
    assert figures["charge_end_high"] == pytest.approx(0.81 / 0.85, rel=1e-4)
    assert figures["charge_end_ratio"] == pytest.approx(0.8 / 0.85, rel=1e-4)


@pytest.mark.parametrize("top_a, top_b", [(0.70, 0.80), (0.80, 0.70)])
def test_charge_end_picks_both_halves(top_a, top_b):
    figures = measure.steady(steady_table(top_a=top_a, top_b=top_b), LOAD_OHM)
    assert figures["charge_end_ratio"] == pytest.approx(0.70 / 0.85, rel=1e-4)
    assert figures["charge_end_high"] == pytest.approx(0.80 / 0.85, rel=1e-4)


def charge_window(table):
    """Start times of the charges that end inside the measured window."""
    figures = measure.steady(table, LOAD_OHM)
    first = figures["window_start_us"] * 1e-6
    return [first + k * PERIOD for k in range(int(figures["periods"]))]


def set_charge_end(table, begin, value):
    """Top plate of the charge that begins at begin, from then to the end of its state."""
    half = "topa" if np.interp(begin + 1e-9, table["time"], table["p1"]) > 0.6 else "topb"
    inside = (table["time"] >= begin) & (table["time"] < begin + 40e-9)
    table[half] = np.where(inside, value, table[half])


@pytest.mark.parametrize("place", [0, -1])
def test_charge_end_extremes_first_and_last(place):
    table = steady_table(top_a=0.80, top_b=0.80)
    charges = charge_window(table)
    others = charges[1:] if place == 0 else charges[:-1]
    set_charge_end(table, charges[place], 0.82)
    set_charge_end(table, others[len(others) // 2], 0.78)
    figures = measure.steady(table, LOAD_OHM)
    assert figures["charge_end_high"] == pytest.approx(0.82 / 0.85, rel=1e-4)
    assert figures["charge_end_ratio"] == pytest.approx(0.78 / 0.85, rel=1e-4)

    # The lowest end first and last as well
    table = steady_table(top_a=0.80, top_b=0.80)
    set_charge_end(table, charges[place], 0.78)
    set_charge_end(table, others[len(others) // 2], 0.82)
    figures = measure.steady(table, LOAD_OHM)
    assert figures["charge_end_high"] == pytest.approx(0.82 / 0.85, rel=1e-4)
    assert figures["charge_end_ratio"] == pytest.approx(0.78 / 0.85, rel=1e-4)


def test_charge_end_outside_window_ignored():
    table = steady_table(top_a=0.80, top_b=0.80)
    charges = charge_window(table)
    set_charge_end(table, charges[0] - PERIOD, 0.84)
    set_charge_end(table, charges[-1] + PERIOD, 0.76)
    figures = measure.steady(table, LOAD_OHM)
    assert figures["charge_end_high"] == pytest.approx(0.80 / 0.85, rel=1e-4)
    assert figures["charge_end_ratio"] == pytest.approx(0.80 / 0.85, rel=1e-4)


def test_charge_end_needs_sharing_edge():
    table = steady_table()
    table["sh"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError, match="no SH rise"):
        measure.steady(table, LOAD_OHM)
    del table["sh"]
    with pytest.raises(measure.MeasureError, match="no column sh"):
        measure.steady(table, LOAD_OHM)


# Break-before-make between the delivery and sharing switches

def test_gap_known_answer():
    figures = measure.steady(steady_table(), LOAD_OHM)
    assert figures["sd_sh_gap_ps"] == pytest.approx(500.0, abs=1.0)


@pytest.mark.parametrize("delay_a, delay_b", [(0.5e-9, 0.8e-9), (0.8e-9, 0.5e-9)])
def test_gap_picks_later_half(delay_a, delay_b):
    figures = measure.steady(steady_table(sd_delay_a=delay_a, sd_delay_b=delay_b), LOAD_OHM)
    assert figures["sd_sh_gap_ps"] == pytest.approx(200.0, abs=1.0)


def test_gap_overlap_is_negative():
    # The delivery gate reaches off 300 ps after the sharing gate reaches on
    figures = measure.steady(steady_table(sd_delay_b=1.3e-9), LOAD_OHM)
    assert figures["sd_sh_gap_ps"] == pytest.approx(-300.0, abs=1.0)


@pytest.mark.parametrize("place", [0, -1])
def test_gap_least_transfer_first_and_last(place):
    table = steady_table()
    time = table["time"]
    charges = charge_window(table)
    # Delay the delivery gate of one transfer by 150 ps more
    fall = charges[place] + 40e-9
    half = "sd_gate_b" if np.interp(charges[place] + 1e-9, time, table["p1"]) > 0.6 else "sd_gate_a"
    late = (time > fall) & (time < fall + 10e-9)
    table[half] = np.where(late, np.interp(time - 150e-12, time, table[half]), table[half])
    figures = measure.steady(table, LOAD_OHM)
    assert figures["sd_sh_gap_ps"] == pytest.approx(350.0, abs=1.0)


@pytest.mark.parametrize("name", ["sd_gate_a", "sd_gate_b", "sh_gate"])
def test_gap_needs_every_gate(name):
    table = steady_table()
    del table[name]
    with pytest.raises(measure.MeasureError, match=name):
        measure.steady(table, LOAD_OHM)


@pytest.mark.parametrize("name", ["sd_gate_a", "sd_gate_b", "sh_gate"])
def test_gap_refuses_a_gate_that_never_moves(name):
    table = steady_table()
    table[name] = np.full_like(table["time"], 0.6)
    with pytest.raises(measure.MeasureError, match="did not move"):
        measure.steady(table, LOAD_OHM)


def test_low_supply_off_reads_zero():
    assert measure.steady(steady_table(), LOAD_OHM)["low_supply_ns"] == 0


@pytest.mark.parametrize("span", [300e-9, 600e-9])
def test_low_supply_time_known_answer(span):
    figures = measure.steady(steady_table(fast_from=4.0e-6, fast_for=span), LOAD_OHM)
    assert figures["window_start_us"] < 4.0 and 4.0 + 1e6 * span < 5.9
    assert figures["low_supply_ns"] == pytest.approx(1e9 * span, abs=0.5)


def test_low_supply_outside_window_ignored():
    figures = measure.steady(steady_table(fast_from=0.1e-6, fast_for=300e-9), LOAD_OHM)
    assert figures["window_start_us"] > 0.4
    assert figures["low_supply_ns"] == 0


@pytest.mark.parametrize("level, expected", [(0.5, 300.0), (0.7, 0.0)])
def test_low_supply_judged_against_half_vdd(level, expected):
    figures = measure.steady(steady_table(fast_from=4.0e-6, fast_for=300e-9, fast_level=level), LOAD_OHM)
    assert figures["low_supply_ns"] == pytest.approx(expected, abs=0.5)


def test_low_supply_needs_fastb():
    table = steady_table()
    del table["fastb"]
    with pytest.raises(measure.MeasureError):
        measure.steady(table, LOAD_OHM)


def test_timeouts_counted_when_done_low():
    figures = measure.steady(steady_table(done_high=False), LOAD_OHM)
    assert figures["timeouts"] > 0


def test_steady_needs_enough_periods():
    with pytest.raises(measure.MeasureError):
        measure.steady(steady_table(count=12), LOAD_OHM)


def test_file_round_trip(tmp_path):
    write(steady_table(), tmp_path / "steady.dat")
    table = measure.read_table(str(tmp_path / "steady.dat"))
    figures = measure.steady(table, float(table["load_ohm"][0]))
    assert figures["vdd_mean"] == pytest.approx(1.2, abs=2e-4)


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "no_time.dat", "nan_value.dat"])
def test_garbled_input_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, name))


def test_missing_input_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.dat"))
    with pytest.raises(measure.MeasureError):
        measure.main(["measure.py", "steady", str(tmp_path)])


def startup_table(final=1.2, tau=2e-6, enable=1e-6, stop=40e-6):
    time = np.arange(0, stop, 5e-9)
    rising = np.clip(time - enable, 0, None)
    table = {"time": time, "vdd": final * (1 - np.exp(-rising / tau))}
    # Transfers keep coming to the end of the run
    table["p1"] = square(time, enable, 50e-9, 2e-6)
    table["p3"] = square(time, enable + 1e-6, 50e-9, 2e-6)
    return table


def test_settle_known_answer():
    figures = measure.settle_time(startup_table(), 1e-6)
    assert figures["settle_us"] == pytest.approx(2.0 * math.log(50), rel=0.01)
    assert figures["final_v"] == pytest.approx(1.2, abs=1e-4)


def test_settle_scales_with_time_constant():
    short = measure.settle_time(startup_table(tau=1e-6), 1e-6)["settle_us"]
    long = measure.settle_time(startup_table(tau=2e-6), 1e-6)["settle_us"]
    assert long == pytest.approx(2 * short, rel=0.02)


def test_settle_rejects_wrong_final_voltage():
    with pytest.raises(measure.MeasureError):
        measure.settle_time(startup_table(final=0.9), 1e-6)


def test_startup_entry_point_reads_settling(tmp_path, capsys):
    # The startup file has no burst columns, so it must not go through the overload path
    table = startup_table(enable=2e-6)
    table["t_enable_col"] = np.full_like(table["time"], 2e-6)
    write(table, tmp_path / "startup.dat")
    measure.main(["measure.py", "startup", str(tmp_path)])
    printed = capsys.readouterr().out
    expected = measure.settle_time(table, 2e-6)
    assert f"settle_us = {expected['settle_us']:.6g}" in printed
    assert f"final_v = {expected['final_v']:.6g}" in printed
    assert "back_us" not in printed


def test_startup_entry_point_needs_enable_time(tmp_path):
    write(startup_table(), tmp_path / "startup.dat")
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.main(["measure.py", "startup", str(tmp_path)])


def test_settle_rejects_stopped_pump():
    table = startup_table()
    late = table["time"] > 10e-6
    table["p1"][late] = 0.0
    table["p3"][late] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.settle_time(table, 1e-6)


def test_window_starts_after_recovery():
    table = steady_table()
    time = table["time"]
    # A dip with REG held high until 2 us, then REG pulses resume
    table["vdd"] = np.where(time < 2e-6, 1.0 + 0.1 * np.abs(time - 1e-6) / 1e-6, table["vdd"])
    table["reg"] = np.where(time < 2e-6, 1.2, table["reg"])
    start = measure.regulation_start(table, 1.2)
    assert 2e-6 - EDGE <= start < 2e-6 + PERIOD


def test_window_starts_at_first_request_end_after_first_transfer():
    table = steady_table()
    time = table["time"]
    # VDD started above regulation: its lowest point is a late ripple dip, not the start
    table["vdd"] = table["vdd"] - 0.005 * (np.abs(time - 2.5e-6) < 20e-9)
    start = measure.regulation_start(table, 1.2)
    # The request ending at 4 ns comes before the first transfer at 5 ns
    assert start == pytest.approx(PERIOD + 4e-9, abs=EDGE)


def test_window_start_needs_a_transfer():
    table = steady_table()
    table["p1"] = np.zeros_like(table["time"])
    table["p3"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.regulation_start(table, 1.2)


def test_window_falls_back_to_second_half_without_regulation():
    table = steady_table()
    table["reg"] = np.full_like(table["time"], 1.2)
    start = measure.regulation_start(table, 1.2)
    assert start == pytest.approx(0.5 * table["time"][-1])


def test_settle_counts_transfers_per_request():
    table = startup_table()
    # One REG pulse ahead of every transfer start
    table["reg"] = square(table["time"], 0.9e-6, 50e-9, 1e-6)
    figures = measure.settle_time(table, 1e-6)
    assert figures["transfers_per_request"] == 1
    table["reg"] = square(table["time"], 0.9e-6, 50e-9, 2e-6)
    assert measure.settle_time(table, 1e-6)["transfers_per_request"] == 2


def test_short_done_pulse_ends_charge():
    table = steady_table(done_high=False)
    # DONE pulses 2 ns before each charge end and has fallen again at the end
    table["done"] = np.maximum(square(table["time"], 33e-9, 1.5e-9, 2 * PERIOD),
                               square(table["time"], 33e-9 + PERIOD, 1.5e-9, 2 * PERIOD))
    assert measure.steady(table, LOAD_OHM)["timeouts"] == 0
    # A DONE pulse after the charge end does not count
    table["done"] = square(table["time"], 40e-9, 1.5e-9, PERIOD)
    assert measure.steady(table, LOAD_OHM)["timeouts"] > 0


# Overload: transfers every 250 ns, a reset through the middle of the burst, and VDD
# climbing back from 0.75 V with a time constant tau after the release
BURST = 2e-6
RELEASE = 5.5e-6
BACK = 2e-6


def overload_table(final=1.2, tau=0.5e-6, stop=12e-6, back=BACK, reset=True):
    time = np.arange(0, stop, 2.5e-9)
    released = time - RELEASE
    vdd = np.where(time < BURST, 1.2, 1.2 - 0.45 * (time - BURST) / (RELEASE - BURST))
    vdd = np.where(time < RELEASE, vdd, final - (final - 0.75) * np.exp(-np.clip(released, 0, None) / tau))
    table = {"time": time, "vdd": vdd}

    # Transfers stop while the controller is held in reset
    held = (time > BURST + 0.5e-6) & (time < RELEASE + 0.5e-6)
    running = ~held if reset else np.full_like(time, True, dtype=bool)
    table["p1"] = np.where(running, square(time, 0.5e-6, 50e-9, 0.5e-6), 0.0)
    table["p3"] = np.where(running, square(time, 0.75e-6, 50e-9, 0.5e-6), 0.0)
    table["run"] = np.where(running, 1.2, 0.0)

    # REG held through the catch-up, the burst and the climb, and one pulse ahead of each transfer
    held_reg = (time < 1e-6) | ((time > BURST) & (time < RELEASE + back))
    table["reg"] = np.where(held_reg, 1.2, square(time, 0.45e-6, 20e-9, 0.25e-6))
    table["t_over_col"] = np.full_like(time, BURST)
    table["t_back_col"] = np.full_like(time, RELEASE)
    return table


def test_overload_known_answer():
    figures = measure.overload(overload_table())
    assert figures["final_v"] == pytest.approx(1.2, abs=1e-4)
    assert figures["settle_us"] == pytest.approx(0.5 * math.log(0.45 / 0.024), rel=0.01)
    assert figures["back_us"] == pytest.approx(2.0, abs=0.01)


def test_overload_settle_scales_with_time_constant():
    short = measure.overload(overload_table(tau=0.4e-6))["settle_us"]
    long = measure.overload(overload_table(tau=0.8e-6))["settle_us"]
    assert long == pytest.approx(2 * short, rel=0.02)


def test_overload_final_level_follows_vdd():
    assert measure.overload(overload_table(final=1.17))["final_v"] == pytest.approx(1.17, abs=1e-4)
    with pytest.raises(measure.MeasureError, match="final mean VDD"):
        measure.overload(overload_table(final=1.1))


def test_overload_refuses_pump_that_never_regulated_before_burst():
    table = overload_table()
    table["reg"] = np.where(table["time"] <= BURST, 1.2, table["reg"])
    with pytest.raises(measure.MeasureError, match="before the burst"):
        measure.overload(table)


def test_overload_refuses_burst_without_reset():
    with pytest.raises(measure.MeasureError, match="did not reset"):
        measure.overload(overload_table(reset=False))


def test_overload_refuses_high_run_on_a_low_supply():
    # VDD falls to 0.4 V with RUN still high at VDD
    table = overload_table(reset=False)
    inside = (table["time"] > BURST) & (table["time"] < RELEASE)
    table["vdd"] = np.where(inside, 0.4, table["vdd"])
    table["run"] = np.where(inside, table["vdd"], table["run"])
    with pytest.raises(measure.MeasureError, match="did not reset"):
        measure.overload(table)


def test_overload_refuses_reset_outside_burst():
    table = overload_table()
    inside = (table["time"] >= BURST) & (table["time"] <= RELEASE)
    table["run"] = np.where(inside, 1.2, 0.0)
    with pytest.raises(measure.MeasureError, match="did not reset"):
        measure.overload(table)


def test_overload_refuses_pump_that_never_came_back():
    with pytest.raises(measure.MeasureError, match="regulate again"):
        measure.overload(overload_table(back=20e-6))


def test_overload_refuses_run_that_ends_at_the_return():
    # The last transfers of a run that stops just after REG first ends come from the climb
    table = overload_table()
    end = RELEASE + BACK + 0.3e-6
    short = {name: values[table["time"] < end] for name, values in table.items()}
    with pytest.raises(measure.MeasureError, match="after the pump regulated again"):
        measure.overload(short)


def test_overload_refuses_burst_outside_run():
    table = overload_table()
    table["t_over_col"], table["t_back_col"] = table["t_back_col"], table["t_over_col"]
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.overload(table)


@pytest.mark.parametrize("name", ["run", "reg", "t_over_col", "t_back_col"])
def test_overload_needs_every_column(name):
    table = overload_table()
    del table[name]
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.overload(table)


def test_overload_recovery_read_from_release(tmp_path, capsys):
    table = overload_table()
    write(table, tmp_path / "overload.dat")
    measure.main(["measure.py", "overload", str(tmp_path)])
    printed = capsys.readouterr().out
    expected = measure.overload(table)
    assert f"settle_us = {expected['settle_us']:.6g}" in printed
    assert f"final_v = {expected['final_v']:.6g}" in printed
    assert f"back_us = {expected['back_us']:.6g}" in printed


def test_overload_needs_its_own_file(tmp_path):
    write(startup_table(), tmp_path / "startup.dat")
    with pytest.raises(measure.MeasureError, match="no waveform file"):
        measure.main(["measure.py", "overload", str(tmp_path)])


# Load-step deck on a stand-in doubler
# The deck measures in its own control block, so it runs here in ngspice with the
# doubler replaced by PWL sources.

def run_loadstep(tmp_path, droop=0.02, overshoot=0.012, vdd_start=1.2, engaged=1.2e-6, quiet_end=8.6e-6):
    with open(os.path.join(BENCHES, "loadstep.sp")) as handle:
        deck = handle.read()
    stand_in = os.path.abspath(os.path.join(CASES, "loadstep_doubler.sp"))
    pv_stack = os.path.abspath(os.path.join(BENCHES, "pv_stack.sp"))
    values = (f".param vin=0.85 light=1 droop={droop} overshoot={overshoot} vdd_start={vdd_start} "
              f"engaged={engaged} quiet_end={quiet_end}")
    deck = deck.replace(".include pv_stack.sp", f".include {pv_stack}")
    deck = deck.replace(".include ../ip/doubler.sp", f"{values}\n.include {stand_in}")
    (tmp_path / "loadstep.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "loadstep.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    printed = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, flags=re.MULTILINE)}
    return printed, result.stdout


@pytest.mark.parametrize("droop, overshoot", [(0.02, 0.012), (0.012, 0.02)])
def test_loadstep_error_is_larger_of_droop_and_overshoot(tmp_path, droop, overshoot):
    printed, _ = run_loadstep(tmp_path, droop=droop, overshoot=overshoot)
    assert printed["error_mv"] == pytest.approx(20.0, abs=0.01)
    assert printed["low_mv"] == pytest.approx(1e3 * droop, abs=0.01)
    assert printed["high_mv"] == pytest.approx(1e3 * overshoot, abs=0.01)
    assert printed["low_us"] == pytest.approx(2.3, abs=0.01)
    assert printed["high_us"] == pytest.approx(8.2, abs=0.01)


def test_loadstep_reads_from_regulation(tmp_path):
    # The high start lies before regulation engages, so it does not count
    printed, _ = run_loadstep(tmp_path, vdd_start=1.25)
    assert printed["engaged_us"] == pytest.approx(1.2, abs=0.02)
    assert printed["error_mv"] == pytest.approx(20.0, abs=0.01)


def test_loadstep_refuses_run_unregulated_before_step(tmp_path):
    printed, output = run_loadstep(tmp_path, engaged=2.5e-6)
    assert "did not regulate before the step up" in output
    assert "error_mv" not in printed


def test_loadstep_refuses_run_that_ends_before_return(tmp_path):
    printed, output = run_loadstep(tmp_path, quiet_end=10.8e-6)
    assert "after VDD returned to regulation" in output
    assert "error_mv" not in printed


# Return from an EN drop: charges every PERIOD, alternating halves, before the drop
# at 5 us and for count charges from the return at 6 us. SH stays high through the drop.
DROP = 5e-6
RETURN = 6e-6


def enable_table(count=14, top=0.81):
    time = np.arange(0, RETURN + (count + 2) * PERIOD, 0.25e-9)
    running = (time < DROP) | ((time >= RETURN) & (time < RETURN + count * PERIOD))
    table = {"time": time, "vin": np.full_like(time, 0.85)}
    for half, start in (("a", 5e-9), ("b", 5e-9 + PERIOD)):
        table["ch" + half] = np.where(running, square(time, start, 30e-9, 2 * PERIOD), 0.0)
        state = np.where(running, square(time, start, 40e-9, 2 * PERIOD), 0.0)
        table["top" + half] = np.where(state > 0.6, top, 0.3)
    table["sh"] = np.where((time >= DROP) & (time < RETURN), 1.2, square(time, 47e-9, 56e-9, PERIOD))
    table["done"] = np.where(running, square(time, 25e-9, 5e-9, PERIOD), 0.0)
    table["t_return_col"] = np.full_like(time, RETURN)
    table["return_charges_col"] = np.full_like(time, 10)
    return table


def set_return_charge_end(table, number, value):
    """Top plate of charge number (1 is the first after the return) through its state."""
    begin = RETURN + 5e-9 + (number - 1) * PERIOD
    half = "a" if number % 2 else "b"
    inside = (table["time"] >= begin) & (table["time"] < begin + 40e-9)
    table["top" + half] = np.where(inside, value, table["top" + half])


def test_enable_known_answer():
    print("measure: ten charges after the return, all at 0.81 V of 0.85 V")
    figures = measure.enable(enable_table())
    assert figures["return_charge_end_min"] == pytest.approx(0.81 / 0.85, rel=1e-4)
    assert figures["return_charge_end_max"] == pytest.approx(0.81 / 0.85, rel=1e-4)
    assert figures["return_timeouts"] == 0
    # The tenth charge after the return begins 0.905 us after it and lasts 30 ns
    assert figures["return_charges_us"] == pytest.approx(0.935, abs=1e-3)


def test_enable_reads_only_the_first_ten():
    print("measure: extremes on the first and tenth charge, others outside")
    table = enable_table()
    set_return_charge_end(table, 1, 0.76)
    set_return_charge_end(table, 10, 0.83)
    set_return_charge_end(table, 11, 0.70)
    set_return_charge_end(table, 12, 0.84)
    before = (table["time"] > 4.5e-6) & (table["time"] < DROP)
    table["topa"] = np.where(before & (table["topa"] > 0.6), 0.84, table["topa"])
    figures = measure.enable(table)
    assert figures["return_charge_end_min"] == pytest.approx(0.76 / 0.85, rel=1e-4)
    assert figures["return_charge_end_max"] == pytest.approx(0.83 / 0.85, rel=1e-4)


def test_enable_counts_timeouts():
    print("measure: the first two charges after the return see no DONE")
    table = enable_table()
    early = (table["time"] >= RETURN) & (table["time"] < RETURN + 2 * PERIOD)
    table["done"] = np.where(early, 0.0, table["done"])
    assert measure.enable(table)["return_timeouts"] == 2


@pytest.mark.parametrize("count", [0, 9])
def test_enable_refuses_fewer_than_ten(count):
    print(f"measure: {count} charges after the return, which must fail")
    with pytest.raises(measure.MeasureError, match="need 10"):
        measure.enable(enable_table(count=count))


def test_enable_needs_sharing_after_the_tenth():
    print("measure: no SH rise after the tenth charge, which must fail")
    table = enable_table(count=10)
    late = table["time"] > RETURN + 9 * PERIOD + 40e-9
    table["sh"] = np.where(late, 0.0, table["sh"])
    with pytest.raises(measure.MeasureError, match="no SH rise"):
        measure.enable(table)


def test_enable_entry_point_prints_each_charge(tmp_path, capsys):
    print("measure: enable entry point")
    table = enable_table()
    set_return_charge_end(table, 3, 0.78)
    write(table, tmp_path / "enable.dat")
    measure.main(["measure.py", "enable", str(tmp_path)])
    printed = capsys.readouterr().out
    expected = measure.enable(table)
    assert f"return_charge_end_min = {expected['return_charge_end_min']:.6g}" in printed
    assert f"return_charge_end_max = {expected['return_charge_end_max']:.6g}" in printed
    assert f"return_timeouts = {expected['return_timeouts']:.6g}" in printed
    lines = re.findall(r"(?m)^enable: charge (\d+) after the return, half ([AB]),.* at (\S+) VIN, by DONE$", printed)
    assert [int(number) for number, _, _ in lines] == list(range(1, 11))
    assert [half for _, half, _ in lines] == ["A", "B"] * 5
    assert float(lines[2][2]) == pytest.approx(0.78 / 0.85, abs=1e-4)
