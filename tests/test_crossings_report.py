import pathlib
import subprocess
import sys

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "crossings_report.py"
CONFIG = """include = "x.toml"
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.08
temp = 125
res = "bcs"
"""


def run(tmp_path, config=CONFIG, extra=()):
    (tmp_path / "c.toml").write_text(config)
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "c.toml"), str(tmp_path),
                           str(tmp_path / "out.rst"), "--command", "signoff sim X", *extra],
                          capture_output=True, text=True)


def write_corners(tmp_path):
    for name in ("ss_cold", "ff_hot"):
        (tmp_path / f"{name}.log").write_text(f"sa_loop {name}: phase_margin_deg=60\n")
        (tmp_path / f"{name}.status").write_text("0\n")


def test_report_holds_every_corner_and_its_status(tmp_path):
    (tmp_path / "ss_cold.log").write_text("sa_loop ss_cold: phase_margin_deg=61\n")
    (tmp_path / "ss_cold.status").write_text("0\n")
    (tmp_path / "ff_hot.log").write_text("detect ff_hot: detect_errors=2\n")
    (tmp_path / "ff_hot.status").write_text("1\n")
    result = run(tmp_path)
    assert result.returncode == 0
    text = (tmp_path / "out.rst").read_text()
    assert "ss_cold (signoff sim exit status 0)" in text
    assert "ff_hot (signoff sim exit status 1)" in text
    assert "detect_errors=2" in text and "phase_margin_deg=61" in text
    assert "- bcs" in text and "- typical" in text


def test_missing_run_fails(tmp_path):
    (tmp_path / "ss_cold.log").write_text("x\n")
    (tmp_path / "ss_cold.status").write_text("0\n")
    result = run(tmp_path)
    assert result.returncode == 1 and not (tmp_path / "out.rst").exists()


def test_garbled_configuration_fails(tmp_path):
    result = run(tmp_path, "[[corner]\nname = ")
    assert result.returncode == 1 and not (tmp_path / "out.rst").exists()


def test_further_run_is_reported_with_its_command(tmp_path):
    write_corners(tmp_path)
    (tmp_path / "cycle_ff.log").write_text("cycle ff_cold: errors=1\n")
    (tmp_path / "cycle_ff.status").write_text("1\n")
    result = run(tmp_path, extra=("--extra", "cycle_ff", "signoff sim X cycle --corner ff_cold"))
    assert result.returncode == 0
    text = (tmp_path / "out.rst").read_text()
    assert "cycle_ff (signoff sim exit status 1)" in text
    assert "``signoff sim X cycle --corner ff_cold``" in text and "errors=1" in text


def test_missing_further_run_fails(tmp_path):
    write_corners(tmp_path)
    result = run(tmp_path, extra=("--extra", "cycle_ff", "signoff sim X cycle"))
    assert result.returncode == 1 and not (tmp_path / "out.rst").exists()
