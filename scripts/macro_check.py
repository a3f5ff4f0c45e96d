#!/usr/bin/env python3
import argparse
import os
import pathlib
import struct
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import stimulus  # noqa: E402

SAMPLE_BEFORE_NS = 0.05
RUNT_FRACTION = 0.1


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
    tenth = [RUNT_FRACTION * v for v in signal(waves, "vdd")]
    latch_starts = crossings(time, latch, tenth, True)
    ready_rises = crossings(time, ready, half, True)
    ready_falls = crossings(time, ready, half, False)
    watchdog_rises = crossings(time, watchdog, half, True)
    windows = search_windows(plan, waves, time, half)

    result = {"match_errors": 0, "latch_errors": 0, "latch_runts": 0, "watchdog_latches": 0,
              "missing_searches": len(plan.searches) - len(windows),
              "search_cycle_ns": 0.0, "access_ns": 0.0, "searches": len(windows)}
    if result["missing_searches"]:
        result["search_cycle_ns"] = time[-1] - (windows[-1][1] if windows else time[0])
    for search, start, end in windows:
        window = end - start
        strobes = [t for t in latch_rises if start <= t < end]
        if len(strobes) != 1:
            result["latch_errors"] += 1
        # every rise of LATCH past 10 % of VDD but the strobe's own is a runt
        starts = sum(1 for t in latch_starts if start <= t < end)
        result["latch_runts"] += max(0, starts - 1)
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
    result["errors"] = (result["match_errors"] + result["latch_errors"] + result["latch_runts"]
                        + result["watchdog_latches"] + result["missing_searches"])
    return result


EVENTS = [
    # name, net, rising, the event it follows
    ("keyen_closed", "xdut.keyen", False, "clock"),
    ("release", "xdut.mlrst", False, "clock"),
    ("precharge", "xdut.pre_n", False, "clock"),
    ("reference_precharged", "xdut.rmlout", False, "precharge"),
    ("evaluate", "xdut.pre_n", True, "precharge"),
    ("reference_detected", "xdut.rmlout", True, "evaluate"),
    ("latch_closed", "xdut.latch", False, "clock"),
    ("reset", "xdut.mlrst", True, "release"),
    ("ready_low", "ready", False, "clock"),
]
# label, first event, second event, inversions of the control on the step (None where
# the step is the reference row's own). The first seven steps follow one another and add
# up to the search cycle. launched is the later of the MLRST release and PRE_N falling.
STEPS = [
    ("launch", "clock", "launched", 3),
    ("reference_precharge", "precharge", "reference_precharged", None),
    ("precharge_end", "reference_precharged", "evaluate", 3),
    ("reference_detect", "evaluate", "reference_detected", None),
    ("latch", "reference_detected", "latch_closed", 5),
    ("reset", "latch_closed", "reset_done", None),
    ("ready", "reset_done", "ready", None),
    ("latch_to_ready", "latch_closed", "ready", 7),
    ("clk_to_keyen", "clock", "keyen_closed", 3),
    ("clk_to_release", "clock", "release", 3),
    ("latch_to_mlrst", "latch_closed", "reset", 3),
]
RESIDUE_FRACTION = 0.1
EDGE_NETS = ["xdut.keyen", "xdut.pre_n", "xdut.mlrst", "xdut.latch"]
CHK_NET = "xdut.chk"
DUMMY_LINES = ["xdut.xctl.dummy_sl", "xdut.xctl.dummy_slb"]


def phase_steps(windows, waves, time, half, nodes):
    """Worst duration of each step of the search sequence over the searches, in ps, and the
    control's inversions on each step that has a count. reset_done is the first moment after
    LATCH falls at which every node in nodes is below 10 % of VDD. A step may be negative
    where two events overlap, and an event that never comes is taken at the end of its
    window."""
    if not nodes:
        raise RawError("the reset step needs the ML and SN nodes")
    edges = {}
    for _, net, rising, _ in EVENTS + [("clock", "clk", True, None), ("ready", "ready", True, None)]:
        edges.setdefault((net, rising), crossings(time, signal(waves, net), half, rising))
    supply = signal(waves, "vdd")
    levels = [signal(waves, node) for node in nodes]
    highest = [max(column[i] for column in levels) for i in range(len(time))]
    limit = [RESIDUE_FRACTION * v for v in supply]
    cleared = crossings(time, highest, limit, False)
    worst = {label: None for label, _, _, _ in STEPS}
    for _, start, end in windows:
        moments = {"clock": next((t for t in edges[("clk", True)] if start - 0.1 <= t < end), end)}
        for name, net, rising, after in EVENTS:
            moments[name] = next((t for t in edges[(net, rising)] if moments[after] <= t < end), end)
        moments["launched"] = max(moments["precharge"], moments["release"])
        closed = moments["latch_closed"]
        if value_at(time, highest, closed) < value_at(time, limit, closed):
            moments["reset_done"] = closed
        else:
            moments["reset_done"] = next((t for t in cleared if closed <= t < end), end)
        moments["ready"] = next((t for t in edges[("ready", True)] if moments["ready_low"] < t < end), end)
        for label, first, second, _ in STEPS:
            duration = moments[second] - moments[first]
            worst[label] = duration if worst[label] is None else max(worst[label], duration)
    result = {f"step_{label}_ps": 1000 * (value or 0.0) for label, value in worst.items()}
    result.update({f"step_{label}_inversions": count for label, _, _, count in STEPS if count is not None})
    return result


def transition(time, values, supply, instant, rising):
    """10-90 % time (ns) of the edge through half VDD at instant, or None when the wave
    never reaches the far level."""
    low = [0.1 * v for v in supply]
    high = [0.9 * v for v in supply]
    start_level, end_level = (low, high) if rising else (high, low)
    starts = [t for t in crossings(time, values, start_level, rising) if t <= instant]
    ends = [t for t in crossings(time, values, end_level, rising) if t >= instant]
    if not starts or not ends:
        return None
    return ends[0] - starts[-1]


def net_edges(windows, waves, time, half, nets):
    """Slowest 10-90 % edge of each net, both directions, over the searches, in ps. An edge
    that never reaches 90 % (or 10 %) counts as its whole window."""
    supply = signal(waves, "vdd")
    result = {}
    for net in nets:
        values = signal(waves, net)
        worst = 0.0
        seen = 0
        for _, start, end in windows:
            for rising in (True, False):
                for instant in crossings(time, values, half, rising):
                    if start <= instant < end:
                        seen += 1
                        edge = transition(time, values, supply, instant, rising)
                        worst = max(worst, end - start if edge is None else edge)
        if not seen:
            raise RawError(f"{net} never switches in a search window")
        result[f"edge_{net.split('.')[-1]}_ps"] = 1000 * worst
    return result


def ready_order(windows, waves, time, half):
    """READY must rise exactly once in every search, and only after the dummy search line
    has crossed half VDD following LATCH falling. Each search that breaks either rule is an
    error."""
    ready = crossings(time, signal(waves, "ready"), half, True)
    latch_falls = crossings(time, signal(waves, "xdut.latch"), half, False)
    moves = []
    for line in DUMMY_LINES:
        values = signal(waves, line)
        moves += crossings(time, values, half, True) + crossings(time, values, half, False)
    moves.sort()
    errors = 0
    for _, start, end in windows:
        rises = [t for t in ready if start <= t < end]
        closed = next((t for t in latch_falls if start <= t < end), None)
        moved = next((t for t in moves if closed is not None and closed <= t < end), None)
        early = moved is None or any(t < moved for t in rises)
        errors += len(rises) != 1 or early
    return {"ready_order_errors": errors}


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


BITS_PER_SEARCH = 128
# part of the energy table, supply branch (a 0.2 Ohm resistor in the macro), load list
BRANCHES = [
    ("key", "sl", "16 key drivers with their latches and KEYENB, 32 search lines of about 20 fF"),
    ("array", "array", "eight data rows and the reference row with their amplifiers, idle bitline and "
                       "word-line drivers"),
    ("control", "keyen", "KEYEN driver, 17 key latches and about 11.5 fF of wire"),
    ("control", "pre", "PRE_N driver, nine P1 gates and about 5.4 fF of wire"),
    ("control", "mlrst", "MLRST driver, nine ML and SN resets and about 5.4 fF of wire"),
    ("control", "latch", "LATCH driver, eight match latches and about 4.8 fF of wire"),
    ("control", "dummy", "dummy key driver and its eight-row column"),
    ("control", "watch", "watchdog chain and its expiry gate"),
    ("control", "match", "eight match latches and their MATCH pins"),
    ("control", "ctl", "the rest of search_control: accept and search latches, margin lines, strobe, READY"),
]
PARTS = ["key", "array", "control"]
DATA_ROWS = 8
CUT_DROP_FRACTION = 0.05
CUT_PEAK_FRACTION = 0.01


def integral(time, values, start, end):
    """Trapezoidal integral of values over time from start to end (same units as time)."""
    total = 0.0
    for i in range(1, len(time)):
        t0, t1 = time[i - 1], time[i]
        left, right = max(t0, start), min(t1, end)
        if right <= left:
            continue
        slope = (values[i] - values[i - 1]) / (t1 - t0)
        a = values[i - 1] + slope * (left - t0)
        b = values[i - 1] + slope * (right - t0)
        total += 0.5 * (a + b) * (right - left)
    return total


def current(waves, name):
    """A branch current as ngspice writes it: i(NAME) for a source or a device parameter."""
    for key in (f"i({name})", name):
        if key in waves:
            return waves[key]
    raise RawError(f"the raw file has no current {name}")


def energy_window(waves, time):
    """Whole searches: from the first LATCH fall after the first CLK edge to the last, with
    the LATCH falls between them as the count. With fewer than two LATCHes the whole run
    counts as one search, which fails any sensible bound."""
    half = [v / 2 for v in signal(waves, "vdd")]
    clocks = crossings(time, signal(waves, "clk"), half, True)
    first = clocks[0] if clocks else time[-1]
    falls = [t for t in crossings(time, signal(waves, "xdut.latch"), half, False) if t > first]
    if len(falls) >= 2:
        return falls[0], falls[-1], len(falls) - 1
    return time[0], time[-1], 1


def energy(waves, time):
    """Energy drawn from VDD per search over the energy window, in fJ, in total and by supply
    branch, with each branch's charge in fC. A search that the macro drops adds no LATCH and
    so leaves the figure per search unchanged, and the pattern check counts it as an error.
    A branch missing from the raw file is an error."""
    supply = signal(waves, "vdd")
    start, end, searches = energy_window(waves, time)
    seconds = [t * 1e-9 for t in time]
    window = (start * 1e-9, end * 1e-9)
    drawn = [-v * i for v, i in zip(supply, current(waves, "vdd"))]
    result = {"energy_searches": searches}
    total = integral(seconds, drawn, *window) * 1e15 / searches
    parts = dict.fromkeys(PARTS, 0.0)
    for part, net, _ in BRANCHES:
        flow = current(waves, f"@r.xdut.r{net}[i]")
        power = [v * i for v, i in zip(supply, flow)]
        joules = integral(seconds, power, *window) * 1e15 / searches
        result[f"{net}_fc_per_search"] = integral(seconds, flow, *window) * 1e15 / searches
        result[f"{net}_fj_per_search"] = joules
        parts[part] += joules
    for part in PARTS:
        result[f"{part}_fj_per_search"] = parts[part]
    result["unassigned_fj_per_search"] = total - sum(parts.values())
    result["array_fj_per_data_row"] = parts["array"] / DATA_ROWS
    result["total_fj_per_search"] = total
    result["energy_fj_per_bit"] = total / BITS_PER_SEARCH
    return result


def load_lines(result):
    """Each branch's charge and energy per search beside its load list, for the run log."""
    lines = []
    for part, net, loads in BRANCHES:
        lines.append(f"branch r{net:<6} {part:<8} {result[f'{net}_fc_per_search']:8.1f} fC"
                     f" {result[f'{net}_fj_per_search']:8.1f} fJ per search: {loads}")
    return lines


def conduction(waves, time, row):
    """(start, ps) for each precharge: the time that one data row's P1 conducts. It starts as
    PRE_N falls and ends at the earlier of PRE_N rising and the row's cut-off, and within that
    span only the time with MLOUT above half VDD counts, since a row whose precharge has ended
    holds SN at VDD and P1 carries no current. The cut-off is read from the ML alone: the
    first moment at which ML comes within 1 % of VDD (or a tenth of its height, if less) of
    its highest level in the span, if ML later falls 5 % of VDD (or half its height) below
    that level while MLOUT is still high and PRE_N still below 10 % of VDD. Every ML falls
    as PRE_N rises, and that is not a cut-off."""
    supply = signal(waves, "vdd")
    half = [v / 2 for v in supply]
    pre_n = signal(waves, "xdut.pre_n")
    ml = signal(waves, f"xdut.xarr.xrow{row}.ml")
    mlout = signal(waves, f"xdut.mlout{row}")
    high = [1.0 if out > level else 0.0 for out, level in zip(mlout, half)]
    rises = crossings(time, pre_n, half, True)
    spans = []
    for begin in crossings(time, pre_n, half, False):
        finish = next((t for t in rises if t > begin), time[-1])
        inside = [i for i, t in enumerate(time) if begin <= t <= finish]
        cut = finish
        if inside:
            peak = max(inside, key=lambda i: ml[i])
            drop = next((i for i in inside if i > peak and pre_n[i] < RUNT_FRACTION * supply[i]
                         and ml[peak] - ml[i] > min(CUT_DROP_FRACTION * supply[i], ml[peak] / 2)
                         and ml[peak] > CUT_PEAK_FRACTION * supply[i]), None)
            if drop is not None and all(high[i] for i in inside if i <= drop):
                cut = time[next(i for i in inside
                                if ml[i] >= ml[peak] - min(CUT_PEAK_FRACTION * supply[i], ml[peak] / 10))]
        spans.append((begin, 1000 * integral(time, high, begin, cut)))
    return spans


def row_conduction(waves, time, start, end):
    """Mean conducting time of each data row, in ps, over the precharges that begin inside
    the energy window (start and end in ns)."""
    result = {}
    for row in range(DATA_ROWS):
        chosen = [span for begin, span in conduction(waves, time, row) if start <= begin < end]
        if not chosen:
            raise RawError(f"row {row}: no precharge begins inside the energy window")
        result[f"row{row}_conduct_ps"] = sum(chosen) / len(chosen)
    return result


KEY_WINDOW_NS = 0.6
LINE_FRACTION = 0.1
CLOSED_FRACTION = 0.9


def line_moved(time, line, supply, high, start, end):
    """A search line that never reaches its searched level (within 10 % of VDD) between start
    and end, or leaves it again before end."""
    inside = [i for i, t in enumerate(time) if start <= t <= end]
    off = [abs(line[i] - (supply[i] if high else 0.0)) > LINE_FRACTION * supply[i] for i in inside]
    if all(off):
        return 1
    return int(any(off[off.index(False):]))


def key_timing(plan, waves, time):
    """Setup and hold of the key against CLK in the searches that the pattern marks, in ps.
    applied is what the bench gave (the key pins' edges against CLK, at half VDD) and need
    is what the macro takes: key to the later search line less CLK to PRE_N falling for
    setup, and CLK to KEYEN below 10 % and every driver's KEYENB above 90 % of VDD for hold.
    A value applied below its need is an error, as is a search line of a hold search that
    does not reach the searched level before LATCH falls or leaves it by more than 10 % of
    VDD once there."""
    supply = signal(waves, "vdd")
    half = [v / 2 for v in supply]
    clocks = crossings(time, signal(waves, "clk"), half, True)
    pre_falls = crossings(time, signal(waves, "xdut.pre_n"), half, False)
    latch_falls = crossings(time, signal(waves, "xdut.latch"), half, False)
    keyen = signal(waves, "xdut.keyen")
    keyen_closed = crossings(time, keyen, [RUNT_FRACTION * v for v in supply], False)
    bits = range(stimulus.BITS)
    keys = [signal(waves, f"key{bit}") for bit in bits]
    lines = [(signal(waves, f"xdut.sl{bit}"), signal(waves, f"xdut.slb{bit}")) for bit in bits]
    complements = [signal(waves, f"xdut.xsl{bit}.keyenb") for bit in bits]
    result = {"setup_applied_ps": None, "setup_need_ps": None, "key_to_line_ps": None,
              "clk_to_pre_n_ps": None, "hold_applied_ps": None, "hold_need_ps": None,
              "line_errors": 0, "timing_errors": 0}

    def keep(name, value, worst):
        if result[name] is None or (value > result[name] if worst == max else value < result[name]):
            result[name] = value

    for search in plan.searches:
        if not any(mode in search.mode for mode in stimulus.KEY_MODES):
            continue
        clock = next((t for t in clocks if abs(t - search.clock_ns) < KEY_WINDOW_NS), None)
        if clock is None:
            raise RawError(f"no CLK edge near {search.clock_ns:.3f} ns")
        edges = [sorted(crossings(time, key, half, True) + crossings(time, key, half, False)) for key in keys]
        if "setup" in search.mode:
            launch = next((t for t in pre_falls if t > clock), time[-1]) - clock
            keep("clk_to_pre_n_ps", 1000 * launch, min)
            for bit in bits:
                edge = next((t for t in reversed(edges[bit]) if clock - KEY_WINDOW_NS <= t <= clock), None)
                if edge is None:
                    raise RawError(f"key{bit} has no setup edge before CLK at {clock:.3f} ns")
                arrivals = []
                for line in lines[bit]:
                    moves = sorted(crossings(time, line, half, True) + crossings(time, line, half, False))
                    arrivals.append(next((t for t in moves if t > edge), time[-1]))
                keep("setup_applied_ps", 1000 * (clock - edge), min)
                keep("key_to_line_ps", 1000 * (max(arrivals) - edge), max)
                keep("setup_need_ps", 1000 * (max(arrivals) - edge - launch), max)
        if "hold" in search.mode:
            closed = [next((t for t in keyen_closed if t > clock), time[-1])]
            for complement in complements:
                opened = crossings(time, complement, [CLOSED_FRACTION * v for v in supply], True)
                closed.append(next((t for t in opened if t > clock), time[-1]))
            keep("hold_need_ps", 1000 * (max(closed) - clock), max)
            strobe = next((t for t in latch_falls if t > clock), time[-1])
            levels = stimulus.bits_lsb_first(search.key)
            for bit in bits:
                edge = next((t for t in edges[bit] if clock < t <= clock + KEY_WINDOW_NS), None)
                if edge is None:
                    raise RawError(f"key{bit} has no hold edge after CLK at {clock:.3f} ns")
                keep("hold_applied_ps", 1000 * (edge - clock), min)
                high = levels[bit] == "1"
                searched = max([t for t in edges[bit] if t <= clock], default=time[0])
                for line, expected in zip(lines[bit], (high, not high)):
                    result["line_errors"] += line_moved(time, line, supply, expected, searched, strobe)
    if result["setup_applied_ps"] is None or result["hold_applied_ps"] is None:
        raise RawError("the pattern has no setup or no hold search")
    result["timing_errors"] = (int(result["setup_applied_ps"] < result["setup_need_ps"])
                               + int(result["hold_applied_ps"] < result["hold_need_ps"]))
    return result


PHASES = {
    # phase: (net and edge that opens it, net and edge that closes it)
    "precharge": (("xdut.pre_n", False), ("xdut.pre_n", True)),
    "evaluate": (("xdut.pre_n", True), ("xdut.latch", True)),
    "latch": (("xdut.latch", True), ("xdut.mlrst", True)),
}


def ripple_phases(windows, waves, time, half, phase):
    """Each supply edge's midpoint (VDD crossing halfway between its lowest and highest
    level) must lie inside the named phase of the search whose window holds it. Phases open
    and close on the first edges after the window's CLK edge. An edge outside every window,
    or a run with no supply edge, counts as an error."""
    opening, closing = PHASES[phase]
    supply = signal(waves, "vdd")
    middle = (min(supply) + max(supply)) / 2
    if max(supply) - min(supply) < 0.02:
        return {"ripple_edges": 0, "ripple_phase_errors": 1}
    level = [middle] * len(time)
    edges = sorted(crossings(time, supply, level, True) + crossings(time, supply, level, False))
    opens = crossings(time, signal(waves, opening[0]), half, opening[1])
    closes = crossings(time, signal(waves, closing[0]), half, closing[1])
    errors = 0
    for edge in edges:
        window = next(((start, end) for _, start, end in windows if start <= edge < end), None)
        if window is None:
            errors += 1
            continue
        begin = next((t for t in opens if window[0] <= t < window[1]), None)
        finish = next((t for t in closes if begin is not None and begin < t < window[1]), None)
        errors += begin is None or finish is None or not begin <= edge <= finish
    return {"ripple_edges": len(edges), "ripple_phase_errors": errors + (not edges)}


def residue_nodes():
    """ML and SN of every row. The data rows are the drawn row, extracted flat, so their SN
    is xsa_sn. The reference row stays a schematic."""
    rows = [f"xdut.xarr.xrow{w}" for w in range(stimulus.WORDS)]
    return ([f"{row}.ml" for row in rows] + ["xdut.xarr.xref.ml"] + [f"{row}.xsa_sn" for row in rows]
            + ["xdut.xarr.xref.xsa.sn"])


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
    parser.add_argument("--steps", action="store_true",
                        help="print the worst duration and inversions of each search step, the global nets' edges "
                             "and the order of READY against the dummy line")
    parser.add_argument("--residue", action="store_true", help="check every ML and SN at each MLRST release")
    parser.add_argument("--ripple", choices=sorted(PHASES),
                        help="every supply edge's midpoint must lie in this phase of its search")
    parser.add_argument("--energy", action="store_true",
                        help="energy per search between the first and the last LATCH, by supply branch")
    parser.add_argument("--key-timing", action="store_true",
                        help="key setup and hold against CLK in the pattern's setup and hold searches")
    parser.add_argument("--stuck", choices=["miss", "match"],
                        help="the reference never precharges (miss) or never detects (match), so the watchdog "
                             "ends every search: print watchdog_errors instead of errors")
    parser.add_argument("--ready-within", type=float, default=None, help="READY bound after CLK, ns (with --stuck)")
    args = parser.parse_args()
    loads = []
    raw = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "macro.raw")
    notes = []
    try:
        plan = stimulus.schedule(args.pattern)
        waves = read_raw(raw)
        result = judge(plan, waves, args.watchdog)
        time = [t * 1e9 for t in waves["time"]]
        half = [v / 2 for v in signal(waves, "vdd")]
        if args.steps:
            windows = search_windows(plan, waves, time, half)
            result.update(phase_steps(windows, waves, time, half, residue_nodes()))
            nets = EDGE_NETS + ([CHK_NET] if any(k in waves for k in (f"v({CHK_NET})", CHK_NET)) else [])
            result.update(net_edges(windows, waves, time, half, nets))
            if CHK_NET not in nets:
                notes.append(f"CHK edge not measured: the run has no {CHK_NET}")
            order = ready_order(windows, waves, time, half)
            result.update(order)
            result["errors"] += order["ready_order_errors"]
        if args.ripple:
            phases = ripple_phases(search_windows(plan, waves, time, half), waves, time, half, args.ripple)
            result.update(phases)
            result["errors"] += phases["ripple_phase_errors"]
        if args.energy:
            result.update(energy(waves, time))
            start, end, _ = energy_window(waves, time)
            result.update(row_conduction(waves, time, start, end))
            loads = load_lines(result)
        if args.residue:
            result.update(residue(waves, time, residue_nodes()))
        if args.key_timing:
            timing = key_timing(plan, waves, time)
            result.update(timing)
            result["key_timing_errors"] = result["errors"] + timing["line_errors"] + timing["timing_errors"]
        if args.stuck:
            result = stuck_verdict(result, args.stuck, args.ready_within)
    except (RawError, stimulus.PatternError, OSError, struct.error) as error:
        print(f"macro_check: {error}", file=sys.stderr)
        return 1
    for line in loads:
        print(line)
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
