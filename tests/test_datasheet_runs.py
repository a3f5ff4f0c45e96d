import pathlib

import pytest

import datasheet_plots
from datasheet_runs import (RunError, bench_runs, crossing, load_config, parse_place, read_printed, read_wrdata,
                            sample_values)

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "datasheet_run"
CORNER = "typ_1p20V_27C"
NODES = ["v(vdd)", "v(clk)", "v(keyen)", "v(pre_n)", "v(mlrst)", "v(rmlout)", "v(latch)", "v(ready)", "v(mlout)",
         "v(mlout_match)", "v(match)", "v(match_match)", "v(xword.ml)", "v(xword.xsa_sn)", "v(xmatch.ml)",
         "v(xmatch.xsa_sn)"]


def write_wrdata(path, columns):
    names = list(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{columns[name][i]:.10e}" for name in names) for i in range(len(columns[names[0]]))]
    path.write_text("\n".join(lines) + "\n")


def test_wrdata_known_answer(tmp_path):
    write_wrdata(tmp_path / "w.txt", {"time": [0.0, 1e-10, 2e-10], "v(a)": [0.0, 0.6, 1.2]})
    waves = read_wrdata(tmp_path / "w.txt", 3)
    assert waves["v(a)"] == [0.0, 0.6, 1.2] and waves["time"][2] == pytest.approx(2e-10)


@pytest.mark.parametrize("text", [
    "",
    "v(a) time\n0 0\n1 1\n",
    "time v(a)\n0 0\n1e-10\n",
    "time v(a)\n0 0\n1e-10 x\n",
    "time v(a)\n2e-10 0\n1e-10 1\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    (tmp_path / "w.txt").write_text(text)
    with pytest.raises(RunError):
        read_wrdata(tmp_path / "w.txt")


def test_cut_off_wrdata_fails(tmp_path):
    write_wrdata(tmp_path / "w.txt", {"time": [0.0, 1e-10, 2e-10], "v(a)": [0.0, 0.6, 1.2]})
    with pytest.raises(RunError):
        read_wrdata(tmp_path / "w.txt", 4)
    with pytest.raises(RunError):
        read_wrdata(tmp_path / "missing.txt")


def test_crossing_takes_the_edge_asked_for():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.2, 1.2, 0.0, 0.0]
    assert crossing(time, values, 0.6, True) == pytest.approx(0.5)
    assert crossing(time, values, 0.6, False) == pytest.approx(2.5)
    assert crossing(time, values, 0.3, False) == pytest.approx(2.75)
    assert crossing(time, values, 0.6, True, after=1.0) is None


def test_places_of_values():
    assert parse_place("slow_1p08V_m40C") == ("slow_1p08V_m40C", None, None)
    assert parse_place("fast_1p32V_125C sample 12") == ("fast_1p32V_125C", 12, None)
    assert parse_place("typ_1p20V_27C, sigma/mean of 30 samples") == ("typ_1p20V_27C", None, "sigma/mean")
    with pytest.raises(RunError):
        parse_place("typ_1p20V_27C at vdd=1.1")


def test_printed_figures_and_other_lines(tmp_path):
    (tmp_path / "run.log").write_text("Note: No compatibility mode\nxlatch.q   0.0001\n"
                                      "pre_rise            =  1.841328e-09\ndetect_ns = 0.151338\n"
                                      "wave_points = 199\n")
    printed = read_printed(tmp_path / "run.log")
    assert printed == {"pre_rise": [1.841328e-09], "detect_ns": [0.151338], "wave_points": [199.0]}


def test_samples_in_numeric_order(tmp_path):
    for sample, value in ((1, 0.25), (2, 0.30), (10, 0.40)):
        folder = tmp_path / "spec" / "detect" / f"{CORNER}_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("")
        (folder / "post.log").write_text(f"detect_ns = {value}\n")
    runs = bench_runs(tmp_path, "detect")
    assert sample_values(runs, "detect_ns", CORNER) == [0.25, 0.30, 0.40]
    (tmp_path / "spec" / "detect" / f"{CORNER}_sample_2" / "post.log").write_text("detect_errors = 0\n")
    with pytest.raises(RunError):
        sample_values(bench_runs(tmp_path, "detect"), "detect_ns", CORNER)


def test_sign_off_run_of_the_case_has_samples():
    runs = bench_runs(CASE / "reports" / "row", "row_detect")
    assert sample_values(runs, "detect_ns", "slow_1p08V_m40C") == [0.33, 0.34, 0.32]
    with pytest.raises(RunError):
        bench_runs(CASE / "reports" / "row", "detect")


def test_config_joins_included_rows():
    config = load_config(CASE / "macro.toml", CASE)
    assert config["name"] == "macro"
    assert [corner["name"] for corner in config["corner"]][0] == CORNER
    assert "energy" in [row["name"] for row in config["spec"]]
    assert [bench["name"] for bench in config["bench"]] == ["cycle", "energy", "detect", "sa_loop"]


def waves_run(tmp_path, drop=None):
    step = 0.01
    time = [i * step for i in range(401)]

    def pulse(rise, fall, high_first=False):
        return [1.2 if (rise <= t < fall) != high_first else 0.0 for t in time]

    columns = {name: [0.0] * len(time) for name in NODES}
    columns["v(vdd)"] = [1.2] * len(time)
    columns["v(clk)"] = pulse(0.7, 1.7)
    columns["v(pre_n)"] = pulse(1.1, 1.6, True)
    columns["v(latch)"] = pulse(2.3, 2.5)
    columns["v(ready)"] = pulse(1.0, 3.1, True)
    if drop:
        del columns[drop]
    folder = tmp_path / "spec" / "datasheet_waves" / CORNER
    folder.mkdir(parents=True)
    write_wrdata(folder / "waves.txt", {"time": [t * 1e-9 for t in time], **columns})
    (folder / "run.log").write_text(f"wave_points = {len(time)}\n")
    return tmp_path


def test_waves_events_from_the_clock_edge(tmp_path):
    waves, events, supply = datasheet_plots.load_waves(waves_run(tmp_path), CORNER)
    assert supply == 1.2
    assert waves["time"][0] == pytest.approx(-0.7, abs=0.011)
    assert events["precharge"] == pytest.approx(0.4, abs=0.011)
    assert events["evaluate"] == pytest.approx(0.9, abs=0.011)
    assert events["latch"] == pytest.approx(1.8, abs=0.011)
    assert events["ready"] == pytest.approx(2.4, abs=0.011)


def test_waves_without_a_node_fail(tmp_path):
    with pytest.raises(RunError):
        datasheet_plots.load_waves(waves_run(tmp_path, drop="v(xword.ml)"), CORNER)


def test_waves_without_a_search_fail(tmp_path):
    folder = waves_run(tmp_path)
    path = folder / "spec" / "datasheet_waves" / CORNER / "waves.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    latch = names.index("v(latch)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[latch] = "0"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(RunError):
        datasheet_plots.load_waves(folder, CORNER)


def test_timing_plot_is_a_png_of_its_size(tmp_path):
    out = tmp_path / "timing.png"
    datasheet_plots.timing_plot(waves_run(tmp_path), CORNER, "case run", out)
    header = out.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(header[16:20], "big") == 760 and int.from_bytes(header[20:24], "big") == 520


def test_timing_plot_without_a_node_writes_nothing(tmp_path):
    out = tmp_path / "timing.png"
    with pytest.raises(RunError):
        datasheet_plots.timing_plot(waves_run(tmp_path, drop="v(latch)"), CORNER, "case run", out)
    assert not out.exists()
