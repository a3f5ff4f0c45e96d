import subprocess
import sys
import pathlib

import pytest

import detect_check
from conftest import write_raw

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "detect_check.py"
VDD = 1.2


def level(time, edges, start_high):
    return [VDD if start_high ^ (sum(1 for e in edges if t >= e) % 2 == 1) else 0.0 for t in time]


def search(match_peak_at=None, word_rise=2.3, two_rise=2.1, match_out=0.0):
    time = [i * 0.005 for i in range(801)]
    waves = {
        "time": [t * 1e-9 for t in time], "vdd": [VDD] * len(time),
        "pre_n": level(time, [0.8, 2.0], True), "rmlout": level(time, [1.3, 2.25], True),
        "mlout": level(time, [1.35, word_rise], True), "mlout_two": level(time, [1.0, two_rise], True),
        "mlout_match": level(time, [1.2], True), "latch": level(time, [2.5, 2.8], False),
        "match": [match_out] * len(time), "clk": level(time, [0.5, 1.5], False)}
    if match_peak_at is not None:
        waves["mlout_match"] = [0.5 if abs(t - match_peak_at) < 0.01 else v
                                for t, v in zip(time, waves["mlout_match"])]
    return waves


def test_known_answer():
    result = detect_check.detect_figures(search())
    assert result["detect_ns"] == pytest.approx(0.3, abs=0.006)
    assert result["ref_detect_ns"] == pytest.approx(0.25, abs=0.006)
    assert result["precharge_ns"] == pytest.approx(0.5, abs=0.006)
    assert result["latch_slack_ns"] == pytest.approx(0.5, abs=0.006)
    assert result["detect_errors"] == 0


def test_power_up_glitch_before_the_clock_is_passed_over():
    waves = search()
    time = [t * 1e9 for t in waves["time"]]
    waves["pre_n"] = level(time, [0.1, 0.2, 0.8, 2.0], True)
    assert detect_check.detect_figures(waves)["precharge_ns"] == pytest.approx(0.5, abs=0.006)


def test_late_two_bit_miss_counts():
    assert detect_check.detect_figures(search(two_rise=2.4))["detect_errors"] == 1


def test_miss_stored_as_match_counts():
    assert detect_check.detect_figures(search(match_out=VDD))["detect_errors"] == 1


def test_late_miss_gives_negative_slack():
    result = detect_check.detect_figures(search(word_rise=2.9, two_rise=2.1))
    assert result["latch_slack_ns"] == pytest.approx(-0.1, abs=0.006)


@pytest.mark.parametrize("instant", [2.1, 3.5])
def test_match_peak_inside_the_window_only(instant):
    result = detect_check.detect_figures(search(match_peak_at=instant))
    assert result["detect_errors"] == int(instant < 2.8)


def test_word_that_never_detects_is_clipped():
    result = detect_check.detect_figures(search(word_rise=9.0, two_rise=2.1))
    assert result["detect_errors"] >= 1
    assert result["detect_ns"] == pytest.approx(2.0, abs=0.006)


def test_garbled_raw_fails(tmp_path):
    waves = search()
    write_raw(tmp_path / "detect.raw", {k: waves[k] for k in ("time", "vdd", "pre_n")})
    result = subprocess.run([sys.executable, str(SCRIPT), "--raw", str(tmp_path / "detect.raw")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "detect_ns" not in result.stdout
    missing = subprocess.run([sys.executable, str(SCRIPT), "--raw", str(tmp_path / "none.raw")],
                             capture_output=True, text=True)
    assert missing.returncode == 1
