#!/usr/bin/env python3
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from macro_check import RawError, crossings, read_raw, signal, value_at  # noqa: E402


def first(edges, after):
    return next((t for t in edges if t >= after), None)


def detect_figures(waves):
    """One search of the detect bench: precharge, detect and the LATCH slack of the word.
    Edges before the CLK edge belong to power-up and are passed over. A step that never
    happens is clipped to the end of the run and counted as an error."""
    time = [t * 1e9 for t in waves["time"]]
    half = [v / 2 for v in signal(waves, "vdd")]
    end = time[-1]

    def edges(name, rising):
        return crossings(time, signal(waves, name), half, rising)

    errors = 0
    clock = first(edges("clk", True), time[0])
    if clock is None:
        clock, errors = end, errors + 1
    pre_fall = first(edges("pre_n", False), clock)
    if pre_fall is None:
        pre_fall, errors = end, errors + 1
    pre_rise = first(edges("pre_n", True), pre_fall)
    if pre_rise is None:
        pre_rise, errors = end, errors + 1

    def step(name, rising, after):
        nonlocal errors
        found = first(edges(name, rising), after)
        if found is None:
            errors += 1
            return end
        return found

    reference_fall = step("rmlout", False, pre_fall)
    word_rise = step("mlout", True, pre_rise)
    reference_rise = step("rmlout", True, pre_rise)
    two_rise = step("mlout_two", True, pre_rise)
    latch_fall = step("latch", False, pre_rise)
    errors += two_rise > word_rise
    errors += step("mlout_match", False, pre_fall) >= pre_rise

    # the leaky match keeps MLOUT low and the one-bit miss is stored as a miss
    match_level = signal(waves, "mlout_match")
    held = [v for t, v in zip(time, match_level) if pre_rise <= t <= latch_fall]
    peak = max(held) if held else value_at(time, match_level, pre_rise)
    errors += peak > 0.1 * value_at(time, signal(waves, "vdd"), pre_rise)
    errors += value_at(time, signal(waves, "match"), end) > value_at(time, half, end)

    return {"detect_ns": word_rise - pre_rise, "ref_detect_ns": reference_rise - pre_rise,
            "precharge_ns": reference_fall - pre_fall, "two_miss_detect_ns": two_rise - pre_rise,
            "latch_slack_ns": latch_fall - word_rise, "match_mlout_peak_v": peak, "detect_errors": errors}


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
