#!/usr/bin/env python3
import argparse
import pathlib
import re
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from datasheet_runs import (RunError, bench_runs, figure_at, limit_text, load_config, read_report,  # noqa: E402
                            read_values)

# VIEWS BY BENCH
MACRO_VIEW = "data rows extracted, rest schematic"
VIEWS = {name: MACRO_VIEW for name in (
    "function_full", "function", "cycle", "energy", "leakage", "margin", "ripple_precharge",
    "ripple_evaluate", "ripple_latch", "detect", "watchdog_miss", "watchdog_match", "key_timing")}
VIEWS |= {
    "row_detect": "extracted ml_row alone",
    "sa_loop": "amplifiers schematic, data rows extracted",
    "watchdog": "schematic, replica reference",
    "control": "schematic, replica reference",
    "write": "data rows extracted, drivers schematic",
    "model": "model against the macro, data rows extracted, rest schematic",
    "logic_bench": "sequencer RTL with the model",
    "logic_reset": "sequencer RTL",
    "logic_flow": "sequencer, routed",
}

NOT_BUILT = re.compile(r"^there is no \[\[bench\]\] named (\w+) yet$")
STRETCH_NOTE = re.compile(r"^stretch row ([\w.+-]+), ([\w ]+?): ")

STEPS = [
    ("launch", "launch, CLK to PRE_N falling"),
    ("reference_precharge", "reference precharge, PRE_N falling to RMLOUT falling"),
    ("precharge_end", "precharge end, RMLOUT falling to PRE_N rising"),
    ("reference_detect", "reference detect, PRE_N rising to RMLOUT rising"),
    ("latch", "LATCH, RMLOUT rising to LATCH falling"),
    ("reset", "reset, LATCH falling to every ML and SN below 10 % of VDD"),
    ("ready", "READY, reset done to READY rising"),
]
EDGES = [
    ("clk_to_keyen", "CLK rising to KEYEN falling"),
    ("clk_to_release", "CLK rising to MLRST falling"),
    ("latch_to_mlrst", "LATCH falling to MLRST rising"),
]
ENERGY_PARTS = [
    ("key_fj_per_search", "key path: search lines, their drivers and key latches (fJ per search)"),
    ("array_fj_per_search", "array: data and reference rows with their amplifiers (fJ per search)"),
    ("control_fj_per_search", "control: search_control, its nets, match latches, READY (fJ per search)"),
    ("total_fj_per_search", "total drawn from VDD (fJ per search)"),
    ("energy_fj_per_bit", "total per bit (fJ)"),
]
LAYOUT_FIGURES = [
    ("ml_row.area_um2", "area of the drawn ml_row (um\\ :sup:`2`)"),
    ("ml_row.wiring_fF", "extracted wiring capacitance of ml_row (fF)"),
]


def number_text(value):
    if value == 0:
        return "0"
    if 1e-3 <= abs(value) < 1e5:
        return f"{value:.4g}"
    mantissa, exponent = f"{value:.3e}".split("e")
    return f"{mantissa}e{int(exponent)}"


def short_corner(corner):
    return corner.split("_")[0]


def place_text(corner, sample):
    return short_corner(corner) + (f", sample {sample}" if sample is not None else "")


def with_unit(value, unit):
    return f"{number_text(value)} {unit}".strip()


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for fields in [header] + rows:
        lines.append(f"   * - {fields[0]}")
        lines += [f"     - {field}" for field in fields[1:]]
    return "\n".join(lines) + "\n"


def banner(run, folder):
    return (f".. Written by scripts/datasheet_tables.py (make datasheet) from the {run},\n"
            f"   reports under {folder}. Edits are lost when it is written again.\n\n")


# SPECIFICATION ROWS
def row_status(row, item, note, values):
    if row.get("stretch"):
        if note is None:
            raise RunError(f"the report has no note on the stretch row {row['name']}")
        word = note.group(2)
        if word.startswith("met"):
            return "stretch goal, met"
        if word.startswith("missed"):
            return "stretch goal, not met"
        if word == "not measured":
            return "stretch goal, not measured"
        raise RunError(f"stretch row {row['name']}: unknown status {word!r}")
    if item is None:
        raise RunError(f"the report has no item for the row {row['name']}")
    pending = ", pending" if "pending" in item else ""
    if item["status"] == "pass":
        if not values:
            raise RunError(f"row {row['name']} passed with no value")
        return "met"
    if item["status"] != "fail":
        raise RunError(f"row {row['name']}: unknown status {item['status']!r}")
    if values:
        return "not met" + pending
    if NOT_BUILT.match(item["text"]):
        return "part not built" + pending
    return f"no figure ({item['text']})" + pending


def row_fields(row, values, typical, status):
    bench = row["figure"].split(".")[0]
    if bench not in VIEWS:
        raise RunError(f"row {row['name']}: no view is known for bench {bench}")
    unit = row.get("unit", "")
    if not values:
        return [row["name"], limit_text(row), "no figure", "no figure", "no figure", status, "-"]
    least = min(values, key=lambda value: value[0])
    most = max(values, key=lambda value: value[0])
    if len(values) > 1 and least[0] == most[0]:
        lowest = highest = f"{with_unit(least[0], unit)} (all {len(values)} runs)"
    else:
        lowest = f"{with_unit(least[0], unit)} ({place_text(least[1], least[2])})"
        highest = f"{with_unit(most[0], unit)} ({place_text(most[1], most[2])})"
    at_typical = [value[0] for value in values if value[1] == typical]
    if not at_typical:
        middle = "-"
    elif len(at_typical) == 1:
        middle = with_unit(at_typical[0], unit)
    else:
        middle = f"{with_unit(statistics.fmean(at_typical), unit)} (mean of {len(at_typical)})"
    return [row["name"], limit_text(row), lowest, middle, highest, status, VIEWS[bench]]


def typical_corner(config):
    found = [corner["name"] for corner in config["corner"] if corner.get("process") == "tt"]
    if len(found) != 1:
        raise RunError(f"configuration {config['name']} needs exactly one tt corner, has {len(found)}")
    return found[0]


def rows_text(configs, reports, run):
    table, definitions = [], []
    for config in configs:
        report = reports[config["name"]]
        items, notes, values = report["items"], report["notes"], read_values(report["folder"])
        typical = typical_corner(config)
        stretch_notes = {match.group(1): match for match in map(STRETCH_NOTE.match, notes) if match}
        for row in config["spec"]:
            found = values.get(row["name"], [])
            status = row_status(row, items.get(row["name"]), stretch_notes.get(row["name"]), found)
            table.append(row_fields(row, found, typical, status))
            corners = ", ".join(row.get("corners", [corner["name"] for corner in config["corner"]]))
            mismatch = f", {row['samples']} mismatch samples at each" if row.get("samples") else ""
            statistic = f", {row['statistic']} over the samples" if row.get("statistic") else ""
            definitions.append(f"``{row['name']}`` ({config['name']})\n   {row.get('about', '')}. "
                               f"Held at {corners}{mismatch}{statistic}.\n")
    header = ["Row", "Limit", "Min", "Typical", "Max", "Status", "View"]
    return (list_table(f"Specification rows, {run}", header, table, [16, 11, 14, 13, 14, 11, 21])
            + "\n" + "\n".join(definitions))


# STEPS, ENERGY AND LAYOUT
def bench_config(configs, bench):
    for config in configs:
        if any(entry["name"] == bench for entry in config["bench"]):
            return config
    raise RunError(f"no configuration has the bench {bench}")


def steps_text(configs, reports, run):
    config = bench_config(configs, "cycle")
    runs = bench_runs(reports[config["name"]]["folder"], "cycle")
    corners = [corner["name"] for corner in config["corner"]]

    def line(label, figure, scale):
        return [label] + [number_text(scale * figure_at(runs, figure, corner)) for corner in corners]

    rows = [line(label, f"step_{name}_ps", 1) for name, label in STEPS]
    rows += [line("search cycle, CLK rising to READY rising", "search_cycle_ns", 1000),
             line("access, CLK rising to LATCH falling", "access_ns", 1000)]
    rows += [line(label, f"step_{name}_ps", 1) for name, label in EDGES]
    title = f"Search steps in ps, cycle bench ({VIEWS['cycle']}), {run}"
    return list_table(title, ["Step"] + corners, rows, [52] + [16] * len(corners))


def energy_text(configs, reports, run):
    config = bench_config(configs, "energy")
    runs = bench_runs(reports[config["name"]]["folder"], "energy")
    corners = [corner["name"] for corner in config["corner"] if (corner["name"], None) in runs]
    if not corners:
        raise RunError("the energy bench has no run at a corner of its configuration")
    rows = [[label] + [number_text(figure_at(runs, figure, corner)) for corner in corners]
            for figure, label in ENERGY_PARTS]
    title = f"Energy by part, energy bench ({VIEWS['energy']}), {run}"
    return list_table(title, ["Part"] + corners, rows, [64] + [16] * len(corners))


def layout_text(reports, run):
    figures = {}
    for report in reports.values():
        figures |= report["figures"]
    rows = []
    for figure, label in LAYOUT_FIGURES:
        if figure not in figures:
            raise RunError(f"no report holds the figure {figure}")
        rows.append([label, number_text(figures[figure])])
    return list_table(f"Drawn row, {run}", ["Figure", "Value"], rows, [70, 30])


def main():
    parser = argparse.ArgumentParser(description="datasheet tables from the reports of a sign-off run")
    parser.add_argument("reports", help="the run's report folder, holding one folder per configuration")
    parser.add_argument("--commit", required=True, help="the commit that the sign-off run built")
    parser.add_argument("--date", required=True, help="the day of the run, YYYY-MM-DD")
    parser.add_argument("--config", action="append", required=True, help="a configuration of the run")
    parser.add_argument("--out", required=True, help="folder for the generated .rst files")
    args = parser.parse_args()
    if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit) or not re.fullmatch(r"\d{4}-\d\d-\d\d", args.date):
        print("datasheet_tables: --commit takes a hex commit and --date YYYY-MM-DD", file=sys.stderr)
        return 2
    run = f"sign-off run of commit {args.commit} ({args.date})"
    out = pathlib.Path(args.out)
    if not out.is_dir():
        print(f"datasheet_tables: no folder {out}", file=sys.stderr)
        return 1
    try:
        configs = [load_config(path) for path in args.config]
        reports = {}
        for config in configs:
            folder = pathlib.Path(args.reports) / config["name"]
            items, notes, figures = read_report(folder)
            reports[config["name"]] = {"items": items, "notes": notes, "figures": figures, "folder": folder}
        texts = {
            "datasheet_rows.rst": rows_text(configs, reports, run),
            "datasheet_steps.rst": steps_text(configs, reports, run),
            "datasheet_energy.rst": energy_text(configs, reports, run),
            "datasheet_layout.rst": layout_text(reports, run),
        }
    except RunError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    for name, text in texts.items():
        (out / name).write_text(banner(run, args.reports) + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
