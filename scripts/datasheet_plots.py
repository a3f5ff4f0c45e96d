#!/usr/bin/env python3
import argparse
import pathlib
import statistics
import sys

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from datasheet_runs import (RunError, bench_runs, crossing, figure_at, load_config, read_values,  # noqa: E402
                            read_wrdata, sample_values)
from datasheet_tables import ENERGY_PARTS, MACRO_VIEW, STEPS, VIEWS  # noqa: E402
from macro_check import BITS_PER_SEARCH  # noqa: E402

WAVES_BENCH = "datasheet_waves"
LANES = [
    ("v(clk)", "CLK"),
    ("v(keyen)", "KEYEN"),
    ("v(mlrst)", "MLRST"),
    ("v(pre_n)", "PRE_N"),
    ("v(rmlout)", "RMLOUT"),
    ("v(latch)", "LATCH"),
    ("v(match_match)", "MATCH, match"),
    ("v(match)", "MATCH, miss"),
    ("v(ready)", "READY"),
]
WORDS = [("match", "v(xmatch.ml)", "v(xmatch.xsa_sn)", "v(mlout_match)"),
         ("one-bit miss", "v(xword.ml)", "v(xword.xsa_sn)", "v(mlout)")]


# WAVEFORMS OF THE DATASHEET BENCH
def load_waves(folder, corner):
    """Waveforms of one datasheet_waves run, times in ns from the CLK edge, and its events."""
    runs = bench_runs(folder, WAVES_BENCH)
    points = figure_at(runs, "wave_points", corner)
    waves = read_wrdata(pathlib.Path(folder) / "spec" / WAVES_BENCH / corner / "waves.txt", int(points))
    missing = [name for name in ["v(vdd)"] + [name for name, _ in LANES] + [node for word in WORDS for node in word[1:]]
               if name not in waves]
    if missing:
        raise RunError(f"{folder}: the waveforms lack {', '.join(missing)}")
    time = [t * 1e9 for t in waves["time"]]
    supply = waves["v(vdd)"][0]
    half = supply / 2

    def edge(name, rising, after):
        found = crossing(time, waves[name], half, rising, after)
        if found is None:
            raise RunError(f"{folder}: {name} never {'rises' if rising else 'falls'} after {after:.3f} ns")
        return found

    clock = edge("v(clk)", True, time[0])
    events = {"precharge": edge("v(pre_n)", False, clock)}
    events["evaluate"] = edge("v(pre_n)", True, events["precharge"])
    events["latch"] = edge("v(latch)", False, edge("v(latch)", True, events["evaluate"]))
    events["ready"] = edge("v(ready)", True, events["latch"])
    shifted = dict(waves, time=[value - clock for value in time])
    return shifted, {name: value - clock for name, value in events.items()}, supply


COLORS = ["#1f5fa8", "#c0392b", "#2e8b57", "#8e44ad", "#d4820a", "#5d6d7e", "#17a5b8"]


def save(figure, out):
    figure.savefig(out, dpi=100)
    pyplot.close(figure)


def timing_plot(folder, corner, label, out):
    waves, events, supply = load_waves(folder, corner)
    figure, axes = pyplot.subplots(figsize=(7.6, 5.2), layout="constrained")
    figure.suptitle(f"Search at {corner}, margin code 0\n{label}; {MACRO_VIEW}", fontsize=10)
    for index, (name, title) in enumerate(LANES):
        base = len(LANES) - 1 - index
        scaled = [base + 0.1 + 0.75 * value / supply for value in waves[name]]
        axes.plot(waves["time"], scaled, color=COLORS[1] if "MATCH" in title else COLORS[0], linewidth=1.2)
    axes.set_yticks([len(LANES) - 1 - index + 0.4 for index in range(len(LANES))], [title for _, title in LANES])
    marks = [("precharge", "PRE_N low"), ("evaluate", "evaluate"), ("latch", "LATCH closes"), ("ready", "READY")]
    for order, ((name, words), color) in enumerate(zip(marks, COLORS[2:])):
        axes.axvline(events[name], color=color, linestyle="--", linewidth=1)
        axes.text(events[name], len(LANES) + 0.1 + 0.35 * (order % 2), words, color=color, fontsize=8,
                  horizontalalignment="center")
    axes.set_xlim(-0.3, waves["time"][-1])
    axes.set_ylim(0, len(LANES) + 0.9)
    axes.set_xlabel(f"time from CLK rising (ns); each trace runs from 0 to VDD ({supply:.2f} V)")
    axes.grid(axis="x", color="#dddddd")
    save(figure, out)


def match_line_plot(folders, label, out):
    figure, grid = pyplot.subplots(len(folders), len(WORDS), figsize=(9, 1.2 + 1.9 * len(folders)),
                                   squeeze=False, sharex=True, layout="constrained")
    figure.suptitle(f"ML, SN and MLOUT of a matching word and a one-bit miss, margin code 0\n{label}; {MACRO_VIEW}",
                    fontsize=10)
    for row, (corner, folder) in enumerate(folders):
        waves, events, supply = load_waves(folder, corner)
        for column, (word, ml, sn, mlout) in enumerate(WORDS):
            axes = grid[row][column]
            for name, title, color in zip((ml, sn, mlout), ("ML", "SN", "MLOUT"), COLORS):
                axes.plot(waves["time"], waves[name], color=color, linewidth=1.2, label=title)
            for name in ("evaluate", "latch"):
                axes.axvline(events[name], color="#777777", linestyle="--", linewidth=1)
            axes.set_title(f"{word}, {corner}", fontsize=9)
            axes.set_xlim(-0.3, waves["time"][-1])
            axes.set_ylim(-0.05, 1.4)
            axes.set_ylabel("V")
            axes.grid(color="#dddddd")
            if row == len(folders) - 1:
                axes.set_xlabel("time from CLK rising (ns)")
    grid[0][0].legend(fontsize=8, loc="upper left")
    figure.text(0.01, 0.005, "Dashed lines: PRE_N rising (evaluate) and LATCH falling.", fontsize=8)
    save(figure, out)


# SIGN-OFF RUN
def spread_plot(macro, row, corners, run, out):
    lanes = [("detect bench", macro, "detect", "detect_spread", VIEWS["detect"]),
             ("row_detect bench", row, "row_detect", "row_detect_spread", VIEWS["row_detect"])]
    found = []
    for title, folder, bench, figure_row, view in lanes:
        runs = bench_runs(folder, bench)
        spread = {value[1]: value[0] for value in read_values(folder).get(figure_row, []) if value[3] == "sigma/mean"}
        found.append((title, view, {corner: sample_values(runs, "detect_ns", corner) for corner in corners}, spread))
    figure, grid = pyplot.subplots(len(corners), 1, figsize=(8.2, 1.2 + 1.5 * len(corners)), squeeze=False,
                                   layout="constrained")
    figure.suptitle(f"One-bit-miss detect time over the mismatch run, PRE_N rising to MLOUT rising\n{run}",
                    fontsize=10)
    for index, corner in enumerate(corners):
        axes = grid[index][0]
        labels = []
        for lane, (title, view, samples, spread) in enumerate(found):
            if corner not in spread:
                raise RunError(f"the run has no sigma/mean of {title} at {corner}")
            base = len(found) - 1 - lane
            times = [1000 * value for value in samples[corner]]
            axes.plot(times, [base] * len(times), "o", color=COLORS[lane], markersize=4)
            mean = statistics.fmean(times)
            axes.plot([mean, mean], [base - 0.35, base + 0.35], color="black", linewidth=2)
            labels.append(f"{title}\nsigma/mean {spread[corner]:.4f}")
        axes.set_yticks(list(range(len(found) - 1, -1, -1)), labels, fontsize=8)
        axes.set_ylim(-0.6, len(found) - 0.4)
        axes.set_title(corner, fontsize=9)
        axes.grid(axis="x", color="#dddddd")
    grid[-1][0].set_xlabel("detect time (ps)")
    figure.text(0.01, 0.005, f"Dots: the {len(found[0][2][corners[0]])} samples at each corner; bar: their mean. "
                f"detect bench: {VIEWS['detect']}; row_detect bench: {VIEWS['row_detect']}.", fontsize=7)
    save(figure, out)


def stacked_bars(axes, corners, parts, limits):
    """One bar per corner of parts stacked left to right, with dashed limit lines."""
    totals = [sum(values[index] for _, values in parts) for index in range(len(corners))]
    positions = list(range(len(corners) - 1, -1, -1))
    start = [0.0] * len(corners)
    for (name, values), color in zip(parts, COLORS):
        axes.barh(positions, values, left=start, height=0.6, color=color, edgecolor="white", label=name)
        start = [left + value for left, value in zip(start, values)]
    axes.set_yticks(positions, corners)
    for value, words in limits:
        axes.axvline(value, color="black", linestyle="--", linewidth=1, label=words)
    axes.set_xlim(0, max(totals + [value for value, _ in limits]) * 1.25)
    axes.grid(axis="x", color="#dddddd")
    return totals


def steps_plot(macro, config, run, out):
    corners = [corner["name"] for corner in config["corner"]]
    runs = bench_runs(macro, "cycle")
    parts = [(label.split(",")[0], [figure_at(runs, f"step_{name}_ps", corner) / 1000 for corner in corners])
             for name, label in STEPS]
    cycles = [figure_at(runs, "search_cycle_ns", corner) for corner in corners]
    rows = {row["name"]: row for row in config["spec"]}
    limits = [(rows[name]["max"], f"{name} limit {rows[name]['max']:g} ns")
              for name in ("search_cycle", "search_cycle_stretch") if name in rows]
    figure, axes = pyplot.subplots(figsize=(8.2, 2.6 + 0.6 * len(corners)), layout="constrained")
    figure.suptitle(f"Search cycle by step, margin code 0\ncycle bench, {run}; {VIEWS['cycle']}", fontsize=10)
    stacked_bars(axes, corners, parts, limits)
    for index, cycle in enumerate(cycles):
        base = len(corners) - 1 - index
        axes.plot([cycle, cycle], [base - 0.4, base + 0.4], color="black", linewidth=2.5)
    axes.set_xlabel("time from CLK rising (ns); black bar: CLK rising to READY rising, steps at their worst")
    figure.legend(fontsize=7, ncol=4, loc="outside lower center")
    save(figure, out)


def energy_plot(macro, config, run, out):
    runs = bench_runs(macro, "energy")
    corners = [corner["name"] for corner in config["corner"] if (corner["name"], None) in runs]
    if not corners:
        raise RunError("the energy bench has no run at a corner of the configuration")
    names = [figure for figure, _ in ENERGY_PARTS[:3]]
    parts = [(title, [figure_at(runs, name, corner) for corner in corners])
             for name, title in zip(names, ("key path", "array", "control"))]
    totals = [figure_at(runs, "total_fj_per_search", corner) for corner in corners]
    rows = {row["name"]: row for row in config["spec"]}
    per_bit = rows["energy"]["max"]
    figure, axes = pyplot.subplots(figsize=(8.2, 2.2 + 0.6 * len(corners)), layout="constrained")
    figure.suptitle(f"Energy per search by supply branch, costliest search\nenergy bench, {run}; {VIEWS['energy']}",
                    fontsize=10)
    stacked_bars(axes, corners, parts,
                 [(per_bit * BITS_PER_SEARCH, f"limit {per_bit:g} fJ per bit x {BITS_PER_SEARCH} bits")])
    for index, total in enumerate(totals):
        base = len(corners) - 1 - index
        bit = figure_at(runs, "energy_fj_per_bit", corners[index])
        axes.text(total * 1.01, base, f"{total:.0f} fJ, {bit:.1f} fJ per bit", fontsize=8, verticalalignment="center")
    axes.set_xlabel("energy per search (fJ)")
    figure.legend(fontsize=7, ncol=4, loc="outside lower center")
    save(figure, out)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots")
    commands = parser.add_subparsers(dest="command", required=True)
    timing = commands.add_parser("timing", help="search timing diagram from a datasheet_waves run")
    timing.add_argument("--waves", nargs=2, required=True, metavar=("CORNER", "FOLDER"))
    match_line = commands.add_parser("ml", help="ML, SN and MLOUT from datasheet_waves runs")
    match_line.add_argument("--waves", nargs=2, action="append", required=True, metavar=("CORNER", "FOLDER"))
    for command in (timing, match_line):
        command.add_argument("--label", required=True, help="the run that made the waveforms")
    spread = commands.add_parser("spread", help="detect time over the mismatch samples of a sign-off run")
    spread.add_argument("--row", required=True, help="the ml_row report folder of the run")
    steps = commands.add_parser("steps", help="search cycle by step from a sign-off run")
    energy = commands.add_parser("energy", help="energy by part from a sign-off run")
    for command in (spread, steps, energy):
        command.add_argument("--macro", required=True, help="the wicketmatch report folder of the run")
        command.add_argument("--config", required=True)
        command.add_argument("--run", required=True, help="the run, as the datasheet names it")
    for command in (timing, match_line, spread, steps, energy):
        command.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        if args.command == "timing":
            timing_plot(args.waves[1], args.waves[0], args.label, args.out)
        elif args.command == "ml":
            match_line_plot(args.waves, args.label, args.out)
        else:
            config = load_config(args.config)
            if args.command == "spread":
                spread_plot(args.macro, args.row, [corner["name"] for corner in config["corner"]], args.run, args.out)
            elif args.command == "steps":
                steps_plot(args.macro, config, args.run, args.out)
            else:
                energy_plot(args.macro, config, args.run, args.out)
    except (RunError, KeyError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
