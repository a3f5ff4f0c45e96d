#!/usr/bin/env python3
import argparse
import pathlib
import sys


def bench_times(root):
    """Wall time of every bench run under a signoff output folder, from its deck to its log."""
    rows = []
    root = pathlib.Path(root)

    # DECKS AND COMMAND BENCHES
    # A command bench has no deck of its own, and its command line is written as it starts.
    for log_name, start_name in (("run.log", "run.sp"), ("command.log", "command.log.cmd")):
        for log in root.rglob(log_name):
            start = log.with_name(start_name)
            if not start.exists():
                continue
            seconds = log.stat().st_mtime - start.stat().st_mtime
            rows.append((str(log.parent.relative_to(root)), max(seconds, 0.0)))
    return sorted(rows)


def main():
    parser = argparse.ArgumentParser(description="list the run time of each bench run")
    parser.add_argument("root")
    args = parser.parse_args()
    rows = bench_times(args.root)
    if not rows:
        print(f"bench_times: no bench run under {args.root}", file=sys.stderr)
        return 1
    width = max(len(name) for name, _ in rows)
    for name, seconds in rows:
        print(f"{name:<{width}}  {seconds:8.1f} s")
    print(f"{'total':<{width}}  {sum(s for _, s in rows):8.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
