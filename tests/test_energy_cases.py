import pytest

import energy_cases
import stimulus


def misses(word, key):
    return sum(1 for cell, bit in zip(word, key) if cell == "I" or (cell in "01" and cell != bit))


@pytest.mark.parametrize("count", energy_cases.MISS_COUNTS)
def test_every_row_misses_count_bits_against_both_keys(count):
    complement = "".join("1" if bit == "0" else "0" for bit in energy_cases.KEY)
    for row in range(energy_cases.WORDS):
        word = energy_cases.miss_word(row, count)
        assert misses(word, energy_cases.KEY) == count
        assert misses(word, complement) == count


def test_rows_place_their_misses_apart():
    assert energy_cases.miss_word(0, 2) == "IXXXXXXXIXXXXXXX"
    assert energy_cases.miss_word(1, 2) == "XIXXXXXXXIXXXXXX"


def test_generated_patterns_read_back(tmp_path):
    energy_cases.write_patterns(tmp_path)
    plan = stimulus.schedule(tmp_path / "energy_miss3.pattern")
    assert plan.clocking == "ready"
    assert all(search.expected == [0] * 8 for search in plan.searches)
    first = (tmp_path / "energy_random.pattern").read_text()
    energy_cases.write_patterns(tmp_path)
    assert (tmp_path / "energy_random.pattern").read_text() == first
    assert first.startswith("# Written by scripts/energy_cases.py")
    assert len(stimulus.schedule(tmp_path / "energy_random.pattern").searches) == energy_cases.RANDOM_SEARCHES


def post_log(folder, case, total):
    log = folder / "spec" / case / energy_cases.CORNER / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text(f"branch rsl key 1.0 fC 1.0 fJ per search: lines\ntotal_fj_per_search = {total}\nerrors = 0\n")


@pytest.mark.parametrize("totals, costliest", [((1500.0, 1700.0), "2"), ((1700.0, 1500.0), "1")])
def test_report_names_the_costliest_count(tmp_path, totals, costliest):
    for case, total in zip(("energy_miss1", "energy_miss2"), totals):
        post_log(tmp_path, case, total)
    output = tmp_path / "record.rst"
    status = energy_cases.report(tmp_path, output, ["energy_miss1", "energy_miss2"], "abc1234", "signoff sim", "0")
    text = output.read_text()
    assert status == 0
    assert f"The costliest miss count in these runs is {costliest}." in text
    assert "commit abc1234" in text and "     - 1700" in text


def test_report_without_a_run_fails(tmp_path):
    post_log(tmp_path, "energy_miss1", 1500.0)
    output = tmp_path / "record.rst"
    status = energy_cases.report(tmp_path, output, ["energy_miss1", "energy_miss2"], "abc1234", "signoff sim", "1")
    assert status == 1
    assert "no run" in output.read_text()


def test_report_names_uncommitted_changes(tmp_path):
    post_log(tmp_path, "energy_random", 1200.0)
    output = tmp_path / "record.rst"
    energy_cases.report(tmp_path, output, ["energy_random"], "abc1234-dirty", "signoff sim", "0",
                        ["spice/wicketmatch.spice"])
    text = output.read_text()
    assert "uncommitted changes to spice/wicketmatch.spice" in text
    assert "costliest" not in text
