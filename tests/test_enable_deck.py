"""Known-answer tests of the enable testbench's stopping rule and final mean."""

import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(__file__))
from stub_deck import pwl, run_stub  # noqa: E402

DECK = os.path.join(os.path.dirname(__file__), "..", "benches", "enable.sp")
FIGURES = ("vin_before_v", "vin_first_min_v", "vin_return_min_v", "vdd_return_min_v", "vdd_final_v")
T_DROP = 5e-6
T_RETURN = 6e-6


def deck_parts():
    """Parameters and control block of the enable testbench, without its circuit."""
    text = open(DECK).read()
    start = text.index(".param t_drop")
    stop = text.index("* PV stack")
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    return text[start:stop], control


def p1_source(period, first, gaps=()):
    """P1 rises every period from first, with no rise inside any (start, stop) gap."""
    points = [(0, 0)]
    time = first
    while time < 40e-6:
        if not any(start <= time <= stop for start, stop in gaps):
            points += [(time - 1e-12, 0), (time + 1e-9, 1.2), (time + 50e-9, 1.2), (time + 51e-9, 0)]
        time += period
    return pwl(points)


def sh_source(first, period, count):
    """SH high in reset through the drop, then low for 40 ns of each of count charges from first."""
    points = [(0, 1.2)]
    for index in range(count):
        start = first + index * period
        points += [(start, 1.2), (start + 1e-9, 0), (start + 40e-9, 0), (start + 41e-9, 1.2)]
    return pwl(points)


def run(tmp_path, vdd, p1, reg, load_uw=400, vin=None, with_p1=True, sh=None):
    """Run the testbench's control block on ideal waveforms and return its figures."""
    parameters, control = deck_parts()
    if vin is None:
        vin = [(0, 1.0), (1e-6, 1.0), (1.2e-6, 0.8), (1.4e-6, 1.0), (6.1e-6, 1.0), (6.2e-6, 0.9), (6.3e-6, 1.0)]
    if sh is None:
        sh = sh_source(6.5e-6, 0.1e-6, 40)
    p1_line = "vp1 p1 0 %s" % p1 if with_p1 else "rp1 phase 0 1k"
    lines = [
        "* enable control block on ideal waveforms",
        parameters,
        ".param light=1.0",
        ".param load_uw=%g" % load_uw,
        ".subckt stub vdd",
        p1_line,
        "vreg reg 0 %s" % pwl(reg),
        "vsh sh 0 %s" % sh,
        "vcha cha 0 0",
        "vchb chb 0 0",
        "vtopa topa 0 0.9",
        "vtopb topb 0 0.9",
        "vdone done 0 0",
        ".ends stub",
        "xdut vdd stub",
        "vvdd vdd 0 %s" % pwl(vdd),
        "vvin vin 0 %s" % pwl(vin),
        "ven en 0 1",
        control,
        ".end",
    ]
    return run_stub(tmp_path / "enable_stub.sp", lines, FIGURES + ("t_end",), ended=r"run ended at (\S+) s")


# Regulated run: VDD sags over the drop, the request ends at 8 us, then VDD ramps
# at 10 mV/us so that the window's place shows in its mean.
T_BACK = 8.0e-6
REGULATED_VDD = [(0, 1.2), (T_DROP, 1.2), (6.5e-6, 1.0), (T_BACK, 1.2), (20e-6, 1.32)]
RESET = [(T_DROP, 6.45e-6)]


def request(fall):
    return [(0, 0), (T_DROP, 0), (T_DROP + 1e-9, 1.2), (fall, 1.2), (fall + 1e-9, 0)]


def test_regulated_known_answer(tmp_path):
    print("enable deck: regulated run at 400 uW")
    code, figures = run(tmp_path, REGULATED_VDD, p1_source(0.2e-6, 0.1e-6, RESET), request(T_BACK))
    assert code == 0
    # P1 rises after 8 us at 8.1, 8.3, ...; three are skipped, so the window runs from
    # 8.7 to 9.7 us, where VDD is 1.2 + 0.01 * (9.2 - 8.0).
    assert figures["vdd_final_v"] == pytest.approx(1.212, abs=2e-4)
    assert figures["vin_first_min_v"] == pytest.approx(0.8, abs=1e-4)
    assert figures["vin_return_min_v"] == pytest.approx(0.9, abs=1e-4)
    assert figures["vdd_return_min_v"] == pytest.approx(1.0, abs=1e-4)
    assert figures["vin_before_v"] == pytest.approx(1.0, abs=1e-4)
    # Stops at the first check after the ninth rise (9.9 us), well before 16 us
    assert 9.9e-6 < figures["t_end"] < 10.5e-6


def test_window_follows_the_end_of_the_request(tmp_path):
    print("enable deck: the request ends 1 us later")
    vdd = [(0, 1.2), (T_DROP, 1.2), (6.5e-6, 1.0), (9.0e-6, 1.2), (20e-6, 1.31)]
    code, figures = run(tmp_path, vdd, p1_source(0.2e-6, 0.1e-6, RESET), request(9.0e-6))
    assert code == 0
    assert figures["vdd_final_v"] == pytest.approx(1.212, abs=2e-4)


def test_request_rising_does_not_count(tmp_path):
    print("enable deck: a request that rises after the restart is not its end")
    reg = [(0, 0), (T_DROP, 0), (7.0e-6, 0), (7.0e-6 + 1e-9, 1.2), (T_BACK, 1.2), (T_BACK + 1e-9, 0)]
    code, figures = run(tmp_path, REGULATED_VDD, p1_source(0.2e-6, 0.1e-6, RESET), reg)
    assert code == 0
    assert figures["vdd_final_v"] == pytest.approx(1.212, abs=2e-4)


def test_unregulated_pump_stops_when_settled(tmp_path):
    print("enable deck: the request never ends and VDD settles at 1.11 V")
    vdd = [(0, 1.2), (T_DROP, 1.2), (6.5e-6, 0.9), (9.0e-6, 1.11), (30e-6, 1.11)]
    reg = [(0, 1.2), (30e-6, 1.2)]
    code, figures = run(tmp_path, vdd, p1_source(0.2e-6, 0.1e-6, RESET), reg)
    assert code == 0
    assert figures["vdd_final_v"] == pytest.approx(1.11, abs=2e-4)
    assert figures["t_end"] < 13e-6


def test_unsettled_pump_runs_to_the_limit(tmp_path):
    print("enable deck: VDD still rises at the limit, so the last periods are taken")
    vdd = [(0, 1.2), (T_DROP, 1.2), (6.5e-6, 0.9), (30e-6, 1.14)]
    reg = [(0, 1.2), (30e-6, 1.2)]
    code, figures = run(tmp_path, vdd, p1_source(0.2e-6, 0.1e-6, RESET), reg)
    assert code == 0
    assert figures["t_end"] == pytest.approx(16e-6, abs=1e-9)
    # Last five periods from the first rise after 14 us: 14.1 to 15.1 us
    expected = 0.9 + (1.14 - 0.9) * (14.6e-6 - 6.5e-6) / (30e-6 - 6.5e-6)
    assert figures["vdd_final_v"] == pytest.approx(expected, abs=2e-4)


def test_light_load_known_answer(tmp_path):
    print("enable deck: light load, three periods of 2.5 us after the request ends")
    code, figures = run(tmp_path, REGULATED_VDD, p1_source(2.5e-6, 0.2e-6, RESET), request(T_BACK), load_uw=30)
    assert code == 0
    # The restart is at 7.7 us, and the rises after 8 us fall at 10.2, 12.7, 15.2 and
    # 17.7 us. No periods are skipped at light load.
    assert figures["vdd_final_v"] == pytest.approx(1.2 + 0.01 * (13.95 - 8.0), abs=2e-4)
    assert figures["t_end"] < 19e-6


def test_no_restart_fails(tmp_path):
    print("enable deck: P1 never rises after the return, which must fail")
    code, figures = run(tmp_path, REGULATED_VDD, p1_source(0.2e-6, 0.1e-6, [(T_DROP, 40e-6)]), request(T_BACK))
    assert code != 0
    assert "vdd_final_v" not in figures


def test_missing_p1_fails(tmp_path):
    print("enable deck: no P1 vector, which must fail")
    code, figures = run(tmp_path, REGULATED_VDD, "", request(T_BACK), with_p1=False)
    assert code != 0
    assert "vdd_final_v" not in figures


def test_p1_stuck_high_fails(tmp_path):
    print("enable deck: P1 stuck high, which must fail")
    code, figures = run(tmp_path, REGULATED_VDD, pwl([(0, 1.2), (40e-6, 1.2)]), request(T_BACK))
    assert code != 0
    assert "vdd_final_v" not in figures


def test_each_enable_keeps_its_own_minimum(tmp_path):
    print("enable deck: the deeper VIN dip after the return, not after the first rise")
    vin = [(0, 1.0), (1e-6, 1.0), (1.2e-6, 0.9), (1.4e-6, 1.0), (6.1e-6, 1.0), (6.2e-6, 0.8), (6.3e-6, 1.0)]
    code, figures = run(tmp_path, REGULATED_VDD, p1_source(0.2e-6, 0.1e-6, RESET), request(T_BACK), vin=vin)
    assert code == 0
    assert figures["vin_first_min_v"] == pytest.approx(0.9, abs=1e-4)
    assert figures["vin_return_min_v"] == pytest.approx(0.8, abs=1e-4)


def test_run_waits_for_ten_charges(tmp_path):
    print("enable deck: charges every 0.5 us, so the tenth ends after the window exists")
    sh = sh_source(6.5e-6, 0.5e-6, 12)
    code, figures = run(tmp_path, REGULATED_VDD, p1_source(0.2e-6, 0.1e-6, RESET), request(T_BACK), sh=sh)
    assert code == 0
    assert figures["vdd_final_v"] == pytest.approx(1.212, abs=2e-4)
    # The tenth SH rise comes at 11.04 us, and the next check is at 11.2 us
    assert 11.04e-6 < figures["t_end"] < 11.3e-6


def test_too_few_charges_run_to_the_limit(tmp_path):
    print("enable deck: five charges after the return, so the run reaches its limit")
    code, figures = run(tmp_path, REGULATED_VDD, p1_source(0.2e-6, 0.1e-6, RESET), request(T_BACK),
                        sh=sh_source(6.5e-6, 0.1e-6, 5))
    assert code == 0
    assert figures["t_end"] == pytest.approx(16e-6, abs=1e-9)
    assert figures["vdd_final_v"] == pytest.approx(1.212, abs=2e-4)


def test_charges_written_for_the_measurement(tmp_path):
    print("enable deck: the file for the charge measurement")
    code, _ = run(tmp_path, REGULATED_VDD, p1_source(0.2e-6, 0.1e-6, RESET), request(T_BACK))
    assert code == 0
    header = (tmp_path / "enable.dat").read_text().split("\n", 1)[0].split()
    assert header == ["time", "vin", "cha", "chb", "topa", "topb", "sh", "done", "t_return_col", "return_charges_col"]
    first = (tmp_path / "enable.dat").read_text().split("\n")[1].split()
    assert float(first[8]) == pytest.approx(T_RETURN)
    assert float(first[9]) == 10
