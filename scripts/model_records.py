#!/usr/bin/env python3
import argparse
import pathlib
import random
import statistics
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_blocks  # noqa: E402
import model_compare  # noqa: E402
import model_schedule  # noqa: E402
import stimulus  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "wicketmatch_model.sv", ROOT / "benches" / "model_tb.sv"]
SEED = 20261222
SEARCHES = 1000
REWRITE_EVERY = 25
SETUP_NS = 0.3
CLOCK_HIGH_NS = 0.5
WRITE_SLOT_NS = 1.0
PERIOD_FACTOR = 1.1
PERIOD_MARGIN_NS = 0.3


def random_word(rng):
    """MSB-first content: 0 and 1 most often, some X and a rare invalid bit."""
    return "".join(rng.choices("01XI", weights=[40, 40, 18, 2])[0] for _ in range(stimulus.BITS))


def random_key(rng, contents):
    """A third of the keys take a stored word (X bits at random), a third miss it by one bit,
    the rest are random."""
    kind = rng.randrange(3)
    if kind == 2:
        return "".join(rng.choice("01") for _ in range(stimulus.BITS))
    word = rng.choice(contents)
    key = [c if c in "01" else rng.choice("01") for c in word]
    if kind == 1:
        bit = rng.randrange(stimulus.BITS)
        key[bit] = "1" if key[bit] == "0" else "0"
    return "".join(key)


def pins(content):
    data = sum(1 << bit for bit, c in enumerate(stimulus.bits_lsb_first(content)) if c in "1I")
    mask = sum(1 << bit for bit, c in enumerate(stimulus.bits_lsb_first(content)) if c in "01")
    return data, mask


def line(time_ns, clk, key, pm, lm, we=0, wl=0, wd=0, wm=0):
    return f"{time_ns * 1000:.3f} {clk} {key:04x} {pm:02b} {lm:02b} {we} {wl:02x} {wd:04x} {wm:04x}"


def random_run(params, rng, count=SEARCHES):
    """Pin schedule and the searches' codes and expected MATCH: every word written first,
    then searches at random codes, one word rewritten every 25 searches. Each CLK edge
    comes 1.1 times the code's cycle plus 0.3 ns after the last."""
    contents = [random_word(rng) for _ in range(stimulus.WORDS)]
    lines, searches = [], []
    time = 0.1
    for word, content in enumerate(contents):
        data, mask = pins(content)
        lines += [line(time, 0, 0, 0, 0, 0, 1 << word, data, mask), line(time + 0.02, 0, 0, 0, 0, 1, 1 << word, data, mask),
                  line(time + 0.07, 0, 0, 0, 0, 0, 1 << word, data, mask), line(time + 0.09, 0, 0, 0, 0)]
        time += 0.1
    time = 1.0
    for number in range(count):
        if number and number % REWRITE_EVERY == 0:
            word = rng.randrange(stimulus.WORDS)
            contents[word] = random_word(rng)
            data, mask = pins(contents[word])
            key, pm, lm = searches[-1]["key"], searches[-1]["pm"], searches[-1]["lm"]
            lines += [line(time, 0, key, pm, lm, 0, 1 << word, data, mask),
                      line(time + 0.2, 0, key, pm, lm, 1, 1 << word, data, mask),
                      line(time + 0.7, 0, key, pm, lm, 0, 1 << word, data, mask), line(time + 0.9, 0, key, pm, lm)]
            time += WRITE_SLOT_NS
        key_text = random_key(rng, contents)
        key, pm, lm = int(key_text, 2), rng.randrange(4), rng.randrange(4)
        clock = time + SETUP_NS
        lines += [line(time, 0, key, pm, lm), line(clock, 1, key, pm, lm), line(clock + CLOCK_HIGH_NS, 0, key, pm, lm)]
        expected = [int(stimulus.word_matches(contents[w], key_text)) for w in range(stimulus.WORDS)]
        searches.append({"key": key, "pm": pm, "lm": lm, "expected": expected, "clock_ns": clock})
        cycle = model_schedule.code_cycle_ns(params, pm, lm)
        time = clock + PERIOD_FACTOR * cycle + PERIOD_MARGIN_NS - SETUP_NS
    lines.append(line(time + 1.0, 0, searches[-1]["key"], searches[-1]["pm"], searches[-1]["lm"]))
    return lines, searches


def run_model(directory, parameter_file, schedule):
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "records.schedule").write_text("\n".join(schedule) + "\n")
    subprocess.run(["iverilog", "-g2012", "-o", "records.vvp"] + [str(s) for s in SOURCES], cwd=directory,
                   check=True)
    result = subprocess.run(["vvp", "-n", "records.vvp", f"+params={parameter_file.resolve()}",
                             "+schedule=records.schedule"], cwd=directory, capture_output=True, text=True)
    (directory / "records.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise model_compare.LogError(f"the model stopped with exit {result.returncode}")
    return model_compare.parse_model_log(result.stdout)


def summarise(planned, found, flags):
    """Figures of one corner's record. Searches the model did not make count as failures."""
    record = dict(flags)
    record["planned"] = len(planned)
    record["missing"] = len(planned) - len(found)
    record["match_errors"] = sum(1 for want, got in zip(planned, found)
                                 for word in range(stimulus.WORDS) if str(want["expected"][word]) != got["match"][word])
    energies = sorted(s["energy_j"] * 1e15 for s in found)
    if energies:
        tenths = statistics.quantiles(energies, n=10) if len(energies) > 1 else [energies[0]] * 9
        record["energy_fj"] = (energies[0], tenths[0], statistics.median(energies), statistics.fmean(energies),
                               tenths[-1], energies[-1])
    else:
        record["energy_fj"] = None
    cycles = {}
    for want, got in zip(planned, found):
        cycles.setdefault((want["pm"], want["lm"]), []).append((got["access_ns"], got["cycle_ns"]))
    record["codes"] = {code: (max(a for a, _ in values), max(c for _, c in values), len(values))
                       for code, values in cycles.items()}
    return record


def corner_record(build, corner, work):
    """Parameter file of the corner's model bench run, its source line and its record, or
    the reason there is none."""
    parameter_file = build / "spec" / "model" / corner / "model.params"
    if not parameter_file.exists():
        return None, None, f"the model bench at {corner} wrote no parameter file"
    try:
        params = model_blocks.read_parameters(parameter_file)
        schedule, planned = random_run(params, random.Random(SEED))
        found, flags = run_model(work / corner, parameter_file, schedule)
    except (model_blocks.ParameterError, model_compare.LogError, subprocess.CalledProcessError, OSError) as error:
        return model_blocks.source_line(parameter_file), None, str(error)
    return model_blocks.source_line(parameter_file), summarise(planned, found, flags), None


def table(rows):
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    rule = "  ".join("=" * w for w in widths)
    text = [rule, "  ".join(c.ljust(w) for c, w in zip(rows[0], widths)).rstrip(), rule]
    text += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(text + [rule])


def render(corners, results, command, status):
    out = ["Model records", "=============", "",
           f"Generated by scripts/model_records.py (``make model-records``), which runs {SEARCHES} random searches",
           "of the real-number model at each corner from the parameter file that the model bench wrote",
           f"in ``{command}``. Every figure here comes from the model, not from a transistor",
           f"simulation. The searches are seeded ({SEED}): a third of the keys take a stored word, a third",
           "miss one by a single bit and the rest are random, the margin codes are random, one word is",
           f"rewritten every {REWRITE_EVERY} searches and each CLK edge comes 1.1 times the code's cycle plus",
           "0.3 ns after the last.", "", "Parameter files", "---------------", "",
           f"The model bench run exited with status {status} (0 when every row it judges is met).", ""]
    for corner in corners:
        source, _, failure = results[corner]
        out.append(f"- {corner}: {source or 'none'}" + (f". Failed: {failure}." if failure else ""))
    out += ["", "Failures", "--------", "",
            "A match error is a word whose MATCH differs from the ternary compare. A late detect is a miss",
            "detected after LATCH (stored as a match), a late precharge a match still precharging when",
            "PRE_N rises (MATCH unknown).", ""]
    rows = [["Corner", "Searches", "Not made", "Match errors", "Late detects", "Late precharges",
             "Ignored CLK edges"]]
    for corner in corners:
        _, record, failure = results[corner]
        if record is None:
            rows.append([corner, "failed", "-", "-", "-", "-", "-"])
        else:
            rows.append([corner, str(record["searches"]), str(record["missing"]), str(record["match_errors"]),
                         str(record["late_detects"]), str(record["late_precharges"]), str(record["ignored_clocks"])])
    out += [table(rows), "", "Energy per search", "-----------------", "",
            "Energy drawn from VDD per search, in fJ, over the searches that the model made, with the",
            "10th and 90th percentiles.", ""]
    rows = [["Corner", "Least", "10 %", "Median", "Mean", "90 %", "Most", "Mean per bit"]]
    for corner in corners:
        _, record, _ = results[corner]
        if record is None or record["energy_fj"] is None:
            rows.append([corner] + ["-"] * 7)
        else:
            mean = record["energy_fj"][3]
            rows.append([corner] + [f"{value:.0f}" for value in record["energy_fj"]]
                        + [f"{mean / stimulus.BITS / stimulus.WORDS:.1f}"])
    out += [table(rows), "", "Cycle by margin code", "--------------------", "",
            "The longest access (CLK to LATCH falling) and cycle (CLK to READY) at each PM/LM pair, in ns.", ""]
    rows = [["PM/LM"] + [f"{corner} access" for corner in corners] + [f"{corner} cycle" for corner in corners]]
    for pm in range(4):
        for lm in range(4):
            row = [f"{pm}/{lm}"]
            for index in (0, 1):
                for corner in corners:
                    _, record, _ = results[corner]
                    entry = record["codes"].get((pm, lm)) if record else None
                    row.append(f"{entry[index]:.3f}" if entry else "-")
            rows.append(row)
    out += [table(rows), ""]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="random searches of the model at each corner")
    parser.add_argument("build", help="signoff sim output folder of the model bench runs")
    parser.add_argument("output")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--command", required=True, help="the command that made the runs, for the record")
    parser.add_argument("--status", type=int, required=True, help="that command's exit status")
    args = parser.parse_args()
    build = pathlib.Path(args.build)
    results = {corner: corner_record(build, corner, build / "records") for corner in args.corners}
    pathlib.Path(args.output).write_text(render(args.corners, results, args.command, args.status))
    failed = [corner for corner, (_, _, failure) in results.items() if failure]
    for corner in failed:
        print(f"model_records: {corner}: {results[corner][2]}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
