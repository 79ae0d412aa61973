"""Known-answer tests of the forced-state testbench's stopping rule and recovery check."""

import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(__file__))
from stub_deck import pwl, run_stub  # noqa: E402

DECK = os.path.join(os.path.dirname(__file__), "..", "benches", "blocks", "controller_states.sp")
VDD = 1.2
PERIOD = 100e-9
EDGE = 1e-9
T_LIMIT = 1.4e-6
CHUNK = 25e-9


def control_block():
    text = open(DECK).read()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def logic(highs):
    """Logic wave at VDD, high over each (start, stop) with edges of 1 ns."""
    points = [(0, VDD if highs and highs[0][0] <= 0 else 0)]
    for start, stop in highs:
        if start > 0:
            points += [(start, 0), (start + EDGE, VDD)]
        points += [(stop, VDD), (stop + EDGE, 0)]
    return pwl(points)


def sequence(start, stop, first=2, period=PERIOD):
    """High intervals of S1 to S4 in order from state first, a quarter period each and
    overlapping the next by 2 ns, as a transition does."""
    highs = {1: [], 2: [], 3: [], 4: []}
    time = start
    state = first
    while time < stop:
        highs[state].append((time, min(time + period / 4 + 2e-9, stop)))
        time += period / 4
        state = state % 4 + 1
    return highs


def phases(highs):
    """P1 and P3 high inside S1 and S3, after a 2 ns delay."""
    p1 = [(begin + 2e-9, end) for begin, end in highs[1] if end - begin > 3e-9]
    p3 = [(begin + 2e-9, end) for begin, end in highs[3] if end - begin > 3e-9]
    return p1, p3


def join(*groups):
    highs = {1: [], 2: [], 3: [], 4: []}
    for group in groups:
        for state in highs:
            highs[state] += group.get(state, [])
    return {state: sorted(intervals) for state, intervals in highs.items()}


def run(tmp_path, latches, p1=None, p3=None, state=1, with_p3=True, with_s4=True):
    """Run the testbench's control block on ideal latch and phase waveforms."""
    if p1 is None or p3 is None:
        p1, p3 = phases(latches)
    p3_line = "vp3 p3 0 %s" % logic(p3) if with_p3 else "rp3 phase 0 1k"
    lines = [
        "* forced-state control block on ideal waveforms",
        ".param state=%g" % state,
        ".param vdd=%g" % VDD,
        ".csparam state = {state}",
        ".csparam vdd = {vdd}",
        ".subckt controller p1 p3",
        "vs1 s1 0 %s" % logic(latches[1]),
        "vs2 s2 0 %s" % logic(latches[2]),
        "vs3 s3 0 %s" % logic(latches[3]),
        "vs4 s4 0 %s" % logic(latches[4]) if with_s4 else "rs4 latch 0 1k",
        "vp1 p1 0 %s" % logic(p1),
        p3_line,
        ".ends controller",
        "xc p1 p3 controller",
        control_block(),
        ".end",
    ]
    return run_stub(tmp_path / "states_stub.sp", lines, ("recovered", "recovery_ns"), ended=r"run ends at (\S+) s")


# Every latch set until the given time, then S2 alone for 50 ns, as a reset does
def restart(until):
    return {1: [(0, until)], 2: [(0, until + 52e-9)], 3: [(0, until)], 4: [(0, until)]}


def test_legal_state_stops_after_a_cycle(tmp_path):
    print("states deck: S2 at the start, the sequence runs at once")
    code, figures = run(tmp_path, sequence(0, T_LIMIT, first=2))
    assert code == 0
    assert figures["recovered"] == 1
    # P3 rises at 25 + 2.5 ns and P1 at 75 + 2.5 ns; P1 rises again at 177.5 ns
    assert figures["recovery_ns"] == pytest.approx(77.5, abs=0.1)
    assert 177.5e-9 < figures["t_end"] <= 177.5e-9 + CHUNK + 2e-9


def test_p1_first_gives_the_p3_rise(tmp_path):
    print("states deck: S4 at the start, so P1 rises before P3")
    code, figures = run(tmp_path, sequence(0, T_LIMIT, first=4))
    assert code == 0
    assert figures["recovered"] == 1
    # P1 rises at 27.5 ns and P3 at 77.5 ns
    assert figures["recovery_ns"] == pytest.approx(77.5, abs=0.1)
    assert figures["t_end"] < 230e-9


def test_p3_first_gives_the_p1_rise(tmp_path):
    print("states deck: a period of 120 ns, so the rises fall 60 ns apart")
    latches = join(sequence(0, T_LIMIT, first=2, period=120e-9))
    code, figures = run(tmp_path, latches)
    assert code == 0
    # P3 rises at 30 + 2.5 ns and P1 at 90 + 2.5 ns
    assert figures["recovery_ns"] == pytest.approx(92.5, abs=0.1)


def test_restart_recovers_after_the_delay(tmp_path):
    print("states deck: every latch set until 1 us, then a reset and the sequence")
    latches = join(restart(1.0e-6), sequence(1.05e-6, T_LIMIT, first=3))
    code, figures = run(tmp_path, latches, state=15)
    assert code == 0
    assert figures["recovered"] == 1
    # P3 rises at 1052.5 ns and P1 at 1102.5 ns
    assert figures["recovery_ns"] == pytest.approx(1102.5, abs=0.1)
    assert 1.2025e-6 < figures["t_end"] < 1.25e-6


def test_late_recovery_without_a_cycle_fails(tmp_path):
    print("states deck: recovery just before the limit, with one rise of each phase, which must fail")
    latches = join(restart(1.25e-6), sequence(1.3e-6, T_LIMIT, first=3))
    code, figures = run(tmp_path, latches, state=15)
    assert code == 0
    assert figures["recovered"] == 0
    assert "recovery_ns" not in figures
    assert figures["t_end"] == pytest.approx(T_LIMIT, abs=1e-12)


def test_stall_in_a_charge_state_after_one_cycle_fails(tmp_path):
    print("states deck: S2, S3, S4 and S1 once, then S1 held to the end, which must fail")
    latches = {1: [(75e-9, 2e-6)], 2: [(0, 27e-9)], 3: [(25e-9, 52e-9)], 4: [(50e-9, 77e-9)]}
    code, figures = run(tmp_path, latches)
    assert code == 0
    assert figures["recovered"] == 0
    assert figures["t_end"] == pytest.approx(T_LIMIT, abs=1e-12)


def test_stall_in_a_sharing_state_after_one_cycle_fails(tmp_path):
    print("states deck: one cycle from S2, then S2 held to the end with both phases low, which must fail")
    latches = {1: [(75e-9, 102e-9)], 2: [(0, 27e-9), (100e-9, 2e-6)], 3: [(25e-9, 52e-9)], 4: [(50e-9, 77e-9)]}
    code, figures = run(tmp_path, latches)
    assert code == 0
    assert figures["recovered"] == 0
    assert figures["t_end"] == pytest.approx(T_LIMIT, abs=1e-12)


def test_no_recovery_fails(tmp_path):
    print("states deck: every latch stays set, which must fail")
    code, figures = run(tmp_path, restart(2e-6), state=15)
    assert figures["recovered"] == 0
    assert figures["t_end"] == pytest.approx(T_LIMIT, abs=1e-12)


def test_illegal_again_inside_the_cycle_fails(tmp_path):
    print("states deck: S1 and S3 together after the first rises, which must fail")
    latches = sequence(0, 150e-9, first=2)
    latches = join(latches, {1: [(150e-9, 2e-6)], 3: [(150e-9, 2e-6)]})
    code, figures = run(tmp_path, latches)
    assert figures["recovered"] == 0
    assert figures["t_end"] == pytest.approx(T_LIMIT, abs=1e-12)


def test_one_half_only_fails(tmp_path):
    print("states deck: P3 never rises, which must fail")
    latches = sequence(0, T_LIMIT, first=2)
    p1, _ = phases(latches)
    code, figures = run(tmp_path, latches, p1=p1, p3=[])
    assert figures["recovered"] == 0
    assert figures["t_end"] == pytest.approx(T_LIMIT, abs=1e-12)


def test_missing_p3_fails(tmp_path):
    print("states deck: no P3 vector, which must fail")
    code, figures = run(tmp_path, sequence(0, T_LIMIT, first=2), with_p3=False)
    assert code != 0
    assert "recovered" not in figures


def test_missing_latch_fails(tmp_path):
    print("states deck: no S4 vector, which must fail")
    code, figures = run(tmp_path, sequence(0, T_LIMIT, first=2), with_s4=False)
    assert code != 0
    assert "recovered" not in figures


def test_state_out_of_range_fails(tmp_path):
    print("states deck: state 16 is refused")
    code, figures = run(tmp_path, sequence(0, T_LIMIT, first=2), state=16)
    assert code != 0
    assert "recovered" not in figures
