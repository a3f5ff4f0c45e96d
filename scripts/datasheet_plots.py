#!/usr/bin/env python3
import argparse
import pathlib
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from datasheet_runs import (RunError, bench_runs, crossing, figure_at, load_config, read_values,  # noqa: E402
                            read_wrdata, sample_values)
from datasheet_tables import ENERGY_PARTS, MACRO_VIEW, STEPS, VIEWS  # noqa: E402
from macro_check import BITS_PER_SEARCH  # noqa: E402
from plot_mvg import COLORS, Axes, Canvas, PlotError  # noqa: E402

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


def timing_plot(folder, corner, label, out):
    waves, events, supply = load_waves(folder, corner)
    canvas = Canvas(760, 520)
    canvas.title(f"Search at {corner}, margin code 0", f"{label}; {MACRO_VIEW}")
    start, stop = -0.3, waves["time"][-1]
    lane, top = 40, 70
    axes = Axes(canvas, (120, top, 610, lane * len(LANES)), (start, stop), (0, len(LANES)),
                xlabel="time from CLK rising (ns)", yticks=False)
    for index, (name, title) in enumerate(LANES):
        base = len(LANES) - 1 - index
        scaled = [base + 0.1 + 0.75 * value / supply for value in waves[name]]
        axes.plot(waves["time"], scaled, COLORS[0] if "MATCH" not in title else COLORS[1])
        canvas.text(112, axes.y(base + 0.4), title, size=11, anchor="end")
    marks = [("precharge", "PRE_N low"), ("evaluate", "evaluate"), ("latch", "LATCH closes"), ("ready", "READY")]
    for (name, words), color in zip(marks, COLORS[2:]):
        axes.vline(events[name], color)
        canvas.text(axes.x(events[name]), top - 4 - 12 * (marks.index((name, words)) % 2), words, size=10,
                    anchor="middle", color=color)
    canvas.text(120, top + lane * len(LANES) + 56,
                f"Each trace runs from 0 to VDD ({supply:.2f} V). MATCH of a matching word and of a one-bit miss, "
                "each latch started at the other result.", size=10)
    canvas.write_png(out)


def match_line_plot(folders, label, out):
    canvas = Canvas(900, 270 + 190 * (len(folders) - 1))
    canvas.title("ML, SN and MLOUT of a matching word and a one-bit miss, margin code 0",
                 f"{label}; {MACRO_VIEW}")
    for row, (corner, folder) in enumerate(folders):
        waves, events, supply = load_waves(folder, corner)
        stop = waves["time"][-1]
        for column, (word, ml, sn, mlout) in enumerate(WORDS):
            axes = Axes(canvas, (60 + 440 * column, 70 + 190 * row, 370, 140), (-0.3, stop), (-0.05, 1.4),
                        xlabel="time from CLK rising (ns)" if row == len(folders) - 1 else "",
                        ylabel="V", title=f"{word}, {corner}")
            for (name, _), color in zip([(ml, "ML"), (sn, "SN"), (mlout, "MLOUT")], COLORS):
                axes.plot(waves["time"], waves[name], color)
            axes.vline(events["evaluate"], "#777777")
            axes.vline(events["latch"], "#777777")
            if row == 0 and column == 0:
                axes.legend([("ML", COLORS[0]), ("SN", COLORS[1]), ("MLOUT", COLORS[2])], y=axes.top + 14)
    canvas.text(60, canvas.height - 10, "Dashed lines: PRE_N rising (evaluate) and LATCH falling.", size=10)
    canvas.write_png(out)


# SIGN-OFF RUN
def spread_plot(macro, row, corners, run, out):
    lanes = [("detect bench", macro, "detect", "detect_spread", VIEWS["detect"]),
             ("row_detect bench", row, "row_detect", "row_detect_spread", VIEWS["row_detect"])]
    found = []
    for title, folder, bench, figure_row, view in lanes:
        runs = bench_runs(folder, bench)
        spread = {value[1]: value[0] for value in read_values(folder).get(figure_row, []) if value[3] == "sigma/mean"}
        found.append((title, view, {corner: sample_values(runs, "detect_ns", corner) for corner in corners}, spread))
    canvas = Canvas(820, 100 + 150 * len(corners))
    canvas.title("One-bit-miss detect time over the mismatch run, PRE_N rising to MLOUT rising", run)
    for index, corner in enumerate(corners):
        times = [1000 * value for _, _, samples, _ in found for value in samples[corner]]
        low, high = min(times), max(times)
        margin = 0.08 * (high - low) + 1
        axes = Axes(canvas, (200, 70 + 150 * index, 590, 90), (low - margin, high + margin), (0, len(lanes)),
                    xlabel="detect time (ps)", yticks=False, title=corner)
        for lane, (title, view, samples, spread) in enumerate(found):
            base = len(lanes) - 1 - lane + 0.5
            for value in samples[corner]:
                axes.canvas.circle(axes.x(1000 * value), axes.y(base), 3, COLORS[lane])
            mean = 1000 * statistics.fmean(samples[corner])
            axes.plot([mean, mean], [base - 0.35, base + 0.35], "black", 2)
            if corner not in spread:
                raise RunError(f"the run has no sigma/mean of {title} at {corner}")
            canvas.text(192, axes.y(base) - 2, title, size=11, anchor="end")
            canvas.text(192, axes.y(base) + 12, f"sigma/mean {spread[corner]:.4f}", size=10, anchor="end",
                        color="#333333")
    canvas.text(20, canvas.height - 22, f"Dots: the {len(found[0][2][corners[0]])} samples at each corner; "
                "bar: their mean; sigma/mean as the sign-off run gives it.", size=10)
    canvas.text(20, canvas.height - 8, f"detect bench: {VIEWS['detect']}; row_detect bench: {VIEWS['row_detect']}.",
                size=10)
    canvas.write_png(out)


def stacked_bars(canvas, box, corners, parts, xlabel, limits):
    """One bar per corner of parts stacked left to right, with dashed limit lines."""
    totals = [sum(values[index] for _, values in parts) for index in range(len(corners))]
    high = max(totals + [value for value, _ in limits]) * 1.2
    axes = Axes(canvas, box, (0, high), (0, len(corners)), xlabel=xlabel, yticks=False)
    for index, corner in enumerate(corners):
        base = len(corners) - 1 - index
        start = 0.0
        for (_, values), color in zip(parts, COLORS):
            canvas.rectangle(axes.x(start), axes.y(base + 0.8), axes.x(start + values[index]), axes.y(base + 0.2),
                             color, "white")
            start += values[index]
        canvas.text(box[0] - 8, axes.y(base + 0.5) + 4, corner, size=11, anchor="end")
    for order, (value, words) in enumerate(limits):
        axes.vline(value, "black")
        canvas.text(axes.x(value) + 3, box[1] - 4 - 12 * order, words, size=10)
    return axes, totals


def steps_plot(macro, config, run, out):
    corners = [corner["name"] for corner in config["corner"]]
    runs = bench_runs(macro, "cycle")
    parts = [(name, [figure_at(runs, f"step_{name}_ps", corner) / 1000 for corner in corners]) for name, _ in STEPS]
    cycles = [figure_at(runs, "search_cycle_ns", corner) for corner in corners]
    rows = {row["name"]: row for row in config["spec"]}
    limits = [(rows[name]["max"], f"{name} limit {rows[name]['max']:g} ns")
              for name in ("search_cycle", "search_cycle_stretch") if name in rows]
    canvas = Canvas(820, 200 + 60 * len(corners))
    canvas.title("Search cycle by step, margin code 0", f"cycle bench, {run}; {VIEWS['cycle']}")
    axes, _ = stacked_bars(canvas, (140, 80, 650, 60 * len(corners)), corners, parts,
                           "time from CLK rising (ns)", limits)
    for index, cycle in enumerate(cycles):
        base = len(corners) - 1 - index
        axes.plot([cycle, cycle], [base + 0.1, base + 0.9], "black", 2.5)
    legend = [(label.split(",")[0], color) for (_, label), color in zip(STEPS, COLORS)]
    axes.legend(legend[:4], x=140, y=axes.top + axes.height + 72)
    axes.legend(legend[4:], x=140, y=axes.top + axes.height + 90)
    canvas.text(140, canvas.height - 12, "Each step is its worst over the bench's searches; the black bar marks "
                "the measured search cycle, CLK rising to READY rising.", size=10)
    canvas.write_png(out)


def energy_plot(macro, config, run, out):
    runs = bench_runs(macro, "energy")
    corners = [corner["name"] for corner in config["corner"] if (corner["name"], None) in runs]
    if not corners:
        raise RunError("the energy bench has no run at a corner of the configuration")
    names = [figure for figure, _ in ENERGY_PARTS[:3]]
    parts = [(name, [figure_at(runs, name, corner) for corner in corners]) for name in names]
    totals = [figure_at(runs, "total_fj_per_search", corner) for corner in corners]
    rows = {row["name"]: row for row in config["spec"]}
    per_bit = rows["energy"]["max"]
    canvas = Canvas(820, 160 + 60 * len(corners))
    canvas.title("Energy per search by supply branch, costliest search", f"energy bench, {run}; {VIEWS['energy']}")
    axes, _ = stacked_bars(canvas, (140, 70, 650, 60 * len(corners)), corners, parts, "energy per search (fJ)",
                           [(per_bit * BITS_PER_SEARCH, f"limit {per_bit:g} fJ per bit x {BITS_PER_SEARCH} bits")])
    for index, total in enumerate(totals):
        base = len(corners) - 1 - index
        bit = figure_at(runs, "energy_fj_per_bit", corners[index])
        canvas.text(axes.x(total) + 6, axes.y(base + 0.5) + 4, f"{total:.0f} fJ, {bit:.1f} fJ per bit", size=10)
    axes.legend([("key path", COLORS[0]), ("array", COLORS[1]), ("control", COLORS[2])], x=140,
                y=axes.top + axes.height + 64)
    canvas.write_png(out)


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
    except (RunError, PlotError, KeyError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
