#!/usr/bin/env python3
import argparse
import pathlib
import sys
from dataclasses import dataclass, field

WORDS = 8
BITS = 16
EDGE_NS = 0.04
SOURCE_OHMS = 1000
SETUP_NS = 0.3
SHORT_HIGH_NS = 0.5
# Key edges placed against CLK by a bench parameter (seconds), with the range that the
# parameter may take. The bench defines both parameters, once for every corner.
KEY_SHIFTS = {"setup": ("key_setup", -1, 0.0, 0.25), "hold": ("key_hold", 1, 0.05, 0.5)}
KEY_MODES = ("setup", "hold")
# A setup search raises CLK this long after its slot starts, so the complement of its key
# has reached every search line before the key itself moves.
KEY_LEAD_NS = 1.0


class PatternError(ValueError):
    pass


@dataclass
class Search:
    key: str
    clock_ns: float
    end_ns: float
    pm: int
    lm: int
    expected: list
    mode: str = ""


@dataclass
class Schedule:
    stop_ns: float
    clocking: str = "schedule"
    max_step_ps: float = 10.0
    first_key: str = ""
    searches: list = field(default_factory=list)
    presets: dict = field(default_factory=dict)
    waves: dict = field(default_factory=dict)


def word_matches(content, key):
    """Ternary compare: content and key are MSB-first strings."""
    if "I" in content:
        return False
    return all(c == "X" or c == k for c, k in zip(content, key))


def bits_lsb_first(text):
    return [text[BITS - 1 - i] for i in range(BITS)]


def check_word(text, line_number, allowed):
    if len(text) != BITS or any(c not in allowed for c in text):
        raise PatternError(f"line {line_number}: '{text}' is not {BITS} of {allowed}")


class Wave:
    """Piecewise-linear logic input with finite edges. An edge may be shifted from its time
    by a bench parameter (a KEY_SHIFTS entry), and then has to follow the previous edge for
    every value in the parameter's range."""

    def __init__(self, level=0):
        self.points = [(0.0, level)]
        self.shifts = [""]
        self.latest = 0.0

    def set(self, time_ns, level, shift=""):
        last_level = self.points[-1][1]
        earliest, latest = time_ns, time_ns
        if shift:
            _, sign, low, high = KEY_SHIFTS[shift]
            earliest, latest = sorted((time_ns + sign * low, time_ns + sign * high))
        if earliest < self.latest:
            raise PatternError(f"event at {earliest:.3f} ns comes before {self.latest:.3f} ns")
        if level != last_level:
            self.points += [(time_ns, last_level), (time_ns + EDGE_NS, level)]
            self.shifts += [shift, shift]
            self.latest = latest + EDGE_NS

    def pwl(self):
        def moment(time, shift):
            if not shift:
                return f"{time:.3f}n"
            name, sign, _, _ = KEY_SHIFTS[shift]
            return f"{{{time:.3f}e-9{'+' if sign > 0 else '-'}{name}}}"
        return " ".join(f"{moment(t, shift)} {{vlogic*{v}}}" for (t, v), shift in zip(self.points, self.shifts))


def parse(path):
    text = pathlib.Path(path).read_text()
    settings = {"period": 2.5, "write_slot": 1.5, "start": 1.0, "tail": 1.0, "clocking": "schedule",
                "max_step": 10.0}
    steps = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        word = line[0]
        if word == "clocking" and len(line) == 2 and line[1] in ("schedule", "ready"):
            settings[word] = line[1]
        elif word == "period" and len(line) == 2 and any(step[0] == "search" for step in steps):
            try:
                steps.append(("period", float(line[1])))
            except ValueError:
                raise PatternError(f"line {number}: '{line[1]}' is not a number") from None
        elif word in settings and word != "clocking" and len(line) == 2:
            try:
                settings[word] = float(line[1])
            except ValueError:
                raise PatternError(f"line {number}: '{line[1]}' is not a number") from None
        elif word == "codes" and len(line) == 3 and all(v in "0123" and len(v) == 1 for v in line[1:]):
            steps.append(("codes", int(line[1]), int(line[2])))
        elif word in ("write", "preset") and len(line) == 3 and line[1] in [str(w) for w in range(WORDS)]:
            check_word(line[2], number, "01XI")
            steps.append((word, int(line[1]), line[2]))
        elif word == "search" and len(line) >= 2:
            check_word(line[1], number, "01")
            modes = line[2:]
            known = len(modes) <= 1 and all(m in ("short", "early") + KEY_MODES for m in modes)
            known = known or (sorted(modes) == sorted(KEY_MODES))
            if not known:
                raise PatternError(f"line {number}: unknown search mode '{' '.join(modes)}'")
            steps.append(("search", line[1], " ".join(m for m in KEY_MODES + ("short", "early") if m in modes)))
        else:
            raise PatternError(f"line {number}: cannot read '{raw.strip()}'")
    searches = [s for s in steps if s[0] == "search"]
    if not searches:
        raise PatternError(f"{path}: no search")
    if settings["clocking"] == "ready":
        check_ready_clocked(searches)
    if not 10.0 <= settings["max_step"] <= 50.0:
        raise PatternError(f"{path}: max_step {settings['max_step']} ps lies outside 10 to 50 ps")
    return settings, steps


def check_ready_clocked(searches):
    """A bench clocked from READY toggles every key bit each search and has no special CLK."""
    first = searches[0][1]
    complement = "".join("1" if c == "0" else "0" for c in first)
    for index, (_, key, mode) in enumerate(searches):
        if mode:
            raise PatternError(f"search {index + 1}: '{mode}' needs a scheduled clock")
        if key != (first if index % 2 == 0 else complement):
            raise PatternError(f"search {index + 1}: a READY-clocked key must alternate {first} and {complement}")


def schedule(path):
    settings, steps = parse(path)
    names = (["clk", "we"] + [f"key{i}" for i in range(BITS)] + ["pm0", "pm1", "lm0", "lm1"]
             + [f"wl{w}" for w in range(WORDS)] + [f"wd{i}" for i in range(BITS)]
             + [f"wm{i}" for i in range(BITS)])
    waves = {name: Wave() for name in names}
    contents = {}
    result = Schedule(stop_ns=0.0, waves=waves, clocking=settings["clocking"],
                      max_step_ps=settings["max_step"])
    ready_clocked = settings["clocking"] == "ready"
    if ready_clocked:
        for name in ["clk"] + [f"key{i}" for i in range(BITS)]:
            del waves[name]
        waves["start"] = Wave()
    time = settings["start"]
    period = settings["period"]
    pm = lm = 0

    for step in steps:
        kind = step[0]
        if kind == "period":
            period = step[1]
        elif kind == "codes":
            pm, lm = step[1], step[2]
            for bit in range(2):
                waves[f"pm{bit}"].set(time, (pm >> bit) & 1)
                waves[f"lm{bit}"].set(time, (lm >> bit) & 1)
        elif kind == "preset":
            contents[step[1]] = step[2]
            result.presets[step[1]] = step[2]
        elif kind == "write":
            word, content = step[1], step[2]
            contents[word] = content
            for bit, char in enumerate(bits_lsb_first(content)):
                data = 1 if char in "1I" else 0
                mask = 1 if char in "01" else 0
                waves[f"wd{bit}"].set(time, data)
                waves[f"wm{bit}"].set(time, mask)
            waves[f"wl{word}"].set(time, 1)
            waves["we"].set(time + 0.2, 1)
            waves["we"].set(time + settings["write_slot"] - 0.3, 0)
            waves[f"wl{word}"].set(time + settings["write_slot"] - 0.1, 0)
            time += settings["write_slot"]
        else:
            key, mode = step[1], step[2]
            missing = [w for w in range(WORDS) if w not in contents]
            if missing:
                raise PatternError(f"search {key} before words {missing} are set")
            clock = time + (KEY_LEAD_NS if "setup" in mode else SETUP_NS)
            if ready_clocked:
                if not result.searches:
                    result.first_key = key
                    waves["start"].set(clock, 1)
                expected = [int(word_matches(contents[w], key)) for w in range(WORDS)]
                time += period
                result.searches.append(Search(key, clock, time + SETUP_NS, pm, lm, expected, mode))
                continue
            # A setup search changes every key bit from its complement exactly key_setup before
            # CLK, and a hold search changes every bit to its complement key_hold after CLK.
            keys = [int(char) for char in bits_lsb_first(key)]
            for bit, level in enumerate(keys):
                if "setup" in mode:
                    waves[f"key{bit}"].set(time, 1 - level)
                    waves[f"key{bit}"].set(clock, level, "setup")
                else:
                    waves[f"key{bit}"].set(time, level)
            high = SHORT_HIGH_NS if mode == "short" else period / 2
            waves["clk"].set(clock, 1)
            if mode == "early":
                waves["clk"].set(clock + 0.25, 0)
                waves["clk"].set(clock + 0.5, 1)
                waves["clk"].set(clock + 0.75, 0)
            else:
                waves["clk"].set(clock + high, 0)
            if mode == "short":
                for bit, char in enumerate(bits_lsb_first(key)):
                    waves[f"key{bit}"].set(clock + high + 0.05, 1 - int(char))
            if "hold" in mode:
                for bit, level in enumerate(keys):
                    waves[f"key{bit}"].set(clock, 1 - level, "hold")
            expected = [int(word_matches(contents[w], key)) for w in range(WORDS)]
            time += period
            result.searches.append(Search(key, clock, time + SETUP_NS, pm, lm, expected, mode))
    result.stop_ns = time + settings["tail"]
    result.searches[-1].end_ns = result.stop_ns
    return result


def initial_conditions(presets):
    lines = []
    for word, content in sorted(presets.items()):
        for bit, char in enumerate(bits_lsb_first(content)):
            q0 = 1 if char in "1I" else 0
            q1 = 1 if char in "0I" else 0
            # the drawn row is extracted flat, so a cell's nodes are named xc0_q0 and so on
            cell = f"xdut.xarr.xrow{word}.xc{bit}"
            lines.append(f".ic v({cell}_q0)={{vlogic*{q0}}} v({cell}_q0b)={{vlogic*{1 - q0}}}"
                         f" v({cell}_q1)={{vlogic*{q1}}} v({cell}_q1b)={{vlogic*{1 - q1}}}")
    return lines


def render(path):
    plan = schedule(path)
    lines = [f"* stimulus for {pathlib.Path(path).name}, written by scripts/stimulus.py"]
    for name, wave in plan.waves.items():
        lines.append(f"v{name} {name}_source 0 pwl({wave.pwl()})")
        lines.append(f"r{name} {name}_source {name} {SOURCE_OHMS}")
    if plan.clocking == "ready":
        lines.append("* keys from the bench's toggle, which starts low and flips at every search")
        for bit, char in enumerate(bits_lsb_first(plan.first_key)):
            lines.append(f"rkey{bit} toggle_{'qb' if char == '1' else 'q'} key{bit} {SOURCE_OHMS}")
    lines += initial_conditions(plan.presets)
    for number, search in enumerate(plan.searches, 1):
        lines.append(f".param clock{number}={search.clock_ns:.3f}n")
    lines.append(f".param pattern_stop={plan.stop_ns:.3f}n")
    # The operating point of the whole macro takes minutes at slow and may not converge with
    # the latches forced, so the run starts from the initial conditions and settles before
    # the first event.
    # ngspice caps the time step at the print step, and 10 ps moves edges by about 3 ps
    # against 5 ps while the whole macro runs 1.5 times faster. Benches whose checks hold
    # far more than 10 ps of margin may allow a longer largest step (max_step).
    if plan.max_step_ps == 10.0:
        lines.append(f".tran 10p {plan.stop_ns:.3f}n uic")
    else:
        lines.append(f".tran 10p {plan.stop_ns:.3f}n 0 {plan.max_step_ps:g}p uic")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="ngspice stimulus from a search pattern")
    parser.add_argument("pattern")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        text = render(args.pattern)
    except (PatternError, OSError) as error:
        print(f"stimulus: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
