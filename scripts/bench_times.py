#!/usr/bin/env python3
import argparse
import pathlib
import sys


def bench_times(root):
    """Wall time of every simulation under a signoff output folder, from its deck to its log."""
    rows = []
    for log in sorted(pathlib.Path(root).rglob("run.log")):
        deck = log.with_name("run.sp")
        if not deck.exists():
            continue
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        rows.append((str(log.parent.relative_to(root)), max(seconds, 0.0)))
    return rows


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
