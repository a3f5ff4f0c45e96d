#!/usr/bin/env python3
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from macro_check import RawError, crossings, current, integral, signal, value_at  # noqa: E402

WORDS = 8
ENERGY_LEAD_NS = 0.6
SAMPLE_BEFORE_NS = 0.05
MISSING_ERROR_PCT = 100.0

SEARCH_LINE = re.compile(r"^search (\d+) clock (\S+) access (\S+) cycle (\S+) energy (\S+) precharge (\S+)$")
STROBE_LINE = re.compile(r"^strobe (\S+) ([01xz]{8})$")
END_LINE = re.compile(r"^end searches (\d+) late_detects (\d+) late_precharges (\d+) ignored_clocks (\d+)$")


class LogError(ValueError):
    pass


def parse_model_log(text):
    """Searches and flags from the model testbench's log. Times come back in ns, energy in J.
    A log without its closing line is a run that stopped early."""
    searches, strobes, end = [], [], None
    for line in text.splitlines():
        if match := SEARCH_LINE.match(line):
            number = int(match.group(1))
            clock, access, cycle, energy, precharge = (float(v) for v in match.groups()[1:])
            searches.append({"number": number, "clock_ns": clock * 1e-3, "access_ns": access * 1e9,
                             "cycle_ns": cycle * 1e9, "energy_j": energy, "precharge_ns": precharge * 1e9})
        elif match := STROBE_LINE.match(line):
            strobes.append((float(match.group(1)) * 1e-3, match.group(2)))
        elif match := END_LINE.match(line):
            names = ("searches", "late_detects", "late_precharges", "ignored_clocks")
            end = dict(zip(names, (int(v) for v in match.groups())))
    if end is None:
        raise LogError("the model log has no end line")
    if end["searches"] != len(searches) or len(strobes) != len(searches):
        raise LogError(f"the model log lists {len(searches)} searches and {len(strobes)} strobes, "
                       f"its end line {end['searches']}")
    for search, (_, bits) in zip(searches, strobes):
        # MATCH prints MSB first, so word 0 is the last character.
        search["match"] = [bits[WORDS - 1 - word] for word in range(WORDS)]
    return searches, end


def macro_searches(waves, clocks):
    """Access, cycle, MATCH and energy of each search of the whole-macro run. clocks are the
    CLK edges of the schedule in ns. An edge that never comes is taken at the end of its
    window, and the search is marked incomplete."""
    time = [t * 1e9 for t in waves["time"]]
    supply = signal(waves, "vdd")
    half = [v / 2 for v in supply]
    clk_rises = crossings(time, signal(waves, "clk"), half, True)
    latch_falls = crossings(time, signal(waves, "xdut.latch"), half, False)
    ready_falls = crossings(time, signal(waves, "ready"), half, False)
    ready_rises = crossings(time, signal(waves, "ready"), half, True)
    matches = [signal(waves, f"match{word}") for word in range(WORDS)]
    seconds = [t * 1e-9 for t in time]
    drawn = [-v * i for v, i in zip(supply, current(waves, "vdd"))]
    found = []
    for index, scheduled in enumerate(clocks):
        end = clocks[index + 1] if index + 1 < len(clocks) else time[-1]
        start = next((t for t in clk_rises if scheduled - 0.1 <= t < end), None)
        complete = start is not None
        start = scheduled if start is None else start
        latch = next((t for t in latch_falls if start <= t < end), None)
        fall = next((t for t in ready_falls if start <= t < end), None)
        rise = next((t for t in ready_rises if fall is not None and fall < t < end), None)
        complete = complete and latch is not None and rise is not None
        sample = end - SAMPLE_BEFORE_NS
        level = value_at(time, half, sample)
        bits = ["1" if value_at(time, m, sample) > level else "0" for m in matches]
        energy_end = end - ENERGY_LEAD_NS if index + 1 < len(clocks) else end
        energy = integral(seconds, drawn, (scheduled - ENERGY_LEAD_NS) * 1e-9, energy_end * 1e-9)
        found.append({"clock_ns": start, "access_ns": (latch if latch is not None else end) - start,
                      "cycle_ns": (rise if rise is not None else end) - start, "match": bits,
                      "energy_j": energy, "complete": complete})
    return found


def percent(model, reference):
    return 100.0 * abs(model - reference) / reference if reference > 0 else MISSING_ERROR_PCT


def compare(model, macro, expected):
    """Figures of the model bench. The search time error is the larger of the worst access
    and the worst cycle error. A search that the macro or the model did not complete counts
    as a 100 % error, and the energy error is over the sum of every search."""
    figures = {"access_error_pct": 0.0, "cycle_error_pct": 0.0, "incomplete_searches": 0,
               "model_match_errors": 0, "macro_match_errors": 0, "match_disagreements": 0}
    for index, circuit in enumerate(macro):
        predicted = model[index] if index < len(model) else None
        if predicted is None or not circuit["complete"]:
            figures["incomplete_searches"] += 1
            figures["access_error_pct"] = max(figures["access_error_pct"], MISSING_ERROR_PCT)
            figures["cycle_error_pct"] = max(figures["cycle_error_pct"], MISSING_ERROR_PCT)
        else:
            figures["access_error_pct"] = max(figures["access_error_pct"],
                                              percent(predicted["access_ns"], circuit["access_ns"]))
            figures["cycle_error_pct"] = max(figures["cycle_error_pct"],
                                             percent(predicted["cycle_ns"], circuit["cycle_ns"]))
        for word in range(WORDS):
            want = str(expected[index][word])
            got_model = predicted["match"][word] if predicted else "x"
            figures["model_match_errors"] += got_model != want
            figures["macro_match_errors"] += circuit["match"][word] != want
            figures["match_disagreements"] += got_model != circuit["match"][word]
    figures["search_time_error_pct"] = max(figures["access_error_pct"], figures["cycle_error_pct"])
    model_energy = sum(s["energy_j"] for s in model[:len(macro)])
    macro_energy = sum(s["energy_j"] for s in macro)
    if len(model) < len(macro):
        figures["energy_error_pct"] = MISSING_ERROR_PCT
    else:
        figures["energy_error_pct"] = percent(model_energy, macro_energy)
    return figures
