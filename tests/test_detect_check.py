import subprocess
import sys
import pathlib

import pytest

import detect_check
from conftest import write_raw

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "detect_check.py"
VDD = 1.2
STEP = 0.005


def level(time, edges, start_high):
    return [VDD if start_high ^ (sum(1 for e in edges if t >= e) % 2 == 1) else 0.0 for t in time]


def ramp_down(time, start, stop):
    """VDD until start, then a straight fall to 0 at stop."""
    return [VDD if t <= start else 0.0 if t >= stop else VDD * (stop - t) / (stop - start) for t in time]


def search(word_rise=2.3, two_rise=2.1, latch=(2.5, 2.8), reset=2.85, stored=None, reset_end=3.1,
           check=(1.6, 2.3), sampled=1.4):
    time = [i * STEP for i in range(1001)]
    match = {"match": 0.0, "match_two": 0.0, "match_match": VDD}
    match.update(stored or {})
    word_q_rise = max(word_rise, latch[0]) + 0.02
    waves = {
        "time": [t * 1e-9 for t in time], "vdd": [VDD] * len(time),
        "clk": level(time, [0.5, 1.5], False), "pre_n": level(time, [0.8, 2.0], True),
        "mlrst": level(time, [0.79, reset], True), "rmlout": level(time, [1.3, 2.25], True),
        "latch": level(time, list(latch), False),
        "mlout": level(time, [1.35, word_rise], True), "mlout_two": level(time, [1.0, two_rise], True),
        "mlout_match": level(time, [1.2, reset + 0.05], True),
        "xlatch_word.mlb": level(time, [1.36, word_rise + 0.02], False),
        "xlatch_word.q": level(time, [word_q_rise], False),
        "chk": level(time, list(check), False), "xmatch.xsa_low": level(time, [sampled, reset], True)}
    for name, value in match.items():
        waves[name] = [value] * len(time)
    for name in detect_check.RESET_NODES:
        waves[name] = [0.0 if t < 0.8 else v for t, v in zip(time, ramp_down(time, reset, reset_end))]
    # the leaky match's SN climbs from 0 at 0.8 to VDD at 1.8 during precharge
    waves["xmatch.xsa_sn"] = [min(v, VDD * (t - 0.8)) if t > 0.8 else 0.0
                              for t, v in zip(time, waves["xmatch.xsa_sn"])]
    return waves


def figures(waves):
    return detect_check.detect_figures(waves)


def test_known_answer():
    result = figures(search())
    assert result["detect_ns"] == pytest.approx(0.3, abs=0.006)
    assert result["ref_detect_ns"] == pytest.approx(0.25, abs=0.006)
    assert result["precharge_ns"] == pytest.approx(0.5, abs=0.006)
    assert result["two_miss_detect_ns"] == pytest.approx(0.1, abs=0.006)
    # the latch input falls at 2.32, before LATCH opens at 2.5 and falls at 2.8
    assert result["latch_slack_ns"] == pytest.approx(0.3, abs=0.006)
    # every node falls from VDD at 2.85 to 0 at 3.1, so it passes 10 % at 3.075
    assert result["reset_ns"] == pytest.approx(0.225, abs=0.006)
    assert result["latch_strays"] == 0
    assert result["detect_errors"] == 0
    # the input arrives at 2.32 and LATCH is high from 2.5 to 2.8
    assert result["arrival_slack_ns"] == pytest.approx(0.48, abs=0.006)
    assert result["latch_width_ns"] == pytest.approx(0.3, abs=0.006)
    # SN is at 0.6 VDD when the sampler falls at 1.4 and at 0.8 VDD when CHK rises at 1.6
    assert result["cut_match_margin_mv"] == pytest.approx(240, abs=8)
    assert result["chk_ns"] == pytest.approx(0.8, abs=0.006)


def test_slack_follows_a_late_word():
    result = figures(search(word_rise=2.7))
    assert result["latch_slack_ns"] == pytest.approx(0.08, abs=0.006)
    assert result["arrival_slack_ns"] == pytest.approx(0.08, abs=0.006)
    assert result["latch_width_ns"] == pytest.approx(0.3, abs=0.006)


@pytest.mark.parametrize("check, sampled, expected", [(1.6, 1.4, 240), (1.4, 1.6, -240), (1.5, 1.7, -240)])
def test_cut_margin_sign_follows_the_order(check, sampled, expected):
    result = figures(search(check=(check, 2.3), sampled=sampled))
    assert result["cut_match_margin_mv"] == pytest.approx(expected, abs=8)


def test_check_that_never_rises_fails():
    waves = search()
    waves["chk"] = [0.0] * len(waves["time"])
    result = figures(waves)
    assert result["cut_match_margin_mv"] == detect_check.MISSING_MARGIN_MV
    assert result["detect_errors"] == 1


def test_check_after_precharge_counts():
    result = figures(search(check=(2.1, 2.3)))
    assert result["detect_errors"] == 1


def test_match_sampler_that_never_switches_fails():
    waves = search()
    waves["xmatch.xsa_low"] = [VDD] * len(waves["time"])
    assert figures(waves)["cut_match_margin_mv"] == detect_check.MISSING_MARGIN_MV


def test_storage_node_left_at_match_fails():
    waves = search()
    waves["xlatch_word.q"] = [0.0] * len(waves["time"])
    result = figures(waves)
    assert result["latch_slack_ns"] == detect_check.MISSING_SLACK_NS
    assert result["detect_errors"] == 0


def test_storage_node_already_at_miss_gives_the_same_slack():
    waves = search()
    waves["xlatch_word.q"] = [VDD] * len(waves["time"])
    assert figures(waves)["latch_slack_ns"] == pytest.approx(0.3, abs=0.006)


def test_power_up_glitch_before_the_clock_is_passed_over():
    waves = search()
    time = [t * 1e9 for t in waves["time"]]
    waves["pre_n"] = level(time, [0.1, 0.2, 0.8, 2.0], True)
    waves["latch"] = level(time, [0.2, 0.4, 2.5, 2.8], False)
    result = figures(waves)
    assert result["precharge_ns"] == pytest.approx(0.5, abs=0.006)
    assert result["latch_strays"] == 0 and result["detect_errors"] == 0


def test_late_two_bit_miss_counts():
    assert figures(search(two_rise=2.4))["detect_errors"] == 1


@pytest.mark.parametrize("name, value", [("match", VDD), ("match_two", VDD), ("match_match", 0.0)])
def test_each_stored_result_is_checked(name, value):
    assert figures(search(stored={name: value}))["detect_errors"] == 1


@pytest.mark.parametrize("peak, counted", [(0.3 * VDD, 1), (0.05 * VDD, 0)])
def test_latch_runt_after_the_reset_counts(peak, counted):
    waves = search()
    time = [t * 1e9 for t in waves["time"]]
    waves["latch"] = [peak if 3.4 <= t <= 3.5 else v for t, v in zip(time, waves["latch"])]
    result = figures(waves)
    assert result["latch_strays"] == counted
    assert result["detect_errors"] == counted


def test_second_strobe_counts():
    result = figures(search(latch=(2.5, 2.8)) | {"latch": level(
        [i * STEP for i in range(1001)], [2.5, 2.8, 3.6, 3.7], False)})
    assert result["latch_strays"] == 1


def test_missing_strobe_fails_the_slack():
    waves = search()
    waves["latch"] = [0.0] * len(waves["time"])
    waves["xlatch_word.q"] = [0.0] * len(waves["time"])
    result = figures(waves)
    assert result["latch_slack_ns"] == detect_check.MISSING_SLACK_NS
    assert result["detect_errors"] >= 1


def test_reset_that_never_ends_counts():
    waves = search()
    waves["xref.xsa.sn"] = [VDD if t > 1.0e-9 else 0.0 for t in waves["time"]]
    result = figures(waves)
    assert result["detect_errors"] == 1
    assert result["reset_ns"] == pytest.approx(5.0 - 2.85, abs=0.006)


@pytest.mark.parametrize("first, second", [(3.05, 3.2), (3.2, 3.05)])
def test_reset_takes_the_slowest_node_in_either_order(first, second):
    waves = search()
    time = [t * 1e9 for t in waves["time"]]
    waves["xword.ml"] = ramp_down(time, 2.85, first)
    waves["xref.xsa.sn"] = ramp_down(time, 2.85, second)
    slowest = max(first, second)
    expected = 2.85 + 0.9 * (slowest - 2.85) - 2.85
    assert figures(waves)["reset_ns"] == pytest.approx(expected, abs=0.006)


def test_late_miss_gives_negative_slack():
    waves = search(word_rise=2.9, two_rise=2.1)
    waves["xlatch_word.q"] = [0.0] * len(waves["time"])
    result = figures(waves)
    assert result["latch_slack_ns"] < 0
    assert result["detect_errors"] >= 1


def test_word_that_never_detects_is_clipped():
    result = figures(search(word_rise=9.0, two_rise=2.1))
    assert result["detect_errors"] >= 1
    assert result["detect_ns"] == pytest.approx(3.0, abs=0.006)


def test_garbled_raw_fails(tmp_path):
    waves = search()
    write_raw(tmp_path / "detect.raw", {k: waves[k] for k in ("time", "vdd", "pre_n")})
    result = subprocess.run([sys.executable, str(SCRIPT), "--raw", str(tmp_path / "detect.raw")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "detect_ns" not in result.stdout
    missing = subprocess.run([sys.executable, str(SCRIPT), "--raw", str(tmp_path / "none.raw")],
                             capture_output=True, text=True)
    assert missing.returncode == 1


def test_whole_raw_file_prints_every_figure(tmp_path):
    waves = search()
    write_raw(tmp_path / "detect.raw", waves)
    result = subprocess.run([sys.executable, str(SCRIPT), "--raw", str(tmp_path / "detect.raw")],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "detect_errors = 0" in result.stdout and "latch_slack_ns = 0.3" in result.stdout
