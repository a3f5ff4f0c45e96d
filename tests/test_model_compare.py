import pytest

import model_compare
from conftest import level, write_raw
from macro_check import RawError, read_raw

VDD = 1.2
STEP_NS = 0.005

LOG = """wicketmatch_model: 2500.0 ps: CLK edge while READY is low, ignored
strobe 4052.642 00101001
search 1 clock 1300.000 access 2.752641e-09 cycle 3.605324e-09 energy 1.903027e-12 precharge 9.733485e-10
strobe 11161.583 00000010
search 2 clock 6300.000 access 4.861582e-09 cycle 5.714265e-09 energy 2.381564e-12 precharge 2.090031e-09
end searches 2 late_detects 0 late_precharges 1 ignored_clocks 1
"""


def test_model_log_known_answer():
    searches, flags = model_compare.parse_model_log(LOG)
    assert [s["number"] for s in searches] == [1, 2]
    assert searches[0]["clock_ns"] == pytest.approx(1.3)
    assert searches[0]["access_ns"] == pytest.approx(2.752641)
    assert searches[1]["cycle_ns"] == pytest.approx(5.714265)
    assert searches[1]["energy_j"] == pytest.approx(2.381564e-12)
    # MATCH is printed MSB first, so word 0 is the last character
    assert searches[0]["match"] == ["1", "0", "0", "1", "0", "1", "0", "0"]
    assert searches[1]["match"] == ["0", "1", "0", "0", "0", "0", "0", "0"]
    assert flags == {"searches": 2, "late_detects": 0, "late_precharges": 1, "ignored_clocks": 1}


@pytest.mark.parametrize("text", [
    LOG.replace("end searches 2", "finish searches 2"),
    LOG.replace("end searches 2", "end searches 3"),
    "\n".join(line for line in LOG.splitlines() if not line.startswith("strobe 4052")),
    "",
])
def test_garbled_model_log_fails(text):
    with pytest.raises(model_compare.LogError):
        model_compare.parse_model_log(text)


def macro_run(tmp_path, latch_falls, ready_edges, match_edges, current_ua=100.0, stop_ns=9.0):
    """Two searches with CLK edges at 1.0 and 5.0 ns and LATCH 0.1 ns wide."""
    time = [i * STEP_NS for i in range(int(stop_ns / STEP_NS) + 1)]
    latch = sorted([t - 0.1 for t in latch_falls] + latch_falls)
    columns = {"time": [t * 1e-9 for t in time], "v(vdd)": [VDD] * len(time),
               "i(vdd)": [-current_ua * 1e-6] * len(time),
               "v(clk)": [level(t, [1.0, 1.5, 5.0, 5.5]) for t in time],
               "v(xdut.latch)": [level(t, latch) for t in time],
               "v(ready)": [level(t, ready_edges, True) for t in time]}
    for word in range(8):
        columns[f"v(match{word})"] = [level(t, match_edges.get(word, [])) for t in time]
    path = tmp_path / "macro.raw"
    write_raw(path, columns)
    return read_raw(path)


def test_macro_searches_known_answer(tmp_path):
    waves = macro_run(tmp_path, [3.0, 7.5], [1.3, 3.8, 5.3, 8.2], {0: [3.0, 7.5], 3: [3.0]})
    found = model_compare.macro_searches(waves, [1.0, 5.0])
    assert [s["complete"] for s in found] == [True, True]
    assert found[0]["access_ns"] == pytest.approx(2.0, abs=0.002)
    assert found[0]["cycle_ns"] == pytest.approx(2.8, abs=0.002)
    assert found[1]["access_ns"] == pytest.approx(2.5, abs=0.002)
    assert found[1]["cycle_ns"] == pytest.approx(3.2, abs=0.002)
    assert found[0]["match"] == ["1", "0", "0", "1", "0", "0", "0", "0"]
    assert found[1]["match"] == ["0", "0", "0", "1", "0", "0", "0", "0"]
    # 100 uA at 1.2 V from 0.4 to 4.4 ns, then from 4.4 ns to the end of the run
    assert found[0]["energy_j"] == pytest.approx(1.2 * 100e-6 * 4.0e-9, rel=1e-3)
    assert found[1]["energy_j"] == pytest.approx(1.2 * 100e-6 * 4.6e-9, rel=1e-3)


def test_macro_search_without_ready_is_incomplete(tmp_path):
    waves = macro_run(tmp_path, [3.0, 7.5], [1.3, 3.8, 5.3], {})
    found = model_compare.macro_searches(waves, [1.0, 5.0])
    assert [s["complete"] for s in found] == [True, False]
    assert found[1]["cycle_ns"] == pytest.approx(4.0, abs=0.002)


def test_missing_signal_fails(tmp_path):
    waves = macro_run(tmp_path, [3.0, 7.5], [1.3, 3.8, 5.3, 8.2], {})
    del waves["v(xdut.latch)"]
    with pytest.raises(RawError):
        model_compare.macro_searches(waves, [1.0, 5.0])


def search(access, cycle, energy=1e-12, match="00000000"):
    return {"access_ns": access, "cycle_ns": cycle, "energy_j": energy, "match": list(match), "complete": True}


EXPECTED = [[0] * 8, [0] * 8]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_error_in_either_order(order):
    model = [search(2.0, 3.0), search(2.0, 3.0)]
    macro = [search(2.2, 3.0), search(2.0, 3.3)]
    if order:
        model.reverse()
        macro.reverse()
    figures = model_compare.compare(model, macro, EXPECTED)
    assert figures["access_error_pct"] == pytest.approx(100 * 0.2 / 2.2)
    assert figures["cycle_error_pct"] == pytest.approx(100 * 0.3 / 3.3)
    assert figures["search_time_error_pct"] == pytest.approx(100 * 0.2 / 2.2)


def test_slower_model_counts_as_error():
    figures = model_compare.compare([search(4.0, 6.0)], [search(2.0, 3.0)], EXPECTED[:1])
    assert figures["search_time_error_pct"] == pytest.approx(100.0)


def test_energy_error_over_the_sum():
    model = [search(2.0, 3.0, 1.0e-12), search(2.0, 3.0, 1.0e-12)]
    macro = [search(2.0, 3.0, 1.5e-12), search(2.0, 3.0, 1.0e-12)]
    assert model_compare.compare(model, macro, EXPECTED)["energy_error_pct"] == pytest.approx(20.0)


def test_incomplete_and_missing_searches_fail():
    broken = search(2.0, 3.0)
    broken["complete"] = False
    figures = model_compare.compare([search(2.0, 3.0), search(2.0, 3.0)], [search(2.0, 3.0), broken], EXPECTED)
    assert figures["search_time_error_pct"] == model_compare.MISSING_ERROR_PCT
    assert figures["incomplete_searches"] == 1
    figures = model_compare.compare([search(2.0, 3.0)], [search(2.0, 3.0), search(2.0, 3.0)], EXPECTED)
    assert figures["search_time_error_pct"] == model_compare.MISSING_ERROR_PCT
    assert figures["energy_error_pct"] == model_compare.MISSING_ERROR_PCT


def test_match_counts():
    # in word order, word 0 first
    model = [search(2.0, 3.0, match="10000000")]
    macro = [search(2.0, 3.0, match="00000001")]
    figures = model_compare.compare(model, macro, [[1, 0, 0, 0, 0, 0, 0, 0]])
    assert figures["model_match_errors"] == 0
    assert figures["macro_match_errors"] == 2
    assert figures["match_disagreements"] == 2
