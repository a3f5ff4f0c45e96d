#!/usr/bin/env python3
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import stimulus  # noqa: E402

PERIOD_FACTOR = 1.15
PERIOD_MARGIN_NS = 0.2
PRESET_SLOT_NS = 0.1
PRESET_START_NS = 0.05


def code_cycle_ns(params, pm, lm):
    """CLK to READY at codes pm and lm from the parameter file, in ns, with the longer of
    the two reference detect times."""
    detect = max(params["reference_detect_0_s"], params["reference_detect_3_s"])
    seconds = (params["launch_s"] + params["reference_precharge_s"] + params[f"precharge_end_{pm}_s"]
               + detect + params[f"latch_{lm}_s"] + params["reset_s"] + params["ready_s"])
    return seconds * 1e9


def corner_pattern(text, params):
    """The searches with a period before each, 1.15 times that search's cycle from the
    parameter file plus 0.2 ns, so a macro more than about 15 % slower than the model misses
    its next CLK edge. The text must not set a period or clock from READY."""
    pm = lm = 0
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if words and words[0] in ("period", "clocking"):
            raise stimulus.PatternError(f"line {number}: the bench sets '{words[0]}' itself")
        if words and words[0] == "codes" and len(words) == 3 and all(w in "0123" and len(w) == 1 for w in words[1:]):
            pm, lm = int(words[1]), int(words[2])
        if words and words[0] == "search":
            cycle = code_cycle_ns(params, pm, lm)
            if not math.isfinite(cycle) or cycle <= 0:
                raise stimulus.PatternError(f"line {number}: no cycle for codes {pm}/{lm}")
            period = math.ceil((PERIOD_FACTOR * cycle + PERIOD_MARGIN_NS) * 10) / 10
            lines.append(f"period {period:.1f}")
        lines.append(raw)
    return "\n".join(lines) + "\n"


def wave_events(name, wave):
    """(time ns, name, level) at the midpoint of every edge of a stimulus wave."""
    events = []
    for (start, before), (end, after) in zip(wave.points, wave.points[1:]):
        if before != after:
            events.append(((start + end) / 2, name, after))
    return events


def preset_events(presets):
    """Presets become writes through the pins, one word per 0.1 ns slot from 0.05 ns on,
    ahead of the first event of any pattern."""
    events = []
    for slot, (word, content) in enumerate(sorted(presets.items())):
        start = PRESET_START_NS + slot * PRESET_SLOT_NS
        for bit, char in enumerate(stimulus.bits_lsb_first(content)):
            events.append((start, f"wd{bit}", 1 if char in "1I" else 0))
            events.append((start, f"wm{bit}", 1 if char in "01" else 0))
        events.append((start, f"wl{word}", 1))
        events.append((start + 0.02, "we", 1))
        events.append((start + 0.07, "we", 0))
        events.append((start + 0.09, f"wl{word}", 0))
    return events


def bus(state, prefix, width):
    return sum(state.get(f"{prefix}{bit}", 0) << bit for bit in range(width))


def pin_schedule(plan):
    """Lines of the model testbench's schedule: time in ps, then CLK, KEY, PM, LM, WE, WL,
    WD and WM, one line per moment at which a pin changes."""
    if plan.clocking != "schedule":
        raise stimulus.PatternError("the model bench needs a scheduled clock")
    events = preset_events(plan.presets)
    if events and plan.waves:
        first = min((t for name, wave in plan.waves.items() for t, _, _ in wave_events(name, wave)),
                    default=math.inf)
        if max(t for t, _, _ in events) >= first:
            raise stimulus.PatternError("the presets do not fit before the first pin event")
    for name, wave in plan.waves.items():
        events += wave_events(name, wave)
    state = {}
    lines = []
    for time in sorted({t for t, _, _ in events}):
        for _, name, level in (e for e in events if e[0] == time):
            state[name] = level
        lines.append(f"{time * 1000:.3f} {state.get('clk', 0)} {bus(state, 'key', 16):04x} "
                     f"{bus(state, 'pm', 2):02b} {bus(state, 'lm', 2):02b} {state.get('we', 0)} "
                     f"{bus(state, 'wl', 8):02x} {bus(state, 'wd', 16):04x} {bus(state, 'wm', 16):04x}")
    return lines
