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


def search_windows(plan, waves, time, half):
    """(search, start, end) for every search, from the pattern or, when READY clocks the
    bench, from the CLK edges that the bench made. Searches that never started are left out."""
    if plan.clocking != "ready":
        return [(search, search.clock_ns, search.end_ns) for search in plan.searches]
    clocks = crossings(time, signal(waves, "clk"), half, True)
    windows = []
    for index, search in enumerate(plan.searches[:len(clocks)]):
        end = clocks[index + 1] if index + 1 < len(clocks) else time[-1]
        windows.append((search, clocks[index], end))
    return windows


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
    windows = search_windows(plan, waves, time, half)

    result = {"match_errors": 0, "latch_errors": 0, "watchdog_latches": 0,
              "missing_searches": len(plan.searches) - len(windows),
              "search_cycle_ns": 0.0, "access_ns": 0.0, "searches": len(windows)}
    if result["missing_searches"]:
        result["search_cycle_ns"] = time[-1] - (windows[-1][1] if windows else time[0])
    for search, start, end in windows:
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
    result["errors"] = (result["match_errors"] + result["latch_errors"] + result["watchdog_latches"]
                        + result["missing_searches"])
    return result


EVENTS = [
    # name, net, rising, the event it follows
    ("keyen_closed", "xdut.keyen", False, "clock"),
    ("release", "xdut.mlrst", False, "clock"),
    ("precharge", "xdut.pre_n", False, "clock"),
    ("reference_precharged", "xdut.rmlout", False, "clock"),
    ("evaluate", "xdut.pre_n", True, "precharge"),
    ("reference_detected", "xdut.rmlout", True, "reference_precharged"),
    ("latch_closed", "xdut.latch", False, "clock"),
    ("reset", "xdut.mlrst", True, "release"),
    ("ready_low", "ready", False, "clock"),
    ("ready", "ready", True, "ready_low"),
]
STEPS = [
    ("clk_to_keyen", "clock", "keyen_closed"),
    ("clk_to_release", "clock", "release"),
    ("release_to_precharge", "release", "precharge"),
    ("precharge", "precharge", "reference_precharged"),
    ("precharge_end", "reference_precharged", "evaluate"),
    ("detect", "evaluate", "reference_detected"),
    ("latch", "reference_detected", "latch_closed"),
    ("reset", "latch_closed", "reset"),
    ("ready", "reset", "ready"),
]
RESIDUE_FRACTION = 0.1


def phase_steps(windows, waves, time, half):
    """Worst duration of each step of the search sequence over the searches, in ps.
    A step may be negative where two events overlap, and an event that never comes is
    taken at the end of its window."""
    edges = {}
    for _, net, rising, _ in EVENTS + [("clock", "clk", True, None)]:
        edges.setdefault((net, rising), crossings(time, signal(waves, net), half, rising))
    worst = {label: None for label, _, _ in STEPS}
    for _, start, end in windows:
        moments = {"clock": next((t for t in edges[("clk", True)] if start - 0.1 <= t < end), end)}
        for name, net, rising, after in EVENTS:
            moments[name] = next((t for t in edges[(net, rising)] if moments[after] <= t < end), end)
        for label, first, second in STEPS:
            duration = moments[second] - moments[first]
            worst[label] = duration if worst[label] is None else max(worst[label], duration)
    return {f"step_{label}_ps": 1000 * (value or 0.0) for label, value in worst.items()}


def residue(waves, time, nodes):
    """Match-line and sense-node levels at every MLRST release after the first search."""
    supply = signal(waves, "vdd")
    half = [v / 2 for v in supply]
    releases = crossings(time, signal(waves, "xdut.mlrst"), half, False)[1:]
    errors = 0
    worst = 0.0
    for instant in releases:
        limit = RESIDUE_FRACTION * value_at(time, supply, instant)
        for node in nodes:
            level = value_at(time, signal(waves, node), instant)
            worst = max(worst, level / value_at(time, supply, instant))
            errors += level > limit
    return {"residue_errors": errors, "residue_pct": 100 * worst, "releases": len(releases)}


def residue_nodes():
    rows = [f"xdut.xarr.xrow{w}" for w in range(stimulus.WORDS)] + ["xdut.xarr.xref.xrow"]
    return [f"{row}.ml" for row in rows] + [f"{row}.xsa.sn" for row in rows]


def stuck_verdict(result, stuck, ready_within):
    """A search ended by the watchdog must still give one LATCH and READY within the bound.
    MATCH is judged only when the reference never detects, since a reference that never
    precharges leaves PRE_N low and every word reads as precharged."""
    if ready_within is None:
        raise RawError("--stuck needs --ready-within")
    late = int(result["search_cycle_ns"] > ready_within)
    errors = result["latch_errors"] + result["missing_searches"] + late
    if stuck == "match":
        errors += result["match_errors"]
    verdict = {name: result[name] for name in ("latch_errors", "missing_searches", "match_errors",
                                                "watchdog_latches", "search_cycle_ns", "searches")}
    verdict["late_ready"] = late
    verdict["watchdog_errors"] = errors
    return verdict


def main():
    parser = argparse.ArgumentParser(description="judge a whole-macro run against its search pattern")
    parser.add_argument("pattern")
    parser.add_argument("--raw", default=None, help="default: $SIGNOFF_DIR/macro.raw")
    parser.add_argument("--watchdog", default="xdut.xctl.expired")
    parser.add_argument("--steps", action="store_true", help="print the worst duration of each search step")
    parser.add_argument("--residue", action="store_true", help="check every ML and SN at each MLRST release")
    parser.add_argument("--stuck", choices=["miss", "match"],
                        help="the reference never precharges (miss) or never detects (match), so the watchdog "
                             "ends every search: print watchdog_errors instead of errors")
    parser.add_argument("--ready-within", type=float, default=None, help="READY bound after CLK, ns (with --stuck)")
    args = parser.parse_args()
    raw = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "macro.raw")
    try:
        plan = stimulus.schedule(args.pattern)
        waves = read_raw(raw)
        result = judge(plan, waves, args.watchdog)
        time = [t * 1e9 for t in waves["time"]]
        half = [v / 2 for v in signal(waves, "vdd")]
        if args.steps:
            result.update(phase_steps(search_windows(plan, waves, time, half), waves, time, half))
        if args.residue:
            result.update(residue(waves, time, residue_nodes()))
        if args.stuck:
            result = stuck_verdict(result, args.stuck, args.ready_within)
    except (RawError, stimulus.PatternError, OSError, struct.error) as error:
        print(f"macro_check: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
