#!/usr/bin/env python3
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from macro_check import RawError, crossings, read_raw, signal, value_at  # noqa: E402

RESET_NODES = ("xword.ml", "xword.xsa_sn", "xtwo.ml", "xtwo.xsa_sn", "xmatch.ml", "xmatch.xsa_sn",
               "xref.ml", "xref.xsa.sn")

# A step that never happens gives this slack, so the slack row fails as well as the error count.
MISSING_SLACK_NS = -10.0

# A matching row whose sampler never switches, or a CHK that never rises, gives this margin.
MISSING_MARGIN_MV = -1000.0


def first(edges, after):
    return next((t for t in edges if t >= after), None)


def last_before(edges, start, stop):
    inside = [t for t in edges if start <= t <= stop]
    return inside[-1] if inside else None


def excursions(time, values, level, start):
    """(begin, end) of every interval after start where values stay above level."""
    found, begin = [], None
    for t, v in zip(time, values):
        if t < start:
            continue
        if v > level and begin is None:
            begin = t
        elif v <= level and begin is not None:
            found.append((begin, t))
            begin = None
    if begin is not None:
        found.append((begin, time[-1]))
    return found


def detect_figures(waves):
    """One search of the detect bench. Edges before the CLK edge belong to power-up and
    are passed over. A step that never happens is clipped to the end of the run and
    counted as an error."""
    time = [t * 1e9 for t in waves["time"]]
    supply = signal(waves, "vdd")
    half = [v / 2 for v in supply]
    end = time[-1]
    errors = 0

    def edges(name, rising):
        return crossings(time, signal(waves, name), half, rising)

    def step(name, rising, after):
        nonlocal errors
        found = first(edges(name, rising), after) if after is not None else None
        if found is None:
            errors += 1
            return end
        return found

    clock = step("clk", True, time[0])
    pre_fall = step("pre_n", False, clock)
    pre_rise = step("pre_n", True, pre_fall)
    reference_fall = step("rmlout", False, pre_fall)
    word_rise = step("mlout", True, pre_rise)
    reference_rise = step("rmlout", True, pre_rise)
    two_rise = step("mlout_two", True, pre_rise)
    latch_rise = step("latch", True, pre_rise)
    latch_fall = step("latch", False, latch_rise)
    reset_rise = step("mlrst", True, latch_rise)
    errors += two_rise > word_rise
    errors += step("mlout_match", False, pre_fall) >= pre_rise

    # leaky match holds MLOUT low through evaluate and the strobe
    match_level = signal(waves, "mlout_match")
    held = [v for t, v in zip(time, match_level) if pre_rise <= t <= latch_fall]
    peak = max(held) if held else value_at(time, match_level, pre_rise)
    errors += peak > 0.1 * value_at(time, supply, pre_rise)

    # stored results, one-bit and two-bit misses as misses, the leaky word as a match
    for name, expect_match in (("match", False), ("match_two", False), ("match_match", True)):
        stored_high = value_at(time, signal(waves, name), end) > value_at(time, half, end)
        errors += stored_high != expect_match

    # Slack at the word's latch, from the later of LATCH opening and its input node
    # reaching the miss level, to LATCH falling. The storage node is not timed,
    # because after power-up it may or may not already hold a miss, and its flip would
    # make the slack two-valued over the samples. It must hold the miss at the end.
    ready = last_before(crossings(time, signal(waves, "xlatch_word.mlb"), half, False), pre_rise, latch_fall)
    stored_miss = value_at(time, signal(waves, "xlatch_word.q"), end) > value_at(time, half, end)
    if latch_fall < end and ready is not None and stored_miss:
        slack = latch_fall - max(ready, latch_rise)
        arrival = latch_fall - ready
    else:
        slack = arrival = MISSING_SLACK_NS
        errors += ready is None

    # Cut-off margin of the leaky match: its SN when CHK rises, less its SN when its own
    # sampler output fell through half VDD. The sampler's delay is part of its level.
    check = first(edges("chk", True), pre_fall)
    errors += check is None or check >= pre_rise
    sampled = last_before(edges("xmatch.xsa_low", False), pre_fall, pre_rise)
    match_sn = signal(waves, "xmatch.xsa_sn")
    if check is None or sampled is None:
        margin = MISSING_MARGIN_MV
    else:
        margin = 1e3 * (value_at(time, match_sn, check) - value_at(time, match_sn, sampled))

    # LATCH above 10 % of VDD anywhere after CLK except in the strobe itself
    tenth = 0.1 * max(supply)
    strays = [span for span in excursions(time, signal(waves, "latch"), tenth, clock)
              if not (span[0] <= latch_fall and span[1] >= latch_rise)]
    latch_strays = len(strays)
    errors += latch_strays

    # every ML and SN below 10 % of VDD after MLRST rises
    settle = reset_rise
    for name in RESET_NODES:
        values = signal(waves, name)
        if values[-1] >= tenth:
            errors += 1
            settle = end
            continue
        falls = [t for t in crossings(time, values, [tenth] * len(time), False) if t >= reset_rise]
        settle = max([settle] + falls[-1:])

    return {"detect_ns": word_rise - pre_rise, "ref_detect_ns": reference_rise - pre_rise,
            "precharge_ns": reference_fall - pre_fall, "two_miss_detect_ns": two_rise - pre_rise,
            "latch_slack_ns": slack, "arrival_slack_ns": arrival, "latch_width_ns": latch_fall - latch_rise,
            "cut_match_margin_mv": margin, "chk_ns": (check if check is not None else end) - pre_fall,
            "reset_ns": settle - reset_rise, "match_mlout_peak_v": peak,
            "latch_strays": latch_strays, "detect_errors": errors}


def main():
    parser = argparse.ArgumentParser(description="detect time and LATCH slack of one search")
    parser.add_argument("--raw", default=None, help="default: $SIGNOFF_DIR/detect.raw")
    args = parser.parse_args()
    raw = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "detect.raw")
    try:
        result = detect_figures(read_raw(raw))
    except (RawError, OSError, ValueError) as error:
        print(f"detect_check: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
