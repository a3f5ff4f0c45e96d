import pytest

import stimulus


def write_pattern(tmp_path, text):
    path = tmp_path / "case.pattern"
    path.write_text(text)
    return path


def test_ternary_compare():
    assert stimulus.word_matches("10X1", "1011")
    assert stimulus.word_matches("10X1", "1001")
    assert not stimulus.word_matches("10X1", "0011")
    assert not stimulus.word_matches("I0X1", "1011")


def test_schedule_expects_each_word(tmp_path):
    path = write_pattern(tmp_path, "period 3.0\n"
                         + "".join(f"preset {w} {'0' * 16}\n" for w in range(7))
                         + "write 7 XXXXXXXXXXXXXXX1\n"
                         + "search 0000000000000001\nsearch 0000000000000000\n")
    plan = stimulus.schedule(path)
    assert [s.expected for s in plan.searches] == [[0] * 7 + [1], [1] * 7 + [0]]
    first, second = plan.searches
    assert second.clock_ns - first.clock_ns == pytest.approx(3.0)
    assert first.end_ns == pytest.approx(second.clock_ns)


def test_write_encoding_drives_data_and_mask(tmp_path):
    path = write_pattern(tmp_path, "".join(f"preset {w} {'0' * 16}\n" for w in range(7))
                         + "write 7 XXXXXXXXXXXXIX10\nsearch 0000000000000000\n")
    waves = stimulus.schedule(path).waves
    levels = {name: wave.points[-1][1] for name, wave in waves.items()}
    # bit 0 stores 0, bit 1 stores 1, bit 2 X, bit 3 invalid
    assert (levels["wd0"], levels["wm0"]) == (0, 1)
    assert (levels["wd1"], levels["wm1"]) == (1, 1)
    assert (levels["wd2"], levels["wm2"]) == (0, 0)
    assert (levels["wd3"], levels["wm3"]) == (1, 0)


def test_presets_become_initial_conditions(tmp_path):
    lines = stimulus.initial_conditions({3: "0" * 15 + "1"})
    assert ".ic v(xdut.xarr.xrow3.xc0_q0)={vlogic*1} v(xdut.xarr.xrow3.xc0_q0b)={vlogic*0}" in lines[0]
    assert "v(xdut.xarr.xrow3.xc1_q1)={vlogic*1}" in lines[1]


@pytest.mark.parametrize("text", [
    "",
    "search 0101\n",
    "search 0000000000000000\n",
    "preset 8 0000000000000000\nsearch 0000000000000000\n",
    "codes 4 0\n",
    "period\n",
    "search 000000000000000X\n",
])
def test_garbled_pattern_fails(tmp_path, text):
    with pytest.raises(stimulus.PatternError):
        stimulus.schedule(write_pattern(tmp_path, text))


def test_main_fails_on_missing_pattern(tmp_path):
    import sys
    argv = sys.argv
    sys.argv = ["stimulus.py", str(tmp_path / "none.pattern"), str(tmp_path / "out.inc")]
    try:
        assert stimulus.main() == 1
    finally:
        sys.argv = argv
    assert not (tmp_path / "out.inc").exists()


READY_PRESETS = ("clocking ready\nperiod 3.0\n" + f"preset 0 0{'X' * 15}\n"
                 + "".join(f"preset {w} {'0' * 16}\n" for w in range(1, 8)))


def test_ready_clocked_keys_follow_the_toggle(tmp_path):
    key = "1" + "0" * 15
    complement = "0" + "1" * 15
    path = write_pattern(tmp_path, READY_PRESETS + f"search {key}\nsearch {complement}\nsearch {key}\n")
    text = stimulus.render(path)
    assert "rkey15 toggle_qb key15" in text and "rkey0 toggle_q key0" in text
    assert "vclk" not in text and "vkey0" not in text and "vstart" in text
    plan = stimulus.schedule(path)
    assert [s.expected[0] for s in plan.searches] == [0, 1, 0]


def test_ready_clocked_keys_must_alternate(tmp_path):
    path = write_pattern(tmp_path, READY_PRESETS + f"search {'0' * 16}\nsearch {'0' * 16}\n")
    with pytest.raises(stimulus.PatternError):
        stimulus.schedule(path)


def test_period_can_change_between_searches(tmp_path):
    path = write_pattern(tmp_path, "period 2.0\n" + "".join(f"preset {w} {'0' * 16}\n" for w in range(8))
                         + f"search {'0' * 16}\nperiod 5.0\nsearch {'1' * 16}\nsearch {'0' * 16}\n")
    clocks = [s.clock_ns for s in stimulus.schedule(path).searches]
    assert clocks[1] - clocks[0] == pytest.approx(2.0)
    assert clocks[2] - clocks[1] == pytest.approx(5.0)


def test_max_step_sets_the_largest_step(tmp_path):
    presets = "".join(f"preset {w} {'0' * 16}\n" for w in range(8))
    plain = stimulus.render(write_pattern(tmp_path, presets + "search 0000000000000000\n"))
    assert ".tran 10p 4.500n uic" in plain
    longer = stimulus.render(write_pattern(tmp_path, "max_step 20\n" + presets + "search 0000000000000000\n"))
    assert ".tran 10p 4.500n 0 20p uic" in longer


@pytest.mark.parametrize("step", ["5", "80", "fast"])
def test_max_step_outside_its_range_fails(tmp_path, step):
    presets = "".join(f"preset {w} {'0' * 16}\n" for w in range(8))
    with pytest.raises(stimulus.PatternError):
        stimulus.schedule(write_pattern(tmp_path, f"max_step {step}\n" + presets + "search 0000000000000000\n"))


KEY_TIMING = ("period 3.0\n" + "".join(f"preset {w} {'0' * 16}\n" for w in range(8))
              + "search 1111111111111111 setup\nsearch 0000000000000000 hold\n"
              + "search 1111111111111111 hold setup\n")


def key_edges(wave, setup_ns, hold_ns):
    """Start times (ns) of a key wave's edges, with its bench parameters given values."""
    values = {"key_setup": setup_ns * 1e-9, "key_hold": hold_ns * 1e-9}
    times = []
    for token in wave.pwl().split()[::2]:
        if token.startswith("{"):
            times.append(eval(token.strip("{}"), {}, values) * 1e9)
        else:
            times.append(float(token.rstrip("n")))
    return times[1::2]


def test_key_edges_follow_setup_and_hold(tmp_path):
    plan = stimulus.schedule(write_pattern(tmp_path, KEY_TIMING))
    first, second, third = (search.clock_ns for search in plan.searches)
    edges = key_edges(plan.waves["key0"], 0.12, 0.2)
    # setup: from the complement at the slot start, 1.0 ns before CLK, to the key 0.12 ns
    # before CLK; hold: the key at the slot start, its complement 0.2 ns after CLK
    assert edges == pytest.approx([first - 0.12, second - 0.3, second + 0.2, third - 1.0, third - 0.12,
                                   third + 0.2])
    assert [level for _, level in plan.waves["key0"].points][-1] == 0
    assert "{" + f"{first:.3f}e-9-key_setup" + "}" in plan.waves["key15"].pwl()
    assert "{" + f"{second:.3f}e-9+key_hold" + "}" in plan.waves["key15"].pwl()
    assert [s.mode for s in plan.searches] == ["setup", "hold", "setup hold"]


def test_key_edges_keep_their_side_of_clk(tmp_path):
    # a setup edge lies before CLK and a hold edge after it for every value in range
    plan = stimulus.schedule(write_pattern(tmp_path, KEY_TIMING))
    clock = plan.searches[2].clock_ns
    for setup in (0.0, 0.25):
        for hold in (0.05, 0.5):
            edges = key_edges(plan.waves["key3"], setup, hold)
            assert edges[-2] <= clock < edges[-1]


def test_key_hold_edge_that_overtakes_the_next_search_fails(tmp_path):
    # a 0.5 ns hold window ends after the next slot starts 0.5 ns after CLK
    text = KEY_TIMING.replace("period 3.0", "period 0.8")
    with pytest.raises(stimulus.PatternError):
        stimulus.schedule(write_pattern(tmp_path, text))


@pytest.mark.parametrize("modes", ["setup setup", "hold short", "late", "setup early"])
def test_garbled_key_mode_fails(tmp_path, modes):
    text = "".join(f"preset {w} {'0' * 16}\n" for w in range(8)) + f"search 1111111111111111 {modes}\n"
    with pytest.raises(stimulus.PatternError):
        stimulus.schedule(write_pattern(tmp_path, text))


def test_key_modes_need_a_scheduled_clock(tmp_path):
    text = ("clocking ready\n" + "".join(f"preset {w} {'0' * 16}\n" for w in range(8))
            + "search 1111111111111111 setup\n")
    with pytest.raises(stimulus.PatternError):
        stimulus.schedule(write_pattern(tmp_path, text))
