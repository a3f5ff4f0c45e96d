#!/usr/bin/env python3
import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "margin_sequencer"
CORNERS = ("slow", "fast")
THREADS = 1

# The routed database is timed once for each Liberty corner, with the SPEF that the flow
# extracted and the SDC that it wrote, which still holds the derate.
STA_SCRIPT = """
read_db 6_final.odb
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_sdc 6_final.sdc
read_spef 6_final.spef
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  puts "slack $corner setup [sta::worst_slack_scene $scene max]"
  puts "slack $corner hold [sta::worst_slack_scene $scene min]"
}
"""


class FlowError(RuntimeError):
    pass


def route_violations(text):
    """Detailed-route violations from the route stage's metrics (JSON)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"route metrics give no violation count: {value!r}")
    return value


def clock_period(text):
    """Period in ns of the one clock of the SDC that the flow wrote."""
    periods = re.findall(r"^\s*create_clock\b.*?-period\s+(\S+)", text, re.MULTILINE)
    if len(periods) != 1:
        raise FlowError(f"expected one create_clock with a period, found {len(periods)}")
    try:
        period = float(periods[0])
    except ValueError:
        raise FlowError(f"period '{periods[0]}' is not a number") from None
    if not period > 0:
        raise FlowError(f"period {period} is not positive")
    return period


def slacks(text):
    """{(corner, 'setup' or 'hold'): slack in ns} from the timing run's output, in seconds."""
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != "slack":
            continue
        if len(parts) != 4 or parts[1] not in CORNERS or parts[2] not in ("setup", "hold"):
            raise FlowError(f"cannot read '{line.strip()}'")
        key = (parts[1], parts[2])
        if key in found:
            raise FlowError(f"two {parts[2]} slacks at {parts[1]}")
        try:
            seconds = float(parts[3])
        except ValueError:
            raise FlowError(f"slack '{parts[3]}' is not a number") from None
        # OpenSTA gives an unconstrained corner a slack of about 1e30
        if not math.isfinite(seconds) or abs(seconds) > 1.0:
            raise FlowError(f"{parts[2]} at {parts[1]} is unconstrained")
        found[key] = seconds * 1e9
    missing = [f"{kind} at {corner}" for corner in CORNERS for kind in ("setup", "hold")
               if (corner, kind) not in found]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return found


def figures(route_json, sdc_text, sta_text):
    values = slacks(sta_text)
    result = {"route_violations": route_violations(route_json)}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = values[(corner, "setup")]
        result[f"hold_slack_{corner}_ns"] = values[(corner, "hold")]
    result["setup_slack_ns"] = min(values[(corner, "setup")] for corner in CORNERS)
    result["hold_slack_ns"] = min(values[(corner, "hold")] for corner in CORNERS)
    result["period_ns"] = clock_period(sdc_text)
    return result


def make(work, *targets, capture=False):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", *targets]
    if capture:
        return subprocess.run(command, check=True, capture_output=True, text=True).stdout
    with open(work / "flow.log", "a") as log:
        subprocess.run(command, check=True, stdout=log, stderr=subprocess.STDOUT)
    return ""


def library_files(work):
    text = make(work, "-s", "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES", capture=True)
    found = dict(re.findall(r"^(SLOW_LIB_FILES|FAST_LIB_FILES):\s*(.*)$", text, re.MULTILINE))
    for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES"):
        files = found.get(name, "").split()
        if not files or not all(pathlib.Path(f).is_file() for f in files):
            raise FlowError(f"{name} names no Liberty file: {found.get(name)!r}")
    return found


def run(work):
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    make(work, "finish")

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    (results / "sta.tcl").write_text(STA_SCRIPT)
    environment = dict(os.environ, **library_files(work))
    sta = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "sta.tcl"], cwd=results,
                         env=environment, capture_output=True, text=True)
    (results / "sta.log").write_text(sta.stdout + sta.stderr)
    if sta.returncode != 0:
        raise FlowError(f"timing run exited {sta.returncode}, see {results / 'sta.log'}")
    return figures((logs / "5_2_route.json").read_text(), (results / "6_final.sdc").read_text(),
                   sta.stdout)


def main():
    parser = argparse.ArgumentParser(description="stock OpenROAD flow on the margin sequencer")
    parser.add_argument("--work", default="build/logic_flow")
    args = parser.parse_args()
    try:
        values = run(pathlib.Path(args.work).resolve())
    except (FlowError, OSError, subprocess.CalledProcessError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
