#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from macro_check import RawError, crossings, current, integral, read_raw, signal, value_at  # noqa: E402

WINDOW_LEAD_NS = 0.6
RESIDUE_FRACTION = 0.1
SETTLED_FRACTION = 0.9
MIN_EXTENSION_NS = 0.2
SEARCHES = 3
KEY_COLUMNS = 16
ROWS = ("match", "miss1", "multi", "reference")
RESET_NODES = ("xmatch.ml", "xmatch.xsa_sn", "xmiss1.ml", "xmiss1.xsa_sn", "xmulti.ml", "xmulti.xsa_sn",
               "xref.ml", "xref.xsa.sn")

# The order in which the parameter file lists them, which is also the model's.
NAMES = [
    "ready_fall_s", "launch_s", "reference_precharge_s",
    "precharge_end_0_s", "precharge_end_1_s", "precharge_end_2_s", "precharge_end_3_s",
    "reference_detect_0_s", "reference_detect_3_s", "latch_0_s", "latch_1_s", "latch_2_s", "latch_3_s",
    "reset_s", "ready_s", "arm_s",
    "match_precharge_s", "miss1_precharge_s", "miss1_detect_0_s", "miss1_detect_3_s",
    "multi_detect_0_s", "multi_detect_3_s",
    "match_energy_j", "match_power_w", "miss1_energy_j", "miss1_power_w",
    "multi_energy_j", "multi_power_w", "reference_energy_j", "reference_power_w",
    "control_energy_j", "precharge_line_energy_j", "latch_line_energy_j",
    "key_hold_energy_j", "key_toggle_energy_j",
]


class ParameterError(ValueError):
    pass


class Events:
    """Edges of the block run. An edge that never comes is taken at the end of the run and
    counted, so a block that misbehaves gives long times rather than no parameter file."""

    def __init__(self, waves):
        self.waves = waves
        self.time = [t * 1e9 for t in waves["time"]]
        self.half = [v / 2 for v in signal(waves, "vdd")]
        self.end = self.time[-1]
        self.missing = []
        self.cache = {}

    def edges(self, name, rising):
        key = (name, rising)
        if key not in self.cache:
            self.cache[key] = crossings(self.time, signal(self.waves, name), self.half, rising)
        return self.cache[key]

    def after(self, name, rising, start, until, label):
        """The first edge from start on, before until. Without one, until is taken."""
        found = next((t for t in self.edges(name, rising) if start <= t < until), None)
        if found is None:
            self.missing.append(label)
            return until
        return found


def reset_done(events, latch_fall, until, label):
    """First moment after LATCH falls at which every ML and SN is below 10 % of VDD."""
    time = events.time
    levels = [signal(events.waves, node) for node in RESET_NODES]
    highest = [max(column[i] for column in levels) for i in range(len(time))]
    limit = [RESIDUE_FRACTION * v for v in signal(events.waves, "vdd")]
    if value_at(time, highest, latch_fall) < value_at(time, limit, latch_fall):
        return latch_fall
    cleared = [t for t in crossings(time, highest, limit, False) if latch_fall <= t < until]
    if not cleared:
        events.missing.append(label)
        return until
    return cleared[0]


def settled_high(events, name, start, until, label):
    """The moment from start on after which name stays above 90 % of VDD until until. It is
    start itself where name is already there, as for a multi-bit miss whose MLOUT never fell."""
    time = events.time
    values = signal(events.waves, name)
    limit = [SETTLED_FRACTION * v for v in signal(events.waves, "vdd")]
    if value_at(time, values, until) < value_at(time, limit, until):
        events.missing.append(label)
        return until
    return max([t for t in crossings(time, values, limit, True) if start <= t < until], default=start)


def sequence(events, clock, until, number):
    """The control and reference events of the search launched at clock, in ns, each
    looked for before until, the next search's CLK edge."""
    def after(name, rising, start, what):
        return events.after(name, rising, start, until, f"search {number}: {what}")

    step = {"clock": clock, "until": until}
    step["ready_fall"] = after("ready", False, clock, "READY falling")
    step["precharge"] = after("pre_n", False, clock, "PRE_N falling")
    step["reference_precharged"] = after("rmlout", False, step["precharge"], "RMLOUT falling")
    step["evaluate"] = after("pre_n", True, step["reference_precharged"], "PRE_N rising")
    step["reference_detected"] = after("rmlout", True, step["evaluate"], "RMLOUT rising")
    step["latch_fall"] = after("latch", False, step["reference_detected"], "LATCH falling")
    step["reset_done"] = reset_done(events, step["latch_fall"], until, f"search {number}: reset")
    step["ready"] = after("ready", True, step["reset_done"], "READY rising")
    return step


def window_energy(events, branch, start, end):
    """Energy in J drawn through a supply branch from start to end (ns)."""
    supply = signal(events.waves, "vdd")
    power = [v * i for v, i in zip(supply, current(events.waves, f"vsupply_{branch}"))]
    seconds = [t * 1e-9 for t in events.time]
    return integral(seconds, power, start * 1e-9, end * 1e-9)


def measure(waves):
    """Model parameters from the block run, in s, J and W, and the list of missing edges.
    Search 1 runs at codes 0/0 with CLK held past its end, search 2 at PM 3 after a key
    change on the toggling column, search 3 at LM 3. Detect times are taken at PM 0 and
    PM 3, because a longer precharge end lets the match lines settle and shortens them."""
    events = Events(waves)
    clocks = [t for t in events.edges("clk", True) if t > WINDOW_LEAD_NS]
    if len(clocks) < SEARCHES:
        raise RawError(f"the block run has {len(clocks)} CLK edges, {SEARCHES} expected")
    clocks = clocks[:SEARCHES]
    ends = clocks[1:] + [events.end]
    steps = [sequence(events, clock, end, number) for number, (clock, end) in enumerate(zip(clocks, ends), 1)]
    first, second, third = steps
    ns = {}

    # control and reference at code 0
    ns["ready_fall_s"] = first["ready_fall"] - first["clock"]
    ns["launch_s"] = first["precharge"] - first["clock"]
    ns["reference_precharge_s"] = first["reference_precharged"] - first["precharge"]
    ns["precharge_end_0_s"] = first["evaluate"] - first["reference_precharged"]
    ns["reference_detect_0_s"] = first["reference_detected"] - first["evaluate"]
    ns["latch_0_s"] = first["latch_fall"] - first["reference_detected"]

    # margin codes from the delay-line taps
    ns["precharge_end_3_s"] = second["evaluate"] - second["reference_precharged"]
    ns["reference_detect_3_s"] = second["reference_detected"] - second["evaluate"]
    ns["latch_3_s"] = third["latch_fall"] - third["reference_detected"]
    for line, step, start, name in (("pm", second, second["reference_precharged"], "precharge_end"),
                                    ("lm", third, third["reference_detected"], "latch")):
        taps = [events.after(f"xctl.{line}_tap{k}", True, start, step["until"], f"{line} tap {k}")
                for k in (1, 2, 3)]
        for code in (1, 2):
            ns[f"{name}_{code}_s"] = ns[f"{name}_3_s"] - (taps[2] - taps[code - 1])

    # reset and READY, from the two searches that CLK does not hold
    ns["reset_s"] = sum(s["reset_done"] - s["latch_fall"] for s in (second, third)) / 2
    ns["ready_s"] = sum(s["ready"] - s["reset_done"] for s in (second, third)) / 2
    until = first["until"]
    clock_fall = events.after("clk", False, first["clock"], until, "search 1: CLK falling")
    if clock_fall < first["reset_done"] + ns["ready_s"]:
        events.missing.append("search 1: CLK fell before the search ended")
    ns["arm_s"] = events.after("ready", True, clock_fall, until, "search 1: READY after CLK") - clock_fall

    # rows, precharge at code 0, detect at PM 0 and PM 3
    # A row's precharge is timed to its MLOUT falling. Its CS passes half VDD only later,
    # once the keeper lifts ML, because in a held precharge CS falls only far enough to
    # turn N1 off.
    precharge = first["precharge"]
    ns["match_precharge_s"] = events.after("mlout_match", False, precharge, until,
                                           "search 1: match precharge") - precharge
    ns["miss1_precharge_s"] = events.after("mlout_miss1", False, precharge, until,
                                           "search 1: one-bit miss precharge") - precharge
    for code, step, number in ((0, first, 1), (3, second, 2)):
        evaluate = step["evaluate"]
        ns[f"miss1_detect_{code}_s"] = events.after("mlout_miss1", True, evaluate, step["until"],
                                                    f"search {number}: one-bit miss detect") - evaluate
        ns[f"multi_detect_{code}_s"] = settled_high(events, "mlout_multi", evaluate, step["until"],
                                                     f"search {number}: multi-bit miss detect") - evaluate
    params = {name: value * 1e-9 for name, value in ns.items()}

    # energy windows, each from before its codes and key change to before the next search
    starts = [clock - WINDOW_LEAD_NS for clock in clocks]
    ends = starts[1:] + [events.end]
    energy = {branch: [window_energy(events, branch, a, b) for a, b in zip(starts, ends)]
              for branch in ("control", "key") + ROWS}
    params["control_energy_j"] = energy["control"][0]
    params["precharge_line_energy_j"] = energy["control"][1] - energy["control"][0]
    params["latch_line_energy_j"] = energy["control"][2] - energy["control"][0]
    params["key_hold_energy_j"] = energy["key"][2]
    params["key_toggle_energy_j"] = energy["key"][1] - energy["key"][2]

    # A row's power is what it draws while search 2 holds its precharge past the length of
    # search 1's, and its energy is search 1's less that power over search 1's precharge.
    held = first["evaluate"] - first["precharge"]
    extension = (second["precharge"] + held, second["evaluate"])
    if extension[1] - extension[0] < MIN_EXTENSION_NS:
        raise RawError(f"search 2 holds its precharge only {extension[1] - extension[0]:.3f} ns past search 1's")
    for row in ROWS:
        power = window_energy(events, row, *extension) / ((extension[1] - extension[0]) * 1e-9)
        params[f"{row}_power_w"] = power
        params[f"{row}_energy_j"] = energy[row][0] - power * held * 1e-9
    return {name: params[name] for name in NAMES}, events.missing


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def spice_value(text):
    match = SPICE_NUMBER.match(text)
    if not match:
        raise ParameterError(f"'{text}' is not a SPICE number")
    scale = SPICE_SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def row_line_capacitance(netlist, bits=16):
    """Mean capacitance in F that the ml_row subcircuit itself puts on one search line, SL
    and SLB apart, from its capacitor elements (an extracted row's wire and coupling). A
    schematic row has none and gives zero."""
    lines, inside, found = [], False, False
    for raw in netlist.splitlines():
        words = raw.split()
        if words[:2] and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "ml_row":
            inside = found = True
        elif inside and words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "cC":
            lines.append(words)
    if not found:
        raise ParameterError("the netlist has no ml_row")
    totals = {}
    for words in lines:
        if len(words) < 4:
            raise ParameterError(f"capacitor line '{' '.join(words)}' has no value")
        value = spice_value(words[3])
        for node in {words[1].upper(), words[2].upper()}:
            totals[node] = totals.get(node, 0.0) + value
    sl = sum(totals.get(f"SL{bit}", 0.0) for bit in range(bits)) / bits
    slb = sum(totals.get(f"SLB{bit}", 0.0) for bit in range(bits)) / bits
    return sl, slb


def write_parameters(path, params, source):
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ParameterError(f"no value for {', '.join(missing)}")
    negative = [f"{name} {params[name]:.3e}" for name in NAMES if params[name] < 0]
    if negative:
        raise ParameterError(f"a time, energy or power is negative: {', '.join(negative)}")
    lines = [f"# {source}"]
    lines += [f"{name} {params[name]:.6e}" for name in NAMES]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The model's parameter file: 'name value' lines, # starts a comment line. Every name
    must be there once and nothing else, as the model itself requires."""
    params = {}
    for number, raw in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = raw.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise ParameterError(f"{path} line {number}: not 'name value'")
        name, text = fields
        if name not in NAMES:
            raise ParameterError(f"{path} line {number}: unknown parameter {name}")
        if name in params:
            raise ParameterError(f"{path} line {number}: {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise ParameterError(f"{path} line {number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise ParameterError(f"{path} line {number}: {name} is not finite")
        if value < 0:
            raise ParameterError(f"{path} line {number}: {name} is negative")
        params[name] = value
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ParameterError(f"{path} has no {', '.join(missing)}")
    return params


def source_line(path):
    """The first comment line of a parameter file, which names what wrote it."""
    for raw in pathlib.Path(path).read_text().splitlines():
        if raw.startswith("#"):
            return re.sub(r"^#\s*", "", raw)
    return "unknown source"


def main():
    parser = argparse.ArgumentParser(description="model parameters from the block run of the model bench")
    parser.add_argument("--raw", default=None, help="default: $SIGNOFF_DIR/blocks.raw")
    parser.add_argument("output")
    parser.add_argument("--source", default="scripts/model_blocks.py")
    args = parser.parse_args()
    raw = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "blocks.raw")
    try:
        params, missing = measure(read_raw(raw))
        write_parameters(args.output, params, args.source)
    except (RawError, ParameterError, OSError) as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1
    for label in missing:
        print(f"model_blocks: no edge for {label}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
