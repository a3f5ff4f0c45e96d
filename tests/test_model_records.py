import random

import pytest

import model_records
import stimulus
from test_model_schedule import PARAMS

FULL = dict(PARAMS)


def test_run_is_seeded_and_spaced_by_each_code():
    first, searches = model_records.random_run(FULL, random.Random(1), count=40)
    again, _ = model_records.random_run(FULL, random.Random(1), count=40)
    assert first == again
    assert len(searches) == 40
    for before, after in zip(searches, searches[1:]):
        spacing = after["clock_ns"] - before["clock_ns"]
        cycle = model_records.model_schedule.code_cycle_ns(FULL, before["pm"], before["lm"])
        # 1.1 x the cycle plus 0.3 ns, and a 1 ns write slot every 25 searches
        assert spacing == pytest.approx(1.1 * cycle + 0.3) or spacing == pytest.approx(1.1 * cycle + 1.3)


def test_keys_cover_matches_and_misses():
    _, searches = model_records.random_run(FULL, random.Random(2), count=300)
    matches = sum(sum(s["expected"]) for s in searches)
    assert 0 < matches < 300 * stimulus.WORDS


def test_schedule_times_never_go_back():
    lines, _ = model_records.random_run(FULL, random.Random(3), count=60)
    times = [float(line.split()[0]) for line in lines]
    assert times == sorted(times)


def test_written_pins_encode_each_state():
    data, mask = model_records.pins("10XI" + "X" * 12)
    # MSB first: bit 15 stores 1, bit 14 stores 0, bit 13 X, bit 12 invalid
    assert data == (1 << 15) | (1 << 12)
    assert mask == (1 << 15) | (1 << 14)


def found(match, access=2.0, cycle=3.0, energy=1e-12):
    return {"match": list(match), "access_ns": access, "cycle_ns": cycle, "energy_j": energy}


def test_summary_counts_errors_and_worst_times_in_either_order():
    planned = [{"pm": 0, "lm": 0, "expected": [1, 0, 0, 0, 0, 0, 0, 0]},
               {"pm": 0, "lm": 0, "expected": [0] * 8},
               {"pm": 1, "lm": 2, "expected": [0] * 8}]
    flags = {"searches": 2, "late_detects": 1, "late_precharges": 0, "ignored_clocks": 0}
    for order in (0, 1):
        times = [(2.0, 3.0), (2.5, 3.2)]
        if order:
            times.reverse()
        made = [found("10000000", *times[0], energy=1e-12), found("01000000", *times[1], energy=3e-12)]
        record = model_records.summarise(planned, made, flags)
        assert record["missing"] == 1
        assert record["match_errors"] == 1
        assert record["codes"][(0, 0)] == (2.5, 3.2, 2)
        assert (1, 2) not in record["codes"]
        least, _, median, mean, _, most = record["energy_fj"]
        assert (least, median, mean, most) == pytest.approx((1000, 2000, 2000, 3000))


def test_corner_without_parameter_file_is_a_failure(tmp_path):
    source, record, failure = model_records.corner_record(tmp_path, "typ_1p20V_27C", tmp_path / "work")
    assert record is None and "no parameter file" in failure
    text = model_records.render(["typ_1p20V_27C"], {"typ_1p20V_27C": (source, record, failure)}, "a run", 1)
    assert "failed" in text and "exited with status 1" in text


def test_garbled_parameter_file_is_a_failure(tmp_path):
    folder = tmp_path / "spec" / "model" / "typ_1p20V_27C"
    folder.mkdir(parents=True)
    (folder / "model.params").write_text("# a test\nlaunch_s fast\n")
    _, record, failure = model_records.corner_record(tmp_path, "typ_1p20V_27C", tmp_path / "work")
    assert record is None and "not a number" in failure
