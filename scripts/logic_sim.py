#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "margin_sequencer.sv"
MODEL = ROOT / "model" / "wicketmatch_model.sv"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
CASES = ROOT / "tests" / "cases"

# case, parameter file: the good macro, the dropped edge and the stuck READY at both model
# corners, and the macro whose one-bit misses detect late at codes 0 and 1
BENCH_RUNS = (
    ("good", "model_slow.params"),
    ("good", "model_fast.params"),
    ("late", "logic_late_miss.params"),
    ("drop", "model_slow.params"),
    ("drop", "model_fast.params"),
    ("stuck", "model_slow.params"),
    ("stuck", "model_fast.params"),
)

OWN_PREFIXES = ("logic_bench:", "logic_reset:", "wicketmatch_model:")


class SimulationError(RuntimeError):
    pass


def clock_period_ps(text):
    """The sequencer's clock period from the flow's SDC, which sets it in ns."""
    found = re.findall(r"^\s*set\s+clk_period\s+(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"expected one 'set clk_period', found {len(found)}")
    try:
        period = float(found[0])
    except ValueError:
        raise SimulationError(f"clock period '{found[0]}' is not a number") from None
    if not period > 0:
        raise SimulationError(f"clock period {period} is not positive")
    return period * 1000.0


def tool_errors(text):
    """Lines of Icarus's own errors; a run that has any is void."""
    return [line for line in text.splitlines()
            if not line.startswith(OWN_PREFIXES) and re.search(r"error|fatal", line, re.IGNORECASE)]


def count(text, label):
    """The one count that a bench prints as '<label> N'."""
    pattern = re.compile(rf"^{re.escape(label)}\s+(\S+)\s*$")
    found = [m.group(1) for m in map(pattern.match, text.splitlines()) if m]
    if len(found) != 1:
        raise SimulationError(f"expected one '{label}' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise SimulationError(f"'{label} {found[0]}' is not a count")
    return int(found[0])


def run_count(result, label):
    """Count from a finished vvp run (a CompletedProcess with stdout and stderr)."""
    text = result.stdout + result.stderr
    errors = tool_errors(text)
    if result.returncode != 0 or errors:
        raise SimulationError(f"vvp exited {result.returncode}: " + "; ".join(errors[:3]))
    return count(text, label)


def compile_bench(work, output, sources):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on PATH")
    for source in sources:
        if not source.is_file():
            raise SimulationError(f"{source} is missing")
    work.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(output), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    (work / (output.stem + "_compile.log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"iverilog exited {result.returncode}: {result.stderr.strip()[:400]}")


def vvp(work, program, plusargs, log_name):
    result = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True,
                            cwd=work)
    (work / log_name).write_text(result.stdout + result.stderr)
    return result


def bench(work):
    program = work / "logic_bench.vvp"
    compile_bench(work, program, [ROOT / "benches" / "logic_bench.sv", SEQUENCER, MODEL])
    period = clock_period_ps(CONSTRAINTS.read_text())
    total = 0
    for case, params in BENCH_RUNS:
        path = CASES / params
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
        name = f"{case}_{path.stem}"
        result = vvp(work, program, [f"+period_ps={period:g}", f"+params={path}", f"+case={case}"],
                     f"{name}.log")
        failures = run_count(result, "logic_bench: failures")
        print(f"logic_bench {case} with {params} at {period:g} ps: {failures} failures")
        total += failures
    print(f"failures = {total}")


def reset(work):
    program = work / "logic_reset.vvp"
    compile_bench(work, program, [ROOT / "benches" / "logic_reset.sv", SEQUENCER])
    unknown = run_count(vvp(work, program, [], "logic_reset.log"), "logic_reset: unknown outputs")
    print(f"unknown_outputs = {unknown}")


def main():
    parser = argparse.ArgumentParser(description="Icarus benches of the margin sequencer")
    parser.add_argument("bench", choices=("bench", "reset"))
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR, else build/logic_BENCH)")
    args = parser.parse_args()
    work = pathlib.Path(args.work or os.environ.get("SIGNOFF_DIR") or f"build/logic_{args.bench}")
    try:
        (bench if args.bench == "bench" else reset)(work.resolve())
    except (SimulationError, OSError) as error:
        print(f"logic_sim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
