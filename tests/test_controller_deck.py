"""Known-answer tests of the controller testbench's stop and restart across the EN drop."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from stub_deck import pwl, run_stub  # noqa: E402

DECK = os.path.join(os.path.dirname(__file__), "..", "benches", "blocks", "controller.sp")
FIGURES = ("stop_ns", "drop_reset", "por_drop_v", "restart_ns")
T_DROP = 9.02e-6
T_RETURN = 10.02e-6
T_END = 10.32e-6


def deck_parts():
    """The drop's search and its stop and restart checks, with their echo lines."""
    text = open(DECK).read()
    control = text[text.index(".control"):text.index(".endc")]
    find_drop = control[control.index("let t_enf = -1"):control.index("meas tran l_shf")]
    checks = control[control.index("* stop and restart"):control.index('echo "release_us')]
    echoes = [line for line in control.splitlines() if line.startswith("echo") and any(name in line for name in FIGURES)]
    return find_drop, checks, "\n".join(echoes)


def pulse_train(rises, width=40e-9):
    """A 0 to 1.2 V signal that rises at each time in rises and stays high for width."""
    points = [(0, 0)]
    for rise in rises:
        points += [(rise, 0), (rise + 0.1e-9, 1.2), (rise + width, 1.2), (rise + width + 0.1e-9, 0)]
    return pwl(points)


def run(tmp_path, run_points, p1_rises=(), p3_rises=(), sh_points=None, por_points=None, en_points=None):
    """Run the extracted checks on ideal waveforms and return the exit code and figures."""
    find_drop, checks, echoes = deck_parts()
    if en_points is None:
        en_points = [(0, 0), (100e-9, 0), (101e-9, 0.85), (T_DROP, 0.85), (T_DROP + 1e-9, 0),
                     (T_RETURN, 0), (T_RETURN + 1e-9, 0.85)]
    if sh_points is None:
        sh_points = [(0, 0), (T_DROP + 3e-9, 0), (T_DROP + 3.1e-9, 1.2), (T_RETURN + 20e-9, 1.2),
                     (T_RETURN + 20.1e-9, 0)]
    if por_points is None:
        por_points = [(0, 0), (1e-6, 1.2), (T_DROP, 1.2), (T_RETURN, 1.1), (T_END, 1.2)]
    lines = [
        "* controller drop checks on ideal waveforms",
        ".subckt stub anchor",
        "vpor por 0 %s" % pwl(por_points),
        "ranchor anchor 0 1k",
        ".ends stub",
        "xdut anchor stub",
        "ven en 0 %s" % pwl(en_points),
        "vrun run 0 %s" % pwl(run_points),
        "vp1 p1 0 %s" % pulse_train(p1_rises),
        "vp3 p3 0 %s" % pulse_train(p3_rises),
        "vsh sh 0 %s" % pwl(sh_points),
        ".tran 0.1n %g" % T_END,
        ".control",
        "run",
        "let vh = 0.6",
        "let t_run = 0.8e-6",
        find_drop,
        checks,
        echoes,
        ".endc",
        ".end",
    ]
    return run_stub(tmp_path / "controller_stub.sp", lines, FIGURES)


def run_edges(fall_ns, rise_ns):
    """RUN high from 0.8 us, low from fall_ns after the drop, high again rise_ns after the return."""
    fall = T_DROP + 1e-9 + fall_ns * 1e-9
    rise = T_RETURN + 1e-9 + rise_ns * 1e-9
    return [(0, 0), (0.8e-6, 0), (0.8001e-6, 1.2), (fall - 0.1e-9, 1.2), (fall + 0.1e-9, 0),
            (rise - 0.1e-9, 0), (rise + 0.1e-9, 1.2)]


def test_known_stop_and_restart(tmp_path):
    # EN crosses 0.6 V 0.294 ns into its 1 ns fall and 0.706 ns into its rise
    code, figures = run(tmp_path, run_edges(4, 10), p1_rises=[8e-6, T_RETURN + 60e-9], p3_rises=[8.5e-6, T_RETURN + 200e-9])
    assert code == 0
    assert abs(figures["stop_ns"] - 4.706) < 0.05
    assert abs(figures["restart_ns"] - 10.294) < 0.05
    assert figures["drop_reset"] == 1
    assert abs(figures["por_drop_v"] - 1.1) < 1e-3


def test_restart_is_the_slower_edge_not_the_stop(tmp_path):
    code, figures = run(tmp_path, run_edges(20, 5), p1_rises=[T_RETURN + 60e-9], p3_rises=[T_RETURN + 200e-9])
    assert code == 0
    assert abs(figures["stop_ns"] - 20.706) < 0.05
    assert abs(figures["restart_ns"] - 5.294) < 0.05


def test_either_half_may_resume_first(tmp_path):
    for p1, p3 in (([T_RETURN + 60e-9], []), ([], [T_RETURN + 60e-9]),
                   ([T_RETURN + 300e-9], [T_RETURN + 60e-9]), ([T_RETURN + 60e-9], [T_RETURN + 300e-9])):
        code, figures = run(tmp_path, run_edges(4, 10), p1_rises=p1, p3_rises=p3)
        assert code == 0
        assert abs(figures["restart_ns"] - 10.294) < 0.05


def test_no_phase_after_the_return_fails(tmp_path):
    code, figures = run(tmp_path, run_edges(4, 10), p1_rises=[8e-6], p3_rises=[8.5e-6])
    assert code == 0
    assert figures["restart_ns"] == -1


def test_late_release_fails(tmp_path):
    # A power-on delay after the return puts RUN's rise beyond the end of the run
    code, figures = run(tmp_path, run_edges(4, 1000), p1_rises=[8e-6])
    assert code == 0
    assert figures["restart_ns"] == -1


def test_phase_or_no_sharing_in_the_drop_fails(tmp_path):
    for p1, p3 in (([T_DROP + 300e-9, T_RETURN + 60e-9], []), ([T_RETURN + 60e-9], [T_DROP + 300e-9])):
        code, figures = run(tmp_path, run_edges(4, 10), p1_rises=p1, p3_rises=p3)
        assert code == 0
        assert figures["drop_reset"] == 0
    sh_gap = [(0, 0), (T_DROP + 3e-9, 0), (T_DROP + 3.1e-9, 1.2), (T_DROP + 500e-9, 1.2),
              (T_DROP + 500.1e-9, 0), (T_DROP + 600e-9, 0), (T_DROP + 600.1e-9, 1.2)]
    code, figures = run(tmp_path, run_edges(4, 10), p1_rises=[T_RETURN + 60e-9], sh_points=sh_gap)
    assert code == 0
    assert figures["drop_reset"] == 0


def test_discharged_power_on_node_shows(tmp_path):
    por = [(0, 0), (1e-6, 1.2), (T_DROP, 1.2), (T_DROP + 10e-9, 0), (T_END, 0)]
    code, figures = run(tmp_path, run_edges(4, 10), p1_rises=[T_RETURN + 60e-9], por_points=por)
    assert code == 0
    assert abs(figures["por_drop_v"]) < 1e-3


def test_run_that_stays_high_is_refused(tmp_path):
    run_high = [(0, 0), (0.8e-6, 0), (0.8001e-6, 1.2)]
    code, figures = run(tmp_path, run_high, p1_rises=[T_RETURN + 60e-9])
    assert code != 0
    assert "restart_ns" not in figures


def test_missing_drop_is_refused(tmp_path):
    en_high = [(0, 0), (100e-9, 0), (101e-9, 0.85)]
    code, figures = run(tmp_path, run_edges(4, 10), p1_rises=[T_RETURN + 60e-9], en_points=en_high)
    assert code != 0
    assert "stop_ns" not in figures
