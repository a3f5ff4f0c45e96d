#!/usr/bin/env python3
import argparse
import pathlib
import random
import sys

WORDS = 8
BITS = 16
MISS_COUNTS = (1, 2, 3, 4, 6, 8, 16)
KEY = "0101010101010101"
RANDOM_SEED = 20261222
RANDOM_SEARCHES = 8
RANDOM_PERIOD_NS = 3.4
RANDOM_X_SHARE = 0.25
CORNER = "typ_1p20V_27C"
CONFIG = "build/energy_cases/energy_cases.toml"

# Figures copied into the records, in this order
RECORD_FIGURES = [
    ("total_fj_per_search", "total (fJ per search)"),
    ("energy_fj_per_bit", "total (fJ per bit)"),
    ("key_fj_per_search", "key path (fJ per search)"),
    ("array_fj_per_search", "array (fJ per search)"),
    ("control_fj_per_search", "control (fJ per search)"),
    ("array_fj_per_data_row", "array per data row (fJ)"),
    ("row0_conduct_ps", "row 0 P1 conducting (ps)"),
    ("row7_conduct_ps", "row 7 P1 conducting (ps)"),
    ("search_cycle_ns", "search cycle (ns)"),
    ("errors", "errors"),
]


def generated_note(name):
    return f"# Written by scripts/energy_cases.py ({name}); edit the script, not this file.\n"


def miss_word(row, misses):
    """k invalid cells, which miss every key, and X elsewhere: a k-bit miss against a key and
    its complement alike. Rows place their misses at different columns."""
    cells = ["X"] * BITS
    for index in range(misses):
        cells[(row + (index * BITS) // misses) % BITS] = "I"
    return "".join(cells)


def miss_pattern(misses):
    lines = [generated_note("patterns"),
             f"# Every column toggles and every data row misses {misses} bit{'s' if misses > 1 else ''}.\n",
             "clocking ready\n", "period 3.8\n", "codes 0 0\n"]
    lines += [f"preset {row} {miss_word(row, misses)}\n" for row in range(WORDS)]
    complement = "".join("1" if bit == "0" else "0" for bit in KEY)
    lines += [f"search {KEY}         # settles the search lines, outside the energy window\n",
              f"search {complement}\n", f"search {KEY}\n"]
    return "".join(lines)


def random_pattern():
    draw = random.Random(RANDOM_SEED)
    lines = [generated_note("patterns"),
             f"# Random words and a random key each search, seed {RANDOM_SEED}, on a fixed clock.\n",
             f"period {RANDOM_PERIOD_NS}\n", "codes 0 0\n"]
    for row in range(WORDS):
        word = "".join("X" if draw.random() < RANDOM_X_SHARE else draw.choice("01") for _ in range(BITS))
        lines.append(f"preset {row} {word}\n")
    for _ in range(RANDOM_SEARCHES):
        lines.append(f"search {''.join(draw.choice('01') for _ in range(BITS))}\n")
    return "".join(lines)


def cases():
    return [f"energy_miss{k}" for k in MISS_COUNTS] + ["energy_random"]


def list_cases(kind):
    return [case for case in cases() if (case == "energy_random") == (kind == "random")]


def write_patterns(folder):
    folder = pathlib.Path(folder)
    for misses in MISS_COUNTS:
        (folder / f"energy_miss{misses}.pattern").write_text(miss_pattern(misses))
    (folder / "energy_random.pattern").write_text(random_pattern())


def deck(case):
    """A deck in build/energy_cases, two folders below the project's root."""
    clock = ".include ../../benches/ready_clock.inc\n" if case != "energy_random" else ""
    return (f"Wicketmatch Sense: energy of {case}, written by scripts/energy_cases.py\n"
            ".param vlogic={vdd}\nvdd vdd 0 {vdd}\n"
            ".include ../../benches/macro_dut.inc\n"
            f".include ../stimulus/{case}.inc\n{clock}"
            ".include ../../benches/energy_saves.inc\n.end\n")


def write_decks(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    config = ['include = "signoff/wicketmatch.toml"', 'name = "wicketmatch_energy_cases"', ""]
    for case in cases():
        (folder / f"{case}.sp").write_text(deck(case))
        config += ["[[bench]]", f'name = "{case}"', f'deck = "{folder}/{case}.sp"',
                   f'post = "python3 scripts/macro_check.py tests/cases/{case}.pattern --energy"',
                   "minutes = 20", ""]
    (folder / "energy_cases.toml").write_text("\n".join(config))


def figures(log):
    values = {}
    for line in pathlib.Path(log).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                pass
    return values


MISS_INTRO = """Energy by miss count
====================

This file is written by ``make energy-misses`` (scripts/energy_cases.py) from the runs that it
makes. Every key bit toggles at every search, the searches are clocked from READY, and every data
row is a k-bit miss against both keys (k invalid cells, X elsewhere). The energy row is held on the
costliest k. Data rows are the extracted drawn row, the rest is schematic. The runs are outside CI.
"""

RANDOM_INTRO = f"""Energy of random searches
=========================

This file is written by ``make energy-random`` (scripts/energy_cases.py) from the run that it
makes. The words are random (0 and 1, and X with a probability of {RANDOM_X_SHARE}), and each search
has a random key (seed {RANDOM_SEED}), on a {RANDOM_PERIOD_NS} ns clock without the key toggle of the
energy row's bench. It gives the datasheet's typical search energy and gates nothing. Data rows
are the extracted drawn row, the rest is schematic. The run is outside CI.
"""


def report(runs, output, cases_run, commit, command, status, changed=()):
    """An energy record from the post logs of the runs under runs/spec/CASE/CORNER. A case
    without a log is recorded as missing, and the exit status is then 1."""
    rows = []
    for case in cases_run:
        log = pathlib.Path(runs) / "spec" / case / CORNER / "post.log"
        rows.append((case, figures(log) if log.exists() else None))
    misses = [(case, values) for case, values in rows if case.startswith("energy_miss") and values]
    text = [MISS_INTRO if misses else RANDOM_INTRO,
            f"The runs are at {CORNER} on the circuits of commit {commit}, made as",
            f"``{command}`` (signoff sim exit status {status}).", ""]
    if changed:
        text += ["The working tree had uncommitted changes to " + ", ".join(changed) + " when the runs were made.", ""]
    if misses:
        costliest = max(misses, key=lambda item: item[1].get("total_fj_per_search", 0.0))[0]
        text += [f"The costliest miss count in these runs is {costliest.removeprefix('energy_miss')}.", ""]
    text += [".. list-table::", "   :header-rows: 1", "", "   * - Case"]
    text += [f"     - {label}" for _, label in RECORD_FIGURES]
    for case, values in rows:
        text.append(f"   * - {case}")
        for name, _ in RECORD_FIGURES:
            value = "no run" if values is None else values.get(name, "missing")
            text.append(f"     - {value:.4g}" if isinstance(value, float) else f"     - {value}")
    pathlib.Path(output).write_text("\n".join(text) + "\n")
    return 0 if all(values for _, values in rows) else 1


def main():
    parser = argparse.ArgumentParser(description="energy patterns by miss count, their decks and their record")
    sub = parser.add_subparsers(dest="step", required=True)
    sub.add_parser("patterns").add_argument("folder")
    sub.add_parser("decks").add_argument("folder")
    sub.add_parser("list").add_argument("kind", choices=["misses", "random"])
    records = sub.add_parser("report")
    records.add_argument("runs")
    records.add_argument("output")
    records.add_argument("--cases", nargs="+", required=True)
    records.add_argument("--commit", required=True)
    records.add_argument("--command", required=True)
    records.add_argument("--status", required=True)
    records.add_argument("--changed", nargs="*", default=[], help="files with uncommitted changes")
    args = parser.parse_args()
    try:
        if args.step == "patterns":
            write_patterns(args.folder)
        elif args.step == "decks":
            write_decks(args.folder)
        elif args.step == "list":
            print(" ".join(list_cases(args.kind)))
        else:
            return report(args.runs, args.output, args.cases, args.commit, args.command, args.status, args.changed)
    except OSError as error:
        print(f"energy_cases: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
