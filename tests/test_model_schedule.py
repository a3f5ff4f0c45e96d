import pytest

import model_schedule
import stimulus

PARAMS = {"launch_s": 0.5e-9, "reference_precharge_s": 0.8e-9, "reference_detect_0_s": 0.6e-9,
          "reference_detect_3_s": 0.4e-9, "reset_s": 0.4e-9, "ready_s": 0.3e-9,
          "precharge_end_0_s": 0.2e-9, "precharge_end_1_s": 0.9e-9, "precharge_end_2_s": 1.0e-9,
          "precharge_end_3_s": 1.1e-9, "latch_0_s": 0.5e-9, "latch_1_s": 0.8e-9, "latch_2_s": 0.9e-9,
          "latch_3_s": 1.0e-9}
SEARCHES = """max_step 20
codes 0 0
preset 0 10XXXXXXXXXXXXXI
preset 1 XXXXXXXXXXXXXXXX
preset 2 XXXXXXXXXXXXXXXX
preset 3 XXXXXXXXXXXXXXXX
preset 4 XXXXXXXXXXXXXXXX
preset 5 XXXXXXXXXXXXXXXX
preset 6 XXXXXXXXXXXXXXXX
preset 7 XXXXXXXXXXXXXXXX
search 1000000000000000
codes 3 1
search 0000000000000001
"""


def test_code_cycle_known_answer():
    # 0.5 + 0.8 + 0.2 + 0.6 (the longer detect) + 0.5 + 0.4 + 0.3
    assert model_schedule.code_cycle_ns(PARAMS, 0, 0) == pytest.approx(3.3)
    assert model_schedule.code_cycle_ns(PARAMS, 3, 1) == pytest.approx(3.3 + 0.9 + 0.3)


def test_each_search_gets_its_own_period():
    lines = model_schedule.corner_pattern(SEARCHES, PARAMS).splitlines()
    periods = [line for line in lines if line.startswith("period")]
    # 1.15 x 3.3 + 0.2 = 4.0 ns and 1.15 x 4.5 + 0.2 = 5.375, rounded up to 5.4 ns
    assert periods == ["period 4.0", "period 5.4"]
    assert lines.index("period 5.4") == lines.index("search 0000000000000001") - 1


@pytest.mark.parametrize("line", ["period 3.0", "clocking ready"])
def test_pattern_may_not_set_its_clock(line):
    with pytest.raises(stimulus.PatternError):
        model_schedule.corner_pattern(line + "\n" + SEARCHES, PARAMS)


def test_missing_parameter_fails():
    params = dict(PARAMS)
    del params["latch_1_s"]
    with pytest.raises(KeyError):
        model_schedule.corner_pattern(SEARCHES, params)


def plan(tmp_path):
    path = tmp_path / "corner.pattern"
    path.write_text(model_schedule.corner_pattern(SEARCHES, PARAMS))
    return stimulus.schedule(path)


def fields(line):
    time, clk, key, pm, lm, we, wl, wd, wm = line.split()
    return {"time": float(time), "clk": int(clk), "key": int(key, 16), "pm": int(pm, 2), "lm": int(lm, 2),
            "we": int(we), "wl": int(wl, 16), "wd": int(wd, 16), "wm": int(wm, 16)}


def test_presets_are_written_through_the_pins(tmp_path):
    events = [fields(line) for line in model_schedule.pin_schedule(plan(tmp_path))]
    writes = [e for e in events if e["we"] == 1]
    assert [e["wl"] for e in writes] == [1 << word for word in range(8)]
    # word 0 is 10XXXXXXXXXXXXXI, MSB first: bit 15 stores 1, bit 14 stores 0, bit 0 is invalid
    assert writes[0]["wd"] == 0b1000000000000001
    assert writes[0]["wm"] == 0b1100000000000000
    assert writes[1]["wd"] == 0 and writes[1]["wm"] == 0
    assert max(e["time"] for e in events if e["wl"]) < 1000.0


def test_clock_key_and_codes_at_their_edge_midpoints(tmp_path):
    schedule = plan(tmp_path)
    events = [fields(line) for line in model_schedule.pin_schedule(schedule)]
    rises = [e for previous, e in zip(events, events[1:]) if e["clk"] and not previous["clk"]]
    clocks = [s.clock_ns for s in schedule.searches]
    assert [e["time"] for e in rises] == pytest.approx([1000 * (c + stimulus.EDGE_NS / 2) for c in clocks])
    assert rises[0]["key"] == 0x8000 and rises[0]["pm"] == 0 and rises[0]["lm"] == 0
    assert rises[1]["key"] == 0x0001 and rises[1]["pm"] == 3 and rises[1]["lm"] == 1
    assert clocks[1] - clocks[0] == pytest.approx(4.0)


def test_ready_clocked_plan_fails(tmp_path):
    path = tmp_path / "ready.pattern"
    path.write_text("clocking ready\n" + SEARCHES.replace("search 0000000000000001", "search 0111111111111111"))
    with pytest.raises(stimulus.PatternError):
        model_schedule.pin_schedule(stimulus.schedule(path))
