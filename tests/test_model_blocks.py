import subprocess
import sys
import pathlib

import pytest

import model_blocks
from conftest import level, write_raw
from macro_check import RawError, read_raw

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "model_blocks.py"
VDD = 1.2
STEP_NS = 0.005
RAMP_NS = 0.01
STOP_NS = 16.5


def pulses(t, spans):
    """A current made of 1 ns pulses, each (start ns, energy J), drawn at VDD."""
    for start, energy in spans:
        amplitude = energy / (VDD * 1e-9)
        if start - RAMP_NS / 2 <= t <= start + 1.0 + RAMP_NS / 2:
            return amplitude * min(1.0, (t - start + RAMP_NS / 2) / RAMP_NS, (start + 1.0 + RAMP_NS / 2 - t) / RAMP_NS)
    return 0.0


# three searches: codes 0/0 with CLK held, PM 3, LM 3
CLOCKS = [1.3, 6.1, 11.2]
EDGES = {
    "clk": [1.3, 5.4, 6.1, 6.6, 11.2, 11.7],
    "ready": [1.8, 5.7, 6.6, 10.5, 11.7, 15.45],
    "pre_n": [1.9, 2.9, 6.7, 8.6, 11.8, 12.8],
    "rmlout": [2.7, 3.5, 7.5, 9.1, 12.6, 13.4],
    "latch": [3.8, 4.05, 9.5, 9.75, 14.4, 14.6],
    "mlout_match": [2.4, 4.3, 7.2, 10.15, 12.3, 15.1],
    "mlout_miss1": [2.5, 3.3, 7.3, 8.9, 12.4, 13.2],
    "mlout_multi": [2.2, 3.05, 7.0, 8.7, 12.1, 12.9],
    "xctl.pm_tap1": [7.9, 10.2],
    "xctl.pm_tap2": [8.1, 10.2],
    "xctl.pm_tap3": [8.3, 10.2],
    "xctl.lm_tap1": [13.9, 15.2],
    "xctl.lm_tap2": [14.1, 15.2],
    "xctl.lm_tap3": [14.3, 15.2],
}
HIGH_AT_START = {"ready", "pre_n", "rmlout", "mlout_match", "mlout_miss1", "mlout_multi"}
NODE_EDGES = [2.0, 4.3, 6.8, 10.15, 11.9, 15.1]
# A node's 10 ps fall crosses 10 % of VDD 4 ps after the edge's midpoint.
RESET_LAG_S = 0.4 * RAMP_NS * 1e-9
# branch: energy in J of each search, drawn in a 1 ns pulse from its CLK edge
ENERGY = {
    "control": [0.6e-12, 0.7e-12, 0.8e-12],
    "key": [0.01e-12, 0.05e-12, 0.01e-12],
    "match": [0.1e-12] * 3,
    "miss1": [0.05e-12] * 3,
    "multi": [0.03e-12] * 3,
    "reference": [0.08e-12] * 3,
}
# row: power in W drawn while PRE_N is low
POWER = {"match": 0.0, "miss1": 40e-6, "multi": 90e-6, "reference": 30e-6}
EXPECTED = {
    "ready_fall_s": 0.5e-9, "launch_s": 0.6e-9, "reference_precharge_s": 0.8e-9,
    "precharge_end_0_s": 0.2e-9, "precharge_end_1_s": 0.7e-9, "precharge_end_2_s": 0.9e-9,
    "precharge_end_3_s": 1.1e-9, "reference_detect_0_s": 0.6e-9, "reference_detect_3_s": 0.5e-9,
    "latch_0_s": 0.55e-9,
    "latch_1_s": 0.8e-9, "latch_2_s": 1.0e-9, "latch_3_s": 1.2e-9,
    "reset_s": 0.45e-9 + RESET_LAG_S, "ready_s": 0.35e-9 - RESET_LAG_S, "arm_s": 0.3e-9,
    "match_precharge_s": 0.5e-9, "miss1_precharge_s": 0.6e-9, "miss1_detect_0_s": 0.4e-9,
    "miss1_detect_3_s": 0.3e-9, "multi_detect_0_s": 0.15e-9 + RESET_LAG_S,
    "multi_detect_3_s": 0.1e-9 + RESET_LAG_S, "control_energy_j": 0.6e-12, "precharge_line_energy_j": 0.1e-12, "latch_line_energy_j": 0.2e-12,
    "key_hold_energy_j": 0.01e-12, "key_toggle_energy_j": 0.04e-12,
    "match_energy_j": 0.1e-12, "match_power_w": 0.0, "miss1_energy_j": 0.05e-12, "miss1_power_w": 40e-6,
    "multi_energy_j": 0.03e-12, "multi_power_w": 90e-6, "reference_energy_j": 0.08e-12,
    "reference_power_w": 30e-6,
}


def block_run(tmp_path, edges=None, drop=None):
    edges = dict(EDGES if edges is None else edges)
    time = [i * STEP_NS for i in range(int(STOP_NS / STEP_NS) + 1)]
    columns = {"time": [t * 1e-9 for t in time], "v(vdd)": [VDD] * len(time)}
    for name, times in edges.items():
        columns[f"v({name})"] = [level(t, times, name in HIGH_AT_START) for t in time]
    for node in model_blocks.RESET_NODES:
        columns[f"v({node})"] = [level(t, NODE_EDGES) for t in time]
    precharge = [level(t, edges["pre_n"], True) < VDD / 2 for t in time]
    for branch, energies in ENERGY.items():
        spans = list(zip(CLOCKS, energies))
        held = POWER.get(branch, 0.0) / VDD
        columns[f"i(vsupply_{branch})"] = [pulses(t, spans) + held * low for t, low in zip(time, precharge)]
    if drop:
        del columns[drop]
    path = tmp_path / "blocks.raw"
    write_raw(path, columns)
    return path


def test_known_parameters(tmp_path):
    params, missing = model_blocks.measure(read_raw(block_run(tmp_path)))
    assert missing == []
    for name, value in EXPECTED.items():
        assert params[name] == pytest.approx(value, rel=0.01, abs=1e-16 if name.endswith("_j") else 2e-12), name
    assert list(params) == model_blocks.NAMES


def test_reset_and_ready_average_two_searches(tmp_path):
    edges = dict(EDGES)
    params, _ = model_blocks.measure(read_raw(block_run(tmp_path, edges)))
    # 0.4 and 0.5 ns of reset, 0.35 ns of READY in each
    assert params["reset_s"] == pytest.approx(0.45e-9 + RESET_LAG_S, abs=1e-12)
    assert params["ready_s"] == pytest.approx(0.35e-9 - RESET_LAG_S, abs=1e-12)


def test_one_bit_miss_that_never_detects_is_clipped_and_listed(tmp_path):
    edges = dict(EDGES)
    edges["mlout_miss1"] = [2.5, 7.2, 7.3, 8.9, 12.4, 13.2]
    params, missing = model_blocks.measure(read_raw(block_run(tmp_path, edges)))
    # clipped to the next search's CLK edge
    assert params["miss1_detect_0_s"] == pytest.approx(6.1e-9 - 2.9e-9, abs=2e-12)
    assert missing == ["search 1: one-bit miss detect"]


def test_multi_bit_miss_that_never_fell_detects_at_once(tmp_path):
    edges = dict(EDGES)
    edges["mlout_multi"] = [7.0, 8.7, 12.1, 12.9]
    params, missing = model_blocks.measure(read_raw(block_run(tmp_path, edges)))
    assert missing == []
    assert params["multi_detect_0_s"] == 0.0
    assert params["multi_detect_3_s"] == pytest.approx(0.1e-9 + RESET_LAG_S, abs=2e-12)


def test_multi_bit_miss_still_low_is_clipped_and_listed(tmp_path):
    edges = dict(EDGES)
    edges["mlout_multi"] = [2.2, 6.3, 7.0, 8.7, 12.1, 12.9]
    params, missing = model_blocks.measure(read_raw(block_run(tmp_path, edges)))
    assert params["multi_detect_0_s"] == pytest.approx(6.1e-9 - 2.9e-9, abs=2e-12)
    assert missing == ["search 1: multi-bit miss detect"]


def test_power_is_that_of_the_held_precharge(tmp_path):
    params, _ = model_blocks.measure(read_raw(block_run(tmp_path)))
    # 90 uW while PRE_N is low, over search 1's 1.0 ns precharge
    assert params["multi_power_w"] == pytest.approx(90e-6, rel=0.01)
    assert params["multi_energy_j"] == pytest.approx(0.03e-12, rel=0.02)
    assert params["match_power_w"] == pytest.approx(0.0, abs=1e-9)


def test_negative_energy_is_refused(tmp_path):
    params = dict(EXPECTED, multi_energy_j=-1e-14)
    with pytest.raises(model_blocks.ParameterError, match="multi_energy_j"):
        model_blocks.write_parameters(tmp_path / "model.params", params, "test")
    assert not (tmp_path / "model.params").exists()


def test_missing_latch_is_listed(tmp_path):
    edges = dict(EDGES)
    edges["latch"] = [3.8, 4.05, 9.5, 9.75]
    params, missing = model_blocks.measure(read_raw(block_run(tmp_path, edges)))
    assert "search 3: LATCH falling" in missing
    # clipped to the end of the run
    assert params["latch_3_s"] == pytest.approx(STOP_NS * 1e-9 - 13.4e-9, abs=2e-12)


def test_clock_released_early_is_listed(tmp_path):
    edges = dict(EDGES)
    edges["clk"] = [1.3, 1.8, 6.1, 6.6, 11.2, 11.7]
    edges["ready"] = [1.8, 5.0, 6.6, 10.5, 11.7, 15.45]
    _, missing = model_blocks.measure(read_raw(block_run(tmp_path, edges)))
    assert any("CLK fell before" in label for label in missing)


def test_missing_signal_fails(tmp_path):
    with pytest.raises(RawError):
        model_blocks.measure(read_raw(block_run(tmp_path, drop="v(xctl.pm_tap2)")))


def test_parameter_file_round_trip(tmp_path):
    params = dict(EXPECTED)
    path = tmp_path / "corner.params"
    model_blocks.write_parameters(path, params, "written by a test")
    assert model_blocks.read_parameters(path) == pytest.approx(params, rel=1e-6)
    assert model_blocks.source_line(path) == "written by a test"


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines + ["launch_s 1e-9"], "given twice"),
    (lambda lines: lines + ["speed_s 1e-9"], "unknown parameter"),
    (lambda lines: [line for line in lines if not line.startswith("arm_s")], "has no arm_s"),
    (lambda lines: ["ready_s 3,5e-10" if line.startswith("ready_s") else line for line in lines], "not a number"),
    (lambda lines: [line + " ns" if line.startswith("reset_s") else line for line in lines], "not 'name value'"),
    (lambda lines: ["reset_s -4e-10" if line.startswith("reset_s") else line for line in lines], "reset_s is negative"),
])
def test_garbled_parameter_file_fails(tmp_path, change, message):
    path = tmp_path / "corner.params"
    model_blocks.write_parameters(path, dict(EXPECTED), "written by a test")
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(model_blocks.ParameterError, match=message):
        model_blocks.read_parameters(path)


def test_script_fails_without_raw(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--raw", str(tmp_path / "none.raw"),
                             str(tmp_path / "out.params")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.params").exists()
