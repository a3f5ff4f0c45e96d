#!/usr/bin/env python3
import argparse
import pathlib
import sys
import tomllib

HEADER = """Crossings
=========

This file is written by ``make crossings`` (scripts/crossings_report.py) from the runs
it makes. Each block's shortest bench is run once, without mismatch, at the corners
below, which cross the specification's supply, temperature and process ranges and set
the resistor and capacitor corners against the MOS corners. Where a bench holds a data
row (ml_row), that row is the extracted drawn row; every other block is schematic, and
each run's last line names the blocks that it simulated from the schematic. The configuration is crossings/wicketmatch_crossings.toml,
which adds these corners to the sign-off configuration. The runs are outside CI.

"""


def corner_table(config):
    corners = tomllib.loads(pathlib.Path(config).read_text()).get("corner", [])
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - MOS",
             "     - VDD (V)", "     - Temperature (C)", "     - Resistors and capacitors"]
    for corner in corners:
        lines += [f"   * - {corner['name']}", f"     - {corner['process']}", f"     - {corner['vdd']}",
                  f"     - {corner['temp']}", f"     - {corner.get('res', 'typical')}"]
    return [corner["name"] for corner in corners], "\n".join(lines) + "\n"


def section(name, folder):
    log = folder / f"{name}.log"
    status = folder / f"{name}.status"
    if not log.exists() or not status.exists():
        raise FileNotFoundError(f"no run of {name} under {folder}")
    code = status.read_text().strip()
    title = f"{name} (signoff sim exit status {code})"
    body = "\n".join("   " + line for line in log.read_text().splitlines() if line.strip())
    return f"{title}\n{'-' * len(title)}\n\n::\n\n{body}\n\n"


def main():
    parser = argparse.ArgumentParser(description="write doc/crossings.rst from the crossing runs")
    parser.add_argument("config")
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--command", required=True, help="the command line that made each run")
    parser.add_argument("--extra", nargs=2, action="append", default=[], metavar=("NAME", "COMMAND"),
                        help="a further run, NAME.log and NAME.status in the folder, made by COMMAND")
    args = parser.parse_args()
    folder = pathlib.Path(args.folder)
    try:
        names, table = corner_table(args.config)
        text = HEADER + table + f"\nEach corner was run as ``{args.command}``.\n\n"
        if not names:
            raise KeyError("the configuration has no corner")
        text += "".join(section(name, folder) for name in names)
        for name, command in args.extra:
            text += f"Further run {name}, made as ``{command}``.\n\n" + section(name, folder)
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings_report: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
