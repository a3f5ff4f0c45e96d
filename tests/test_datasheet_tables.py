import json
import pathlib
import shutil
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "datasheet_tables.py"
CASE = pathlib.Path(__file__).resolve().parent / "cases" / "datasheet_run"
OUTPUTS = ("datasheet_rows.rst", "datasheet_steps.rst", "datasheet_energy.rst", "datasheet_layout.rst")


@pytest.fixture
def run_copy(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "out").mkdir()
    return tmp_path / "run"


def generate(folder, commit="abc1234", date="2026-01-02"):
    return subprocess.run([sys.executable, str(SCRIPT), "reports", "--commit", commit, "--date", date,
                           "--config", "macro.toml", "--config", "row.toml", "--out", "../out"],
                          cwd=folder, capture_output=True, text=True)


def table(text):
    """{first field: [fields]} of the first list-table in text."""
    rows, current = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
            rows[current[0]] = current
        elif line.startswith("     - ") and current is not None:
            current.append(line[7:])
        elif current is not None and not line.strip() and len(rows) > 1:
            break
    return rows


def written(folder):
    return [name for name in OUTPUTS if (folder.parent / "out" / name).exists()]


def test_rows_take_least_typical_and_greatest_with_their_places(run_copy):
    result = generate(run_copy)
    assert result.returncode == 0, result.stderr
    text = (run_copy.parent / "out" / "datasheet_rows.rst").read_text()
    rows = table(text)
    # the least and greatest sit at different corners in the two ratio rows
    assert rows["current_ratio"][2:5] == ["2.4 (slow)", "4.9", "7.4 (fast)"]
    assert rows["miss_ratio"][2:5] == ["4 (fast)", "8", "9 (slow)"]
    assert rows["slack"][2:5] == ["0.12 ns (fast, sample 2)", "0.25 ns (mean of 3)", "0.35 ns (slow, sample 1)"]
    assert rows["spread"][2:5] == ["0.04 (fast)", "0.05", "0.07 (slow)"]
    assert rows["row_spread"][2:] == ["0.02 (fast)", "0.027", "0.034 (slow)", "met", "extracted ml_row alone"]


def test_rows_say_plainly_what_is_not_met_or_not_built(run_copy):
    assert generate(run_copy).returncode == 0
    rows = table((run_copy.parent / "out" / "datasheet_rows.rst").read_text())
    assert rows["cycle_time"][1:6] == ["at most 3 ns", "3.5 ns (slow)", "-", "3.5 ns (slow)", "not met, pending"]
    assert rows["cycle_stretch"][5] == "stretch goal, not met"
    assert rows["model_agreement"][2:7] == ["no figure", "no figure", "no figure", "part not built, pending", "-"]
    assert rows["energy"][5] == "not met, pending"
    assert rows["current_ratio"][1] == "at least 2" and rows["current_ratio"][5] == "met"


def test_generated_files_name_their_generator_and_run(run_copy):
    assert generate(run_copy).returncode == 0
    for name in OUTPUTS:
        head = (run_copy.parent / "out" / name).read_text().splitlines()[0]
        assert "scripts/datasheet_tables.py" in head and "commit abc1234 (2026-01-02)" in head


def test_steps_in_ps_with_cycle_and_access_converted(run_copy):
    assert generate(run_copy).returncode == 0
    steps = table((run_copy.parent / "out" / "datasheet_steps.rst").read_text())
    assert steps["launch, CLK to PRE_N falling"][1:] == ["400", "650", "310"]
    assert steps["search cycle, CLK rising to READY rising"][1:] == ["2400", "3500", "1900"]
    assert steps["access, CLK rising to LATCH falling"][1:] == ["1900", "2800", "1500"]
    energy = table((run_copy.parent / "out" / "datasheet_energy.rst").read_text())
    assert energy["Part"] == ["Part", "typ_1p20V_27C"]
    assert energy["total per bit (fJ)"][1] == "24.2"
    layout = table((run_copy.parent / "out" / "datasheet_layout.rst").read_text())
    assert layout["extracted wiring capacitance of ml_row (fF)"][1] == "222.5"


def test_missing_report_fails(run_copy):
    (run_copy / "reports" / "row" / "report.json").unlink()
    result = generate(run_copy)
    assert result.returncode == 1 and not written(run_copy)


def test_garbled_report_fails(run_copy):
    path = run_copy / "reports" / "macro" / "report.json"
    path.write_text(path.read_text()[:200])
    assert generate(run_copy).returncode == 1 and not written(run_copy)


def test_report_without_spec_items_fails(run_copy):
    path = run_copy / "reports" / "macro" / "report.json"
    report = json.loads(path.read_text())
    del report["checks"]["spec"]["items"]
    path.write_text(json.dumps(report))
    assert generate(run_copy).returncode == 1 and not written(run_copy)


def test_row_without_item_fails(run_copy):
    path = run_copy / "reports" / "macro" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"] if item["name"] != "slack"]
    path.write_text(json.dumps(report))
    result = generate(run_copy)
    assert result.returncode == 1 and "slack" in result.stderr and not written(run_copy)


def test_passed_row_without_values_fails(run_copy):
    path = run_copy / "reports" / "macro" / "spec" / "values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("miss_ratio")))
    result = generate(run_copy)
    assert result.returncode == 1 and "miss_ratio" in result.stderr


@pytest.mark.parametrize("line", ['miss_ratio,"typ_1p20V_27C at 1.1 V",8.0,,schematic',
                                  'miss_ratio,typ_1p20V_27C,eight,,schematic',
                                  'miss_ratio,typ_1p20V_27C,nan,,schematic'])
def test_garbled_values_fail(run_copy, line):
    path = run_copy / "reports" / "macro" / "spec" / "values.csv"
    path.write_text(path.read_text() + line + "\n")
    assert generate(run_copy).returncode == 1 and not written(run_copy)


def test_missing_step_fails(run_copy):
    path = run_copy / "reports" / "macro" / "spec" / "cycle" / "fast_1p32V_125C" / "post.log"
    path.write_text(path.read_text().replace("step_reset_ps = 250\n", ""))
    result = generate(run_copy)
    assert result.returncode == 1 and "step_reset_ps" in result.stderr and not written(run_copy)


def test_figure_printed_twice_fails(run_copy):
    path = run_copy / "reports" / "macro" / "spec" / "cycle" / "typ_1p20V_27C" / "post.log"
    path.write_text(path.read_text() + "search_cycle_ns = 2.5\n")
    assert generate(run_copy).returncode == 1 and not written(run_copy)


def test_bench_without_view_fails(run_copy):
    path = run_copy / "macro.limits.toml"
    path.write_text(path.read_text().replace("sa_loop.keeper_miss_ratio", "keeper.keeper_miss_ratio"))
    result = generate(run_copy)
    assert result.returncode == 1 and "keeper" in result.stderr


def test_unknown_item_status_fails(run_copy):
    path = run_copy / "reports" / "macro" / "report.json"
    report = json.loads(path.read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "current_ratio":
            item["status"] = "skip"
    path.write_text(json.dumps(report))
    assert generate(run_copy).returncode == 1 and not written(run_copy)


def test_swapped_commit_and_date_are_refused(run_copy):
    assert generate(run_copy, commit="2026-01-02", date="abc1234").returncode == 2
