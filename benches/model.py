#!/usr/bin/env python3
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_blocks  # noqa: E402
import model_compare  # noqa: E402
import model_schedule  # noqa: E402
import stimulus  # noqa: E402
from macro_check import RawError, read_raw  # noqa: E402

SEARCHES = ROOT / "tests" / "cases" / "model.searches"
MODEL = ROOT / "model" / "wicketmatch_model.sv"
TESTBENCH = ROOT / "benches" / "model_tb.sv"
FAILED_RUN = re.compile(r"\berror\b|aborted|timestep too small", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def note(text):
    print(f"model bench: {text}", file=sys.stderr)


def run(command, log, cwd):
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {status}, see {log}")


def ngspice(directory, name, title, body):
    """Write and run one deck in the run folder. It fails on a non-zero exit, an error in
    its log or a missing raw file."""
    deck = directory / f"{name}.sp"
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    deck.write_text("\n".join(lines + body + [".end"]) + "\n")
    log = directory / f"{name}.log"
    run(["ngspice", "-b", deck.name], log, directory)
    found = [line for line in log.read_text(errors="replace").splitlines() if FAILED_RUN.search(line)]
    if found:
        raise BenchError(f"{deck.name}: {found[0].strip()}")
    raw = directory / f"{name}.raw"
    if not raw.exists():
        raise BenchError(f"{deck.name} wrote no {raw.name}")
    return read_raw(raw)


def revision():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                text=True, check=True)
        return f"commit {result.stdout.strip()}"
    except (OSError, subprocess.CalledProcessError):
        return "a copy outside git"


def main():
    try:
        directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        note(f"{missing} is not set, so this is not a signoff run")
        return 2

    try:
        # BLOCKS
        row_sl_cap, row_slb_cap = model_blocks.row_line_capacitance(
            pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace"))
        blocks = ngspice(directory, "blocks", f"Wicketmatch Sense model bench: blocks at {corner}",
                         [f".param row_sl_cap={row_sl_cap:.6e} row_slb_cap={row_slb_cap:.6e}",
                          f".include {ROOT / 'benches' / 'model_blocks.inc'}"])
        params, missing = model_blocks.measure(blocks)
        for label in missing:
            note(f"the block run has no edge for {label}")
        parameter_file = directory / "model.params"
        source = (f"model parameters at {corner}, written by benches/model.py from its block run "
                  f"(signoff sim signoff/wicketmatch.toml model, {revision()})")
        model_blocks.write_parameters(parameter_file, params, source)

        # SCHEDULE
        pattern = directory / "model.pattern"
        pattern.write_text(model_schedule.corner_pattern(SEARCHES.read_text(), params))
        plan = stimulus.schedule(pattern)
        (directory / "model.schedule").write_text("\n".join(model_schedule.pin_schedule(plan)) + "\n")
        (directory / "macro_stimulus.inc").write_text(stimulus.render(pattern))

        # MODEL
        run(["iverilog", "-g2012", "-o", "model.vvp", str(MODEL), str(TESTBENCH)], directory / "iverilog.log",
            directory)
        run(["vvp", "-n", "model.vvp", f"+params={parameter_file}", "+schedule=model.schedule"],
            directory / "model.log", directory)
        predicted, flags = model_compare.parse_model_log((directory / "model.log").read_text())

        # WHOLE MACRO
        macro = ngspice(directory, "macro", f"Wicketmatch Sense model bench: whole macro at {corner}",
                        [f".include {ROOT / 'benches' / 'model_macro.inc'}",
                         f".include {directory / 'macro_stimulus.inc'}"])
        clocks = [search.clock_ns + stimulus.EDGE_NS / 2 for search in plan.searches]
        measured = model_compare.macro_searches(macro, clocks)
    except (BenchError, RawError, OSError, model_blocks.ParameterError, model_compare.LogError,
            stimulus.PatternError) as error:
        note(str(error))
        return 1

    figures = model_compare.compare(predicted, measured, [search.expected for search in plan.searches])
    figures.update({name: flags[name] for name in ("late_detects", "late_precharges", "ignored_clocks")})
    figures["block_missing_edges"] = len(missing)
    figures["model_access_ns"] = predicted[0]["access_ns"] if predicted else 0.0
    figures["model_cycle_ns"] = predicted[0]["cycle_ns"] if predicted else 0.0
    figures["macro_access_ns"] = measured[0]["access_ns"]
    figures["macro_cycle_ns"] = measured[0]["cycle_ns"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    note(f"{sum(u.ru_utime + u.ru_stime for u in used):.0f} CPU seconds at {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
