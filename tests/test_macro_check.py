import subprocess
import sys
import pathlib

import pytest

import macro_check
import stimulus
from conftest import level, write_raw

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "macro_check.py"
VDD = 1.2


def test_crossing_known_answer():
    time = [0.0, 1.0, 2.0, 3.0]
    ramp = [0.0, 0.0, 1.2, 1.2]
    half = [0.6] * 4
    assert macro_check.crossings(time, ramp, half, True) == pytest.approx([1.5])
    assert macro_check.crossings(time, ramp, half, False) == []
    assert macro_check.crossings(time, [1.2, 1.2, 0.0, 0.0], half, False) == pytest.approx([1.5])


def square(time, edges, start_high=False):
    """Logic level with instantaneous steps at the given times (ns)."""
    values = []
    for t in time:
        level = start_high ^ (sum(1 for e in edges if t >= e) % 2 == 1)
        values.append(VDD if level else 0.0)
    return values


def synthetic_run(tmp_path, plan, cycles, matches, extra_latch=False):
    """One LATCH and one READY low pulse per search, READY back after the given cycle."""
    time = [i * 0.01 for i in range(int(plan.stop_ns / 0.01) + 1)]
    latch_edges, ready_edges = [], []
    for search, cycle in zip(plan.searches, cycles):
        latch_edges += [search.clock_ns + 0.8, search.clock_ns + 1.0]
        ready_edges += [search.clock_ns + 0.1, search.clock_ns + cycle]
    if extra_latch:
        first = plan.searches[0].clock_ns
        latch_edges += [first + 1.2, first + 1.3]
    latch_edges.sort()
    columns = {"time": [t * 1e-9 for t in time], "v(vdd)": [VDD] * len(time),
               "v(ready)": square(time, ready_edges, start_high=True),
               "v(xdut.latch)": square(time, latch_edges),
               "v(xdut.xctl.expired)": [0.0] * len(time)}
    for word in range(8):
        edges = []
        level = 0
        for search, row in zip(plan.searches, matches):
            if row[word] != level:
                edges.append(search.clock_ns + 0.9)
                level = row[word]
        columns[f"v(match{word})"] = square(time, edges)
    path = tmp_path / "macro.raw"
    write_raw(path, columns)
    return path


@pytest.fixture
def plan(tmp_path):
    path = tmp_path / "two.pattern"
    path.write_text("period 3.0\n" + "".join(f"preset {w} {'0' * 16}\n" for w in range(7))
                    + f"preset 7 {'1' * 16}\nsearch {'0' * 16}\nsearch {'1' * 16}\n")
    return stimulus.schedule(path)


def test_clean_run_has_no_errors(tmp_path, plan):
    expected = [s.expected for s in plan.searches]
    raw = synthetic_run(tmp_path, plan, [2.0, 2.0], expected)
    result = macro_check.judge(plan, macro_check.read_raw(raw), "xdut.xctl.expired")
    assert result["errors"] == 0
    assert result["search_cycle_ns"] == pytest.approx(2.0, abs=0.02)
    assert result["access_ns"] == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("cycles", [[1.5, 2.5], [2.5, 1.5]])
def test_worst_cycle_in_either_order(tmp_path, plan, cycles):
    expected = [s.expected for s in plan.searches]
    raw = synthetic_run(tmp_path, plan, cycles, expected)
    result = macro_check.judge(plan, macro_check.read_raw(raw), "xdut.xctl.expired")
    assert result["search_cycle_ns"] == pytest.approx(2.5, abs=0.02)


def test_wrong_match_bit_counts(tmp_path, plan):
    expected = [list(s.expected) for s in plan.searches]
    expected[1][7] = 1 - expected[1][7]
    raw = synthetic_run(tmp_path, plan, [2.0, 2.0], expected)
    result = macro_check.judge(plan, macro_check.read_raw(raw), "xdut.xctl.expired")
    assert result["match_errors"] == 1


def test_second_latch_counts(tmp_path, plan):
    expected = [s.expected for s in plan.searches]
    raw = synthetic_run(tmp_path, plan, [2.0, 2.0], expected, extra_latch=True)
    result = macro_check.judge(plan, macro_check.read_raw(raw), "xdut.xctl.expired")
    assert result["latch_errors"] == 1


def run_script(pattern, raw):
    return subprocess.run([sys.executable, str(SCRIPT), str(pattern), "--raw", str(raw)],
                          capture_output=True, text=True)


def test_missing_raw_fails(tmp_path, plan):
    pattern = tmp_path / "two.pattern"
    result = run_script(pattern, tmp_path / "none.raw")
    assert result.returncode == 1 and "errors" not in result.stdout


def test_truncated_raw_fails(tmp_path, plan):
    expected = [s.expected for s in plan.searches]
    raw = synthetic_run(tmp_path, plan, [2.0, 2.0], expected)
    raw.write_bytes(raw.read_bytes()[:-100])
    result = run_script(tmp_path / "two.pattern", raw)
    assert result.returncode == 1 and "errors" not in result.stdout


def test_raw_without_a_signal_fails(tmp_path, plan):
    write_raw(tmp_path / "macro.raw", {"time": [0.0, 1e-9], "v(vdd)": [VDD, VDD]})
    result = run_script(tmp_path / "two.pattern", tmp_path / "macro.raw")
    assert result.returncode == 1 and "errors" not in result.stdout


def test_text_raw_fails(tmp_path, plan):
    (tmp_path / "macro.raw").write_text("Title: x\nValues:\n0 0\n")
    result = run_script(tmp_path / "two.pattern", tmp_path / "macro.raw")
    assert result.returncode == 1


def decay(time, start_ns, tau_ns, level=VDD):
    """A node held at level that decays exponentially from start_ns."""
    import math
    return [level if t < start_ns else level * math.exp(-(t - start_ns) / tau_ns) for t in time]


def test_phase_steps_known_answer():
    time = [i * 0.01 for i in range(401)]
    high = lambda edges, start_high=False: square(time, edges, start_high)
    waves = {"vdd": [VDD] * len(time), "clk": high([0.5]), "xdut.keyen": high([0.6], True),
             "xdut.mlrst": high([0.9, 2.7], True), "xdut.pre_n": high([1.0, 1.8], True),
             "xdut.rmlout": high([1.6, 2.1], True), "xdut.latch": high([2.3, 2.6]),
             "ready": high([0.7, 3.3], True),
             # 10 % of VDD is reached ln(10) time constants after the decay starts
             "ml": decay(time, 2.7, 0.1), "sn": decay(time, 2.7, 0.05)}
    steps = macro_check.phase_steps([(None, 0.4, 4.0)], waves, time, [VDD / 2] * len(time), ["ml", "sn"])
    assert steps["step_launch_ps"] == pytest.approx(500, abs=11)
    assert steps["step_reference_precharge_ps"] == pytest.approx(600, abs=11)
    assert steps["step_precharge_end_ps"] == pytest.approx(200, abs=11)
    assert steps["step_reference_detect_ps"] == pytest.approx(300, abs=11)
    assert steps["step_latch_ps"] == pytest.approx(500, abs=11)
    assert steps["step_reset_ps"] == pytest.approx(100 + 230.3, abs=11)
    assert steps["step_ready_ps"] == pytest.approx(3300 - 2600 - 330.3, abs=11)
    assert steps["step_clk_to_keyen_ps"] == pytest.approx(100, abs=11)
    chain = ["launch", "reference_precharge", "precharge_end", "reference_detect", "latch", "reset", "ready"]
    assert sum(steps[f"step_{name}_ps"] for name in chain) == pytest.approx(2800, abs=11)


def test_phase_steps_need_nodes():
    time = [0.0, 1.0]
    with pytest.raises(macro_check.RawError):
        macro_check.phase_steps([(None, 0.0, 1.0)], {}, time, [VDD / 2] * 2, [])


@pytest.mark.parametrize("levels", [(0.05, 0.2), (0.2, 0.05)])
def test_residue_in_either_order(levels):
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    waves = {"vdd": [1.0] * 6, "xdut.mlrst": [1.0, 0.0, 1.0, 1.0, 0.0, 0.0],
             "a": [levels[0], levels[0], 0.0, levels[0], levels[0], 0.0],
             "b": [0.3, 0.3, 0.0, levels[1], levels[1], 0.0]}
    # the first release belongs to the first search and is not judged
    result = macro_check.residue(waves, time, ["a", "b"])
    assert result["releases"] == 1
    assert result["residue_errors"] == 1
    assert result["residue_pct"] == pytest.approx(20.0)


def test_ready_clocked_windows_come_from_the_clock(tmp_path):
    path = tmp_path / "ready.pattern"
    path.write_text("clocking ready\nperiod 3.0\n" + "".join(f"preset {w} {'0' * 16}\n" for w in range(8))
                    + f"search {'0' * 16}\nsearch {'1' * 16}\nsearch {'0' * 16}\n")
    plan = stimulus.schedule(path)
    time = [i * 0.01 for i in range(601)]
    waves = {"clk": square(time, [1.0, 1.5, 3.2, 3.7])}
    windows = macro_check.search_windows(plan, waves, time, [VDD / 2] * len(time))
    assert [(a, b) for _, a, b in windows] == [pytest.approx((1.0, 3.2), abs=0.02), pytest.approx((3.2, 6.0), abs=0.02)]


@pytest.mark.parametrize("stuck, errors", [("miss", 1), ("match", 2)])
def test_stuck_reference_verdict(stuck, errors):
    result = {"latch_errors": 0, "missing_searches": 0, "match_errors": 1, "watchdog_latches": 2,
              "search_cycle_ns": 5.5, "searches": 2}
    verdict = macro_check.stuck_verdict(result, stuck, 5.0)
    assert verdict["late_ready"] == 1 and verdict["watchdog_errors"] == errors
    assert "errors" not in verdict
    assert macro_check.stuck_verdict(result, stuck, 6.0)["late_ready"] == 0


@pytest.mark.parametrize("order", [(0.4, 0.7), (0.7, 0.4)])
def test_phase_steps_worst_and_overlap(order):
    time = [i * 0.01 for i in range(1001)]
    high = lambda edges, start_high=False: square(time, edges, start_high)
    pre_falls = [1.0, 6.0]
    reference_falls = [t + d for t, d in zip(pre_falls, order)]
    waves = {"vdd": [VDD] * len(time), "clk": high([0.5, 1.5, 5.5, 6.5]),
             "xdut.keyen": high([0.6, 3.0, 5.6, 8.0], True),
             "xdut.mlrst": high([1.02, 3.0, 6.02, 8.0], True),
             "xdut.pre_n": high([1.0, 2.0, 6.0, 7.0], True),
             "xdut.rmlout": high([reference_falls[0], 2.3, reference_falls[1], 7.3], True),
             "xdut.latch": high([2.4, 2.6, 7.4, 7.6]), "ready": high([0.7, 3.3, 5.7, 8.3], True),
             "ml": high([1.2, 3.1, 6.2, 8.3])}
    windows = [(None, 0.5, 5.5), (None, 5.5, 10.0)]
    steps = macro_check.phase_steps(windows, waves, time, [VDD / 2] * len(time), ["ml"])
    assert steps["step_reference_precharge_ps"] == pytest.approx(700, abs=11)
    assert steps["step_clk_to_release_ps"] == pytest.approx(520, abs=11)
    assert steps["step_reset_ps"] == pytest.approx(700, abs=11)


def latch_run(tmp_path, plan, runt_volts):
    """A clean run with a runt of the given height on LATCH 0.5 ns after each strobe."""
    expected = [s.expected for s in plan.searches]
    raw = synthetic_run(tmp_path, plan, [2.0, 2.0], expected)
    waves = macro_check.read_raw(raw)
    time = [t * 1e9 for t in waves["time"]]
    latch = waves["v(xdut.latch)"]
    for search in plan.searches:
        for i, t in enumerate(time):
            if search.clock_ns + 1.5 <= t < search.clock_ns + 1.6:
                latch[i] = runt_volts
    return waves


@pytest.mark.parametrize("runt, count", [(0.2, 2), (0.1, 0)])
def test_latch_runts_count(tmp_path, plan, runt, count):
    # 0.2 V is above 10 % of 1.2 V, 0.1 V is below it
    result = macro_check.judge(plan, latch_run(tmp_path, plan, runt), "xdut.xctl.expired")
    assert result["latch_runts"] == count
    assert result["latch_errors"] == 0
    assert result["errors"] == count


def energy_waves(currents, latch_edges, stop=10.0):
    """Constant part currents (A) drawn from a 1.2 V supply, each part's current split evenly over
    its branches, LATCH pulses at the given edges."""
    time = [i * 0.01 for i in range(int(stop / 0.01) + 1)]
    # a power-up LATCH pulse before the first CLK edge at 1 ns lies outside the window
    waves = {"time": time, "vdd": [VDD] * len(time), "clk": square(time, [1.0]),
             "xdut.latch": square(time, [0.2, 0.4] + latch_edges)}
    total = sum(currents.values())
    waves["i(vdd)"] = [-total] * len(time)
    for part, net, _ in macro_check.BRANCHES:
        share = sum(1 for other, _, _ in macro_check.BRANCHES if other == part)
        waves[f"i(@r.xdut.r{net}[i])"] = [currents[part] / share] * len(time)
    return time, waves


@pytest.mark.parametrize("key, array", [(100e-6, 300e-6), (300e-6, 100e-6)])
def test_energy_known_answer(key, array):
    # LATCH falls at 2, 4.5 and 7 ns: two searches of 2.5 ns
    time, waves = energy_waves({"key": key, "array": array, "control": 50e-6}, [1.8, 2.0, 4.3, 4.5, 6.8, 7.0])
    result = macro_check.energy(waves, time)
    assert result["energy_searches"] == 2
    assert result["key_fj_per_search"] == pytest.approx(VDD * key * 2.5e-9 * 1e15, rel=1e-3)
    assert result["array_fj_per_search"] == pytest.approx(VDD * array * 2.5e-9 * 1e15, rel=1e-3)
    assert result["control_fj_per_search"] == pytest.approx(VDD * 50e-6 * 2.5e-9 * 1e15, rel=1e-3)
    assert result["sl_fc_per_search"] == pytest.approx(key * 2.5e-9 * 1e15, rel=1e-3)
    # the control current is split evenly over its eight branches
    assert result["pre_fj_per_search"] == pytest.approx(VDD * 50e-6 / 8 * 2.5e-9 * 1e15, rel=1e-3)
    assert result["array_fj_per_data_row"] == pytest.approx(VDD * array * 2.5e-9 * 1e15 / 8, rel=1e-3)
    total = VDD * (key + array + 50e-6) * 2.5e-9 * 1e15
    assert result["total_fj_per_search"] == pytest.approx(total, rel=1e-3)
    assert result["energy_fj_per_bit"] == pytest.approx(total / 128, rel=1e-3)
    assert abs(result["unassigned_fj_per_search"]) < 1e-6 * total


def test_energy_unassigned_current_shows():
    time, waves = energy_waves({"key": 1e-4, "array": 1e-4, "control": 1e-4}, [1.8, 2.0, 4.3, 4.5])
    waves["i(vdd)"] = [-4e-4] * len(time)
    result = macro_check.energy(waves, time)
    assert result["unassigned_fj_per_search"] == pytest.approx(VDD * 1e-4 * 2.5e-9 * 1e15, rel=1e-3)


def test_energy_dropped_search_keeps_the_figure():
    # the third search is dropped: its LATCH never comes, and the figure stays per search
    full_time, full = energy_waves({"key": 1e-4, "array": 1e-4, "control": 1e-4}, [1.8, 2.0, 4.3, 4.5, 6.8, 7.0])
    time, dropped = energy_waves({"key": 1e-4, "array": 1e-4, "control": 1e-4}, [1.8, 2.0, 4.3, 4.5])
    assert macro_check.energy(dropped, time)["energy_searches"] == 1
    assert (macro_check.energy(dropped, time)["total_fj_per_search"]
            == pytest.approx(macro_check.energy(full, full_time)["total_fj_per_search"], rel=1e-3))


def test_energy_without_latch_fails_high():
    time, waves = energy_waves({"key": 1e-4, "array": 1e-4, "control": 1e-4}, [])
    result = macro_check.energy(waves, time)
    assert result["energy_searches"] == 1
    assert result["energy_fj_per_bit"] == pytest.approx(VDD * 3e-4 * 10e-9 * 1e15 / 128, rel=1e-3)


@pytest.mark.parametrize("net", [net for _, net, _ in macro_check.BRANCHES])
def test_energy_without_a_branch_fails(net):
    time, waves = energy_waves({"key": 1e-4, "array": 1e-4, "control": 1e-4}, [1.8, 2.0, 4.3, 4.5])
    del waves[f"i(@r.xdut.r{net}[i])"]
    with pytest.raises(macro_check.RawError):
        macro_check.energy(waves, time)


def test_load_lines_name_every_branch():
    time, waves = energy_waves({"key": 1e-4, "array": 1e-4, "control": 1e-4}, [1.8, 2.0, 4.3, 4.5])
    lines = macro_check.load_lines(macro_check.energy(waves, time))
    assert len(lines) == len(macro_check.BRANCHES)
    assert all("=" not in line for line in lines)
    assert "rkeyen" in lines[2] and "17 key latches" in lines[2]


def row_waves(ml_shape, mlout_fall=None):
    """One precharge with PRE_N low from 1.0 to 2.0 ns (100 ps edges) and one row's ML and
    MLOUT. ml_shape maps a time (ns) to the ML level."""
    time = [i * 0.005 for i in range(601)]
    pre_n = [level(t, [1.0, 2.0], start_high=True, ramp_ns=0.1) for t in time]
    waves = {"time": time, "vdd": [VDD] * len(time), "xdut.pre_n": pre_n,
             "xdut.mlout0": square(time, [mlout_fall] if mlout_fall else [], True)}
    waves["xdut.xarr.xrow0.ml"] = [ml_shape(t) for t in time]
    return time, waves


def test_conduction_of_a_plain_miss_lasts_the_precharge():
    # a multi-bit miss that is never cut rises to a plateau and conducts until PRE_N rises
    time, waves = row_waves(lambda t: 0.4 * min(max(t - 1.0, 0.0) / 0.3, 1.0))
    [(begin, span)] = macro_check.conduction(waves, time, 0)
    assert begin == pytest.approx(1.0, abs=0.003)
    assert span == pytest.approx(1000, abs=5)


def test_conduction_of_a_miss_that_falls_as_pre_n_rises():
    # the plateau falls 100 mV from 1.96 ns on, with PRE_N already past 10 % of VDD
    time, waves = row_waves(lambda t: 0.17 * min(max(t - 1.0, 0.0) / 0.3, 1.0) - max(t - 1.96, 0.0) * 2.5)
    [(_, span)] = macro_check.conduction(waves, time, 0)
    assert span == pytest.approx(1000, abs=5)


def test_conduction_ends_at_mlout_falling():
    # a match: its MLOUT falls at 1.45 ns while its ML still rises on the keeper
    time, waves = row_waves(lambda t: 0.7 * min(max(t - 1.0, 0.0) / 0.9, 1.0), mlout_fall=1.45)
    [(_, span)] = macro_check.conduction(waves, time, 0)
    assert span == pytest.approx(450, abs=5)


def test_conduction_ends_at_the_cut_off():
    # cut at 1.2 ns: ML peaks at 0.2 V and then falls through the misses
    def cut(t):
        if t < 1.0:
            return 0.0
        if t < 1.2:
            return (t - 1.0)
        return max(0.2 - 0.5 * (t - 1.2), 0.0)
    time, waves = row_waves(cut)
    [(_, span)] = macro_check.conduction(waves, time, 0)
    assert span == pytest.approx(190, abs=10)


def test_conduction_ends_at_an_early_cut_off():
    # cut at 1.1 ns with ML at 50 mV, which then decays through the misses
    def cut(t):
        if t < 1.0:
            return 0.0
        if t < 1.1:
            return 0.5 * (t - 1.0)
        return 0.05 * max(1.0 - (t - 1.1) / 0.1, 0.0)
    time, waves = row_waves(cut)
    [(_, span)] = macro_check.conduction(waves, time, 0)
    assert span == pytest.approx(90, abs=5)


def test_conduction_without_a_row_fails():
    time, waves = row_waves(lambda t: 0.0)
    del waves["xdut.mlout0"]
    with pytest.raises(macro_check.RawError):
        macro_check.conduction(waves, time, 0)


def ripple_waves(edge_times):
    """One search from CLK at 0.5 ns: precharge 1.0 to 1.8 ns, evaluate to 2.3 ns, latch to 2.7 ns,
    with 1 ns supply edges centred at the given times."""
    time = [i * 0.01 for i in range(601)]
    high = lambda edges, start_high=False: square(time, edges, start_high)
    supply = []
    for t in time:
        level = 1.15
        for number, centre in enumerate(edge_times):
            step = min(max((t - centre + 0.5) / 1.0, 0.0), 1.0) * 0.1
            level += step if number % 2 == 0 else -step
        supply.append(level)
    waves = {"vdd": supply, "clk": high([0.5]), "xdut.pre_n": high([1.0, 1.8], True),
             "xdut.latch": high([2.3, 2.5]), "xdut.mlrst": high([1.0, 2.7], True)}
    return time, waves


@pytest.mark.parametrize("phase, centre, errors", [
    ("precharge", 1.4, 0), ("precharge", 2.0, 1), ("evaluate", 2.0, 0), ("evaluate", 1.4, 1),
    ("latch", 2.5, 0), ("latch", 2.0, 1)])
def test_ripple_edge_in_phase(phase, centre, errors):
    time, waves = ripple_waves([centre])
    half = [0.6] * len(time)
    result = macro_check.ripple_phases([(None, 0.4, 6.0)], waves, time, half, phase)
    assert result["ripple_edges"] == 1
    assert result["ripple_phase_errors"] == errors


def test_ripple_without_edges_fails():
    time, waves = ripple_waves([])
    result = macro_check.ripple_phases([(None, 0.4, 6.0)], waves, time, [0.6] * len(time), "precharge")
    assert result["ripple_phase_errors"] == 1


def test_ripple_edge_outside_every_window_fails():
    time, waves = ripple_waves([1.4])
    result = macro_check.ripple_phases([(None, 3.0, 6.0)], waves, time, [0.6] * len(time), "precharge")
    assert result["ripple_phase_errors"] == 1


def ramp_wave(time, edges, rise_ns, start_high=False):
    """Logic level with linear edges of rise_ns (0-100 %) centred on the given times."""
    values = []
    for t in time:
        level = 1.0 if start_high else 0.0
        for edge in edges:
            target = 0.0 if level > 0.5 else 1.0
            fraction = min(max((t - edge) / rise_ns + 0.5, 0.0), 1.0)
            level = level + (target - level) * fraction
        values.append(VDD * level)
    return values


def test_steps_give_inversions():
    time = [i * 0.01 for i in range(401)]
    high = lambda edges, start_high=False: square(time, edges, start_high)
    waves = {"vdd": [VDD] * len(time), "clk": high([0.5]), "xdut.keyen": high([0.6], True),
             "xdut.mlrst": high([1.1, 2.7], True), "xdut.pre_n": high([1.0, 1.8], True),
             "xdut.rmlout": high([1.6, 2.1], True), "xdut.latch": high([2.3, 2.6]),
             "ready": high([0.7, 3.3], True), "ml": [0.0] * len(time)}
    steps = macro_check.phase_steps([(None, 0.4, 4.0)], waves, time, [VDD / 2] * len(time), ["ml"])
    # the launch waits for the later of PRE_N falling and the MLRST release
    assert steps["step_launch_ps"] == pytest.approx(600, abs=11)
    assert steps["step_latch_to_ready_ps"] == pytest.approx(700, abs=11)
    assert steps["step_launch_inversions"] == 3
    assert steps["step_precharge_end_inversions"] == 3
    assert "step_reference_detect_inversions" not in steps


@pytest.mark.parametrize("rises", [(0.1, 0.25), (0.25, 0.1)])
def test_net_edges_worst_in_either_order(rises):
    time = [i * 0.005 for i in range(1201)]
    waves = {"vdd": [VDD] * len(time), "xdut.keyen": ramp_wave(time, [1.0, 4.0], rises[0]),
             "xdut.pre_n": ramp_wave(time, [1.0, 4.0], rises[1])}
    windows = [(None, 0.5, 3.0), (None, 3.0, 6.0)]
    edges = macro_check.net_edges(windows, waves, time, [VDD / 2] * len(time), ["xdut.keyen", "xdut.pre_n"])
    # a linear edge spends 80 % of its full swing between 10 and 90 %
    assert edges["edge_keyen_ps"] == pytest.approx(800 * rises[0], abs=11)
    assert edges["edge_pre_n_ps"] == pytest.approx(800 * rises[1], abs=11)


def test_net_edges_flat_net_fails():
    time = [i * 0.01 for i in range(101)]
    waves = {"vdd": [VDD] * len(time), "xdut.latch": [0.0] * len(time)}
    with pytest.raises(macro_check.RawError):
        macro_check.net_edges([(None, 0.0, 1.0)], waves, time, [VDD / 2] * len(time), ["xdut.latch"])


def order_waves(time, ready_edges, line_edges):
    high = lambda edges, start_high=False: square(time, edges, start_high)
    return {"vdd": [VDD] * len(time), "ready": high(ready_edges, True), "xdut.latch": high([1.0, 1.2]),
            "xdut.xctl.dummy_sl": high(line_edges), "xdut.xctl.dummy_slb": high(line_edges, True)}


@pytest.mark.parametrize("ready_edges, line_edges, errors", [
    ([0.6, 1.8], [1.6], 0),                # READY after the line moves
    ([0.6, 1.5], [1.6], 1),                # READY before the line moves
    ([0.6, 1.3, 1.4, 1.8], [1.6], 1),      # a second rise in the same search
    ([0.6, 1.8], [], 1),                   # the line never moves
])
def test_ready_order(ready_edges, line_edges, errors):
    time = [i * 0.01 for i in range(301)]
    waves = order_waves(time, ready_edges, line_edges)
    result = macro_check.ready_order([(None, 0.5, 3.0)], waves, time, [VDD / 2] * len(time))
    assert result["ready_order_errors"] == errors


def test_ready_order_needs_the_dummy_line():
    time = [i * 0.01 for i in range(301)]
    waves = order_waves(time, [0.6, 1.8], [1.6])
    del waves["xdut.xctl.dummy_slb"]
    with pytest.raises(macro_check.RawError):
        macro_check.ready_order([(None, 0.5, 3.0)], waves, time, [VDD / 2] * len(time))

KEY_TIMING_PATTERN = ("period 4.0\n" + "".join(f"preset {w} {'0' * 16}\n" for w in range(8))
                      + "search 1111111111111111 setup hold\nsearch 0000000000000000 setup hold\n")


def key_timing_waves(tmp_path, setup=0.1, hold=0.3, line_delay=0.2, lost_hold=False):
    """Key pins moved setup before and hold after each CLK edge, lines following after line_delay,
    PRE_N falling 0.25 ns after CLK, KEYEN closed 0.2 ns and KEYENB 0.25 ns after it."""
    path = tmp_path / "case.pattern"
    path.write_text(KEY_TIMING_PATTERN)
    plan = stimulus.schedule(path)
    clocks = [search.clock_ns for search in plan.searches]
    time = [i * 0.002 for i in range(int(plan.stop_ns / 0.002) + 1)]
    wave = lambda edges, start_high=False: [level(t, edges, start_high) for t in time]
    key_edges = [e for c in clocks for e in (c - 0.3, c - setup, c + hold)][1:]
    # a hold edge reaches the lines only once KEYEN reopens
    holds = [c + hold for c in clocks]
    line_edges = sorted([e + line_delay for e in key_edges if e not in holds]
                        + [c + 2.5 + line_delay for c in clocks])
    if lost_hold:
        line_edges = sorted(line_edges + [clocks[0] + hold + 0.1, clocks[0] + hold + 0.4])
    waves = {"time": time, "vdd": [VDD] * len(time), "clk": wave([e for c in clocks for e in (c, c + 2.0)]),
             "xdut.pre_n": wave([e for c in clocks for e in (c + 0.25, c + 1.0)], True),
             "xdut.latch": wave([e for c in clocks for e in (c + 1.3, c + 1.5)]),
             "xdut.keyen": wave([e for c in clocks for e in (c + 0.19, c + 2.5)], True)}
    for bit in range(16):
        waves[f"key{bit}"] = wave(key_edges)
        waves[f"xdut.sl{bit}"] = wave(line_edges)
        waves[f"xdut.slb{bit}"] = wave(line_edges, True)
        waves[f"xdut.xsl{bit}.keyenb"] = wave([e for c in clocks for e in (c + 0.25, c + 2.55)])
    return plan, waves, time


def test_key_timing_known_answer(tmp_path):
    plan, waves, time = key_timing_waves(tmp_path)
    result = macro_check.key_timing(plan, waves, time)
    assert result["setup_applied_ps"] == pytest.approx(100, abs=3)
    assert result["key_to_line_ps"] == pytest.approx(200, abs=3)
    assert result["clk_to_pre_n_ps"] == pytest.approx(250, abs=3)
    assert result["setup_need_ps"] == pytest.approx(-50, abs=5)
    assert result["hold_applied_ps"] == pytest.approx(300, abs=3)
    # KEYENB reaches 90 % of VDD 4 ps after its midpoint with a 10 ps edge
    assert result["hold_need_ps"] == pytest.approx(254, abs=3)
    assert result["line_errors"] == 0
    assert result["timing_errors"] == 0


def test_key_timing_short_hold_and_setup_fail(tmp_path):
    # hold applied before KEYENB closes, and a key that reaches its lines after PRE_N falls
    plan, waves, time = key_timing_waves(tmp_path, setup=0.1, hold=0.2, line_delay=0.4)
    result = macro_check.key_timing(plan, waves, time)
    assert result["setup_need_ps"] == pytest.approx(150, abs=5)
    assert result["timing_errors"] == 2


def test_key_timing_lost_hold_moves_the_lines(tmp_path):
    plan, waves, time = key_timing_waves(tmp_path, lost_hold=True)
    assert macro_check.key_timing(plan, waves, time)["line_errors"] == 32


def test_key_timing_without_a_driver_node_fails(tmp_path):
    plan, waves, time = key_timing_waves(tmp_path)
    del waves["xdut.xsl7.keyenb"]
    with pytest.raises(macro_check.RawError):
        macro_check.key_timing(plan, waves, time)
