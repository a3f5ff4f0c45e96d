import pathlib
import shutil
import subprocess

import pytest

import model_blocks
import model_compare

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "wicketmatch_model.sv", ROOT / "benches" / "model_tb.sv"]

# round figures: ns for times, fJ for energy, uW for power
TIMES_NS = {"ready_fall_s": 0.3, "launch_s": 0.5, "reference_precharge_s": 0.8,
            "precharge_end_0_s": 0.2, "precharge_end_1_s": 0.6, "precharge_end_2_s": 0.8, "precharge_end_3_s": 1.0,
            "reference_detect_0_s": 0.6, "reference_detect_3_s": 0.4,
            "latch_0_s": 0.5, "latch_1_s": 0.7, "latch_2_s": 0.8, "latch_3_s": 0.9,
            "reset_s": 0.4, "ready_s": 0.3, "arm_s": 0.2, "match_precharge_s": 0.5, "miss1_precharge_s": 0.6,
            "miss1_detect_0_s": 0.4, "miss1_detect_3_s": 0.2, "multi_detect_0_s": 0.1, "multi_detect_3_s": 0.05}
ENERGY_FJ = {"match_energy_j": 10, "miss1_energy_j": 20, "multi_energy_j": 30, "reference_energy_j": 40,
             "control_energy_j": 500, "precharge_line_energy_j": 100, "latch_line_energy_j": 200,
             "key_hold_energy_j": 2, "key_toggle_energy_j": 30}
POWER_UW = {"match_power_w": 1, "miss1_power_w": 10, "multi_power_w": 50, "reference_power_w": 10}

KEY = 0x00FF
# word 0 matches KEY, word 1 misses one bit, word 2 is all X, words 3 to 7 are all invalid
WORDS = [(KEY, 0xFFFF), (KEY ^ 0x0100, 0xFFFF), (0x0000, 0x0000)] + [(0xFFFF, 0x0000)] * 5


def parameters(**changes):
    params = {name: value * 1e-9 for name, value in TIMES_NS.items()}
    params.update({name: value * 1e-15 for name, value in ENERGY_FJ.items()})
    params.update({name: value * 1e-6 for name, value in POWER_UW.items()})
    params.update(changes)
    return params


def line(time_ps, clk=0, key=KEY, pm=0, lm=0, we=0, wl=0, wd=0, wm=0):
    return f"{time_ps:.3f} {clk} {key:04x} {pm:02b} {lm:02b} {we} {wl:02x} {wd:04x} {wm:04x}"


def writes():
    lines = []
    for word, (data, mask) in enumerate(WORDS):
        start = 100 + 100 * word
        lines += [line(start, wl=1 << word, wd=data, wm=mask), line(start + 20, we=1, wl=1 << word, wd=data, wm=mask),
                  line(start + 70, wl=1 << word, wd=data, wm=mask), line(start + 90)]
    return lines


def simulate(tmp_path, schedule, params=None, text=None):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")
    path = tmp_path / "test.params"
    if text is None:
        model_blocks.write_parameters(path, params or parameters(), "written by a test")
    else:
        path.write_text(text)
    (tmp_path / "test.schedule").write_text("\n".join(schedule) + "\n")
    subprocess.run(["iverilog", "-g2012", "-o", "model.vvp"] + [str(s) for s in SOURCES], cwd=tmp_path, check=True)
    return subprocess.run(["vvp", "-n", "model.vvp", f"+params={path}", "+schedule=test.schedule"], cwd=tmp_path,
                          capture_output=True, text=True)


def searches(tmp_path, schedule, params=None):
    result = simulate(tmp_path, schedule, params)
    assert result.returncode == 0, result.stdout + result.stderr
    return model_compare.parse_model_log(result.stdout)


def test_code_zero_search_known_answer(tmp_path):
    found, flags = searches(tmp_path, writes() + [line(2000, clk=1), line(2500)])
    search = found[0]
    # 0.5 launch, 0.8 + 0.2 precharge, 0.6 detect, 0.5 LATCH, then 0.4 reset and 0.3 READY
    assert search["access_ns"] == pytest.approx(2.6)
    assert search["cycle_ns"] == pytest.approx(3.3)
    assert search["precharge_ns"] == pytest.approx(1.0)
    assert search["match"] == ["1", "0", "1", "0", "0", "0", "0", "0"]
    # control 500, reference 40 + 10, key 16 x 2 + 8 toggles x 30, two matches 2 x (10 + 1),
    # one one-bit miss 20 + 10, five multi-bit misses 5 x (30 + 50)
    assert search["energy_j"] == pytest.approx(1274e-15)
    assert flags == {"searches": 1, "late_detects": 0, "late_precharges": 0, "ignored_clocks": 0}


def test_margin_codes_and_detect_interpolation(tmp_path):
    schedule = writes() + [line(2000, clk=1, pm=3, lm=3), line(2500, pm=3, lm=3),
                           line(8000, pm=1, lm=0), line(8500, clk=1, pm=1, lm=0), line(9000, pm=1, lm=0)]
    found, _ = searches(tmp_path, schedule)
    # PM 3: precharge 1.8 ns and the PM 3 detect of 0.4 ns, LM 3 adds 0.9 ns
    assert found[0]["access_ns"] == pytest.approx(0.5 + 1.8 + 0.4 + 0.9)
    # PM 1 lies halfway between the precharge ends of codes 0 and 3, so detect is 0.5 ns
    assert found[1]["access_ns"] == pytest.approx(0.5 + 1.4 + 0.5 + 0.5)
    # The first adds the latch line, its eight key toggles and 0.4 ns more precharge in
    # the reference, two matches, a one-bit miss and five multi-bit misses.
    assert found[0]["energy_j"] - found[1]["energy_j"] == pytest.approx(
        200e-15 + 8 * 30e-15 + (10e-6 + 2 * 1e-6 + 10e-6 + 5 * 50e-6) * 0.4e-9)


def test_clock_while_ready_is_low_is_ignored(tmp_path):
    schedule = writes() + [line(2000, clk=1), line(2500), line(3000, clk=1, key=0xFFFF), line(3500, key=0xFFFF),
                           line(7000, key=0xFFFF)]
    found, flags = searches(tmp_path, schedule)
    assert flags["ignored_clocks"] == 1
    assert len(found) == 1
    assert found[0]["match"] == ["1", "0", "1", "0", "0", "0", "0", "0"]


def test_ready_waits_for_clock_to_fall(tmp_path):
    found, _ = searches(tmp_path, writes() + [line(2000, clk=1), line(7000)])
    # the search is done at 3.3 ns, CLK falls at 5.0 ns and READY follows 0.2 ns later
    assert found[0]["cycle_ns"] == pytest.approx(5.2)


def test_late_one_bit_detect_is_stored_as_match(tmp_path):
    # LATCH falls 0.6 + 0.5 ns after PRE_N rises
    params = parameters(miss1_detect_0_s=1.2e-9, miss1_detect_3_s=1.2e-9)
    found, flags = searches(tmp_path, writes() + [line(2000, clk=1), line(2500)], params)
    assert found[0]["match"][1] == "1"
    assert flags["late_detects"] == 1


def test_late_match_precharge_gives_unknown_match(tmp_path):
    params = parameters(match_precharge_s=1.1e-9)
    result = simulate(tmp_path, writes() + [line(2000, clk=1), line(2500)], params)
    assert result.returncode == 0
    found, flags = model_compare.parse_model_log(result.stdout)
    assert found[0]["match"] == ["x", "0", "x", "0", "0", "0", "0", "0"]
    assert flags["late_precharges"] == 2


def test_unknown_key_gives_unknown_match(tmp_path):
    schedule = writes() + [line(2000, clk=1).replace(" 00ff ", " xxxx "), line(2500)]
    result = simulate(tmp_path, schedule)
    assert result.returncode == 0
    assert "strobe" in result.stdout and " xxxxxxxx" in result.stdout


def parameter_text(params):
    return "\n".join(f"{name} {params[name]:.6e}" for name in model_blocks.NAMES) + "\n"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("arm_s", "# arm_s"), "has no arm_s"),
    (lambda text: text + "speed_s 1e-9\n", "unknown parameter speed_s"),
    (lambda text: text + "launch_s 1e-9\n", "launch_s given twice"),
    (lambda text: text.replace("reset_s 4.000000e-10", "reset_s 4.0e-10 s"), "not 'name value'"),
    (lambda text: text.replace("reset_s 4.000000e-10", "reset_s fast"), "not 'name value'"),
    (lambda text: text.replace("reset_s 4.000000e-10", "reset_s -4.0e-10"), "reset_s is negative"),
])
def test_bad_parameter_file_stops(tmp_path, change, message):
    result = simulate(tmp_path, writes(), text=change(parameter_text(parameters())))
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_missing_parameter_file_stops(tmp_path):
    (tmp_path / "test.schedule").write_text("\n".join(writes()) + "\n")
    subprocess.run(["iverilog", "-g2012", "-o", "model.vvp"] + [str(s) for s in SOURCES], cwd=tmp_path, check=True)
    for plusarg in ([], ["+params=none.params"]):
        result = subprocess.run(["vvp", "-n", "model.vvp", "+schedule=test.schedule"] + plusarg, cwd=tmp_path,
                                capture_output=True, text=True)
        assert result.returncode != 0
