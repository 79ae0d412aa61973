# Tests of the cut-down configurations that make targets run outside CI

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import main_config  # noqa: E402

CONFIG = str(ROOT / "signoff" / "doubler.toml")


def slow_hot(monkeypatch):
    monkeypatch.chdir(ROOT)
    text, _ = main_config.slow_hot_config("signoff/doubler.toml")
    return tomllib.loads(text)


def test_slow_hot_corner_is_ss_cold_at_ff_hot_temperature(monkeypatch):
    config = slow_hot(monkeypatch)
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert set(corners) == {"tt", "ss_hot"}
    assert corners["ss_hot"]["process"] == "ss"
    assert corners["ss_hot"]["temp"] == 50
    assert corners["ss_hot"]["vdd"] == 1.16
    assert all(corners["ss_hot"][key] == "wcs" for key in ("res", "cap", "hbt"))


def test_slow_hot_rows_run_only_there(monkeypatch):
    config = slow_hot(monkeypatch)
    names = {row["name"] for row in config["spec"]}
    assert names == {"startup_loaded_slow_hot", "startup_loaded_slow_hot_100u", "vdd_mean_200u_slow_hot",
                     "efficiency_200u_slow_hot", "regulation_100u_slow_hot"}
    assert all(row["corners"] == ["ss_hot"] for row in config["spec"])
    assert {bench["name"] for bench in config["bench"]} == {"startup", "steady"}


def test_slow_hot_rows_stay_out_of_the_sign_off():
    names = {row["name"] for row in tomllib.loads(Path(CONFIG).read_text()).get("spec", [])}
    assert not names & {row["name"] for row in main_config.SLOW_HOT_ROWS}
