#!/usr/bin/env python3
import argparse
import os
import pathlib
import struct
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import stimulus  # noqa: E402

SAMPLE_BEFORE_NS = 0.05


class RawError(ValueError):
    pass


def read_raw(path):
    """Real transient data of an ngspice binary raw file, as {name: [values]}."""
    data = pathlib.Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3:
                raise RawError(f"{path}: bad variable line '{line}'")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no variable or point count") from None
    if "complex" in fields.get("flags", ""):
        raise RawError(f"{path}: complex data is not a transient")
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} announced")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise RawError(f"{path}: {points} points announced, file ends early")
    values = struct.unpack_from(f"<{count * points}d", body)
    return {name: list(values[i::count]) for i, name in enumerate(names)}


def crossings(time, values, level, rising):
    found = []
    for i in range(1, len(time)):
        before, after = values[i - 1] - level[i - 1], values[i] - level[i]
        if (rising and before < 0 <= after) or (not rising and before >= 0 > after):
            fraction = before / (before - after) if before != after else 0.0
            found.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
    return found


def value_at(time, values, instant):
    if instant <= time[0]:
        return values[0]
    for i in range(1, len(time)):
        if time[i] >= instant:
            span = time[i] - time[i - 1]
            fraction = (instant - time[i - 1]) / span if span else 1.0
            return values[i - 1] + fraction * (values[i] - values[i - 1])
    return values[-1]


def signal(waves, name):
    for key in (f"v({name})", name):
        if key in waves:
            return waves[key]
    raise RawError(f"the raw file has no {name}")


def judge(plan, waves, watchdog_node):
    time = [t * 1e9 for t in waves["time"]]
    half = [v / 2 for v in signal(waves, "vdd")]
    latch = signal(waves, "xdut.latch")
    ready = signal(waves, "ready")
    watchdog = signal(waves, watchdog_node)
    matches = [signal(waves, f"match{w}") for w in range(stimulus.WORDS)]
    latch_rises = crossings(time, latch, half, True)
    latch_falls = crossings(time, latch, half, False)
    ready_rises = crossings(time, ready, half, True)
    ready_falls = crossings(time, ready, half, False)
    watchdog_rises = crossings(time, watchdog, half, True)

    result = {"match_errors": 0, "latch_errors": 0, "watchdog_latches": 0,
              "search_cycle_ns": 0.0, "access_ns": 0.0, "searches": len(plan.searches)}
    for search in plan.searches:
        start, end = search.clock_ns, search.end_ns
        window = end - start
        strobes = [t for t in latch_rises if start <= t < end]
        if len(strobes) != 1:
            result["latch_errors"] += 1
        result["watchdog_latches"] += sum(1 for t in watchdog_rises if start <= t < end)
        falls = [t for t in latch_falls if start <= t < end]
        access = falls[0] - start if falls else window
        fall = next((t for t in ready_falls if start <= t < end), None)
        rise = next((t for t in ready_rises if fall is not None and fall < t < end), None)
        cycle = rise - start if rise is not None else window
        result["access_ns"] = max(result["access_ns"], access)
        result["search_cycle_ns"] = max(result["search_cycle_ns"], cycle)
        sample = end - SAMPLE_BEFORE_NS
        level = value_at(time, half, sample)
        for word, expected in enumerate(search.expected):
            got = int(value_at(time, matches[word], sample) > level)
            if got != expected:
                result["match_errors"] += 1
    result["errors"] = result["match_errors"] + result["latch_errors"] + result["watchdog_latches"]
    return result


def main():
    parser = argparse.ArgumentParser(description="judge a whole-macro run against its search pattern")
    parser.add_argument("pattern")
    parser.add_argument("--raw", default=None, help="default: $SIGNOFF_DIR/macro.raw")
    parser.add_argument("--watchdog", default="xdut.xctl.expired")
    args = parser.parse_args()
    raw = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "macro.raw")
    try:
        plan = stimulus.schedule(args.pattern)
        result = judge(plan, read_raw(raw), args.watchdog)
    except (RawError, stimulus.PatternError, OSError, struct.error) as error:
        print(f"macro_check: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
