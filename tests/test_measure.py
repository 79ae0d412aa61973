"""Known-answer tests of the transfer-period measurements."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 100e-9
EDGE = 1e-9


def square(time, start, high_for, period):
    """Logic wave at 1.2 V, high from start for high_for in every period."""
    phase = np.mod(time - start, period)
    return np.where((time >= start) & (phase < high_for), 1.2, 0.0)


def steady_table(count=60, doubled_requests=False, top_a=0.8, top_b=0.8, done_high=True):
    time = np.arange(0, count * PERIOD, 0.25e-9)
    table = {"time": time}

    # Two halves in antiphase, a transfer every PERIOD
    table["p1"] = square(time, 5e-9, 40e-9, 2 * PERIOD)
    table["p3"] = square(time, 5e-9 + PERIOD, 40e-9, 2 * PERIOD)
    table["cha"] = square(time, 5e-9, 30e-9, 2 * PERIOD)
    table["chb"] = square(time, 5e-9 + PERIOD, 30e-9, 2 * PERIOD)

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

    # VDD: 1.2 V with a 20 mV sawtooth that averages to zero
    table["vdd"] = 1.2 + 0.02 * (np.mod(time, PERIOD) / PERIOD - 0.5)
    table["vin"] = np.full_like(time, 0.85)
    table["ipv"] = np.full_like(time, 400e-6)
    table["xctl:power"] = np.full_like(time, 10e-6)
    table["xcreg:power"] = np.full_like(time, 5e-6)
    table["iphase"] = np.full_like(time, 2e-6)
    table["load_ohm"] = np.full_like(time, 3600.0)
    return table


def write(table, path):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_steady_known_answer():
    figures = measure.steady(steady_table(), 3600.0)
    assert figures["vdd_mean"] == pytest.approx(1.2, abs=2e-4)
    p_out = np.mean((1.2 + 0.02 * (np.linspace(0, 1, 10001) - 0.5)) ** 2) / 3600.0
    assert figures["efficiency_pct"] == pytest.approx(100 * p_out / (0.85 * 400e-6), rel=2e-3)
    assert figures["control_uw"] == pytest.approx(15.0, rel=1e-6)
    assert figures["freq_khz"] == pytest.approx(1e-3 / PERIOD, rel=1e-3)
    assert figures["ripple_mv"] == pytest.approx(20.0, rel=0.01)
    assert figures["transfers_per_request"] == 1
    assert figures["phase_cmp_ua"] == pytest.approx(2.0, rel=1e-6)
    assert figures["timeouts"] == 0


def test_steady_counts_two_transfers_per_request():
    figures = measure.steady(steady_table(doubled_requests=True), 3600.0)
    assert figures["transfers_per_request"] == 2


def test_charge_end_read_at_falling_edge():
    table = steady_table()
    # A different value at the rising edge must not be read
    early = np.mod(table["time"] - 5e-9, 2 * PERIOD) < 10e-9
    table["topa"] = np.where((table["p1"] > 0.6) & ~early, 0.8, 0.1)
    figures = measure.steady(table, 3600.0)
    assert figures["charge_end_ratio"] == pytest.approx(0.8 / 0.85, rel=1e-3)


@pytest.mark.parametrize("top_a, top_b", [(0.70, 0.80), (0.80, 0.70)])
def test_charge_end_picks_worst_half(top_a, top_b):
    figures = measure.steady(steady_table(top_a=top_a, top_b=top_b), 3600.0)
    assert figures["charge_end_ratio"] == pytest.approx(0.70 / 0.85, rel=1e-3)


def test_timeouts_counted_when_done_low():
    figures = measure.steady(steady_table(done_high=False), 3600.0)
    assert figures["timeouts"] > 0


def test_steady_needs_enough_periods():
    with pytest.raises(measure.MeasureError):
        measure.steady(steady_table(count=12), 3600.0)


def test_steady_needs_block_power():
    table = steady_table()
    del table["xctl:power"], table["xcreg:power"]
    with pytest.raises(measure.MeasureError):
        measure.steady(table, 3600.0)


def test_file_round_trip(tmp_path):
    write(steady_table(), tmp_path / "steady.dat")
    table = measure.read_table(str(tmp_path / "steady.dat"))
    figures = measure.steady(table, float(table["load_ohm"][0]))
    assert figures["vdd_mean"] == pytest.approx(1.2, abs=2e-4)


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "no_time.dat"])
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
    assert measure.steady(table, 3600.0)["timeouts"] == 0
    # A DONE pulse after the charge end does not count
    table["done"] = square(table["time"], 40e-9, 1.5e-9, PERIOD)
    assert measure.steady(table, 3600.0)["timeouts"] > 0
