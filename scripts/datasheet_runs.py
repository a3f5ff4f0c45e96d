import csv
import json
import math
import pathlib
import re
import tomllib

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
STATISTICS = ("sigma/mean", "sigma", "mean", "3sigma")
PLACE = re.compile(rf"^(\w+)(?: sample (\d+)|, ({'|'.join(map(re.escape, STATISTICS))}) of (\d+) samples)?$")
RUN_FOLDER = re.compile(r"^(\w+?)(?:_sample_(\d+))?$")


class RunError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RunError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{what}: {text!r} is not a finite number")
    return value


# CONFIGURATIONS
def load_config(path, root="."):
    """A configuration with its included files, the lists of each joined in order."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{path}: {error}") from None
    merged = {"name": data.get("name", path.stem), "corner": [], "spec": [], "bench": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = load_config(pathlib.Path(root) / include, root)
        for key in ("corner", "spec", "bench"):
            merged[key] += inner[key]
    for key in ("corner", "spec", "bench"):
        merged[key] += data.get(key, [])
    return merged


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    words = [f"at least {row['min']:g}{unit}" if "min" in row else "",
             f"at most {row['max']:g}{unit}" if "max" in row else ""]
    return ", ".join(word for word in words if word) or "no limit"


# SIGN-OFF REPORT
def read_report(folder):
    """(items by row name, notes, figures) of one configuration's report.json."""
    path = pathlib.Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = list(spec["notes"])
        figures = dict(report["figures"])
        for item in items.values():
            if not isinstance(item["status"], str) or not isinstance(item["text"], str):
                raise TypeError(f"item {item['name']} has no status and text")
    except OSError as error:
        raise RunError(f"no report: {error}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise RunError(f"{path}: garbled report ({error})") from None
    return items, notes, figures


def parse_place(where):
    """(corner, sample, statistic) of a place in values.csv."""
    match = PLACE.match(where)
    if not match:
        raise RunError(f"unparsed place {where!r}")
    corner, sample, statistic, _ = match.groups()
    return corner, int(sample) if sample else None, statistic


def read_values(folder):
    """{row: [(value, corner, sample, statistic, unit)]} from spec/values.csv of a run."""
    path = pathlib.Path(folder) / "spec" / "values.csv"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RunError(f"no values: {error}") from None
    table = list(csv.reader(lines))
    if not table or table[0][:4] != ["row", "where", "value", "unit"]:
        raise RunError(f"{path}: no header row,where,value,unit")
    values = {}
    for line, fields in enumerate(table[1:], 2):
        if len(fields) < 4:
            raise RunError(f"{path}:{line}: too few fields")
        row, where, text, unit = fields[:4]
        corner, sample, statistic = parse_place(where)
        values.setdefault(row, []).append((number(text, f"{path}:{line}"), corner, sample, statistic, unit))
    return values


# BENCH RUNS
def read_printed(path):
    """{name: [values]} of every 'name = number' line of a log."""
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise RunError(f"no log: {error}") from None
    printed = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            printed.setdefault(match.group(1), []).append(number(match.group(2), f"{path}: {match.group(1)}"))
    return printed


def bench_runs(folder, bench):
    """{(corner, sample): {figure: value}} of one bench in a run, from run.log and post.log.
    A figure printed twice in one run is refused, as it would be ambiguous."""
    base = pathlib.Path(folder) / "spec" / bench
    if not base.is_dir():
        raise RunError(f"the run has no bench {bench} ({base})")
    runs = {}
    for run in sorted(base.iterdir()):
        match = RUN_FOLDER.match(run.name)
        if not run.is_dir() or not match:
            continue
        figures = {}
        for log in ("run.log", "post.log"):
            if log == "post.log" and not (run / log).exists():
                continue
            for figure, found in read_printed(run / log).items():
                if len(found) > 1 or figure in figures:
                    raise RunError(f"{run}: {figure} printed more than once")
                figures[figure] = found[0]
        corner, sample = match.group(1), match.group(2)
        runs[(corner, int(sample) if sample else None)] = figures
    if not runs:
        raise RunError(f"bench {bench} has no runs under {base}")
    return runs


def figure_at(runs, figure, corner, sample=None):
    try:
        return runs[(corner, sample)][figure]
    except KeyError:
        where = corner + (f" sample {sample}" if sample else "")
        raise RunError(f"no {figure} at {where}") from None


def sample_values(runs, figure, corner):
    """Values of a figure over the mismatch samples of one corner, in sample order."""
    samples = sorted(sample for where, sample in runs if where == corner and sample is not None)
    if len(samples) < 2:
        raise RunError(f"fewer than two mismatch samples of {figure} at {corner}")
    return [figure_at(runs, figure, corner, sample) for sample in samples]


# WAVEFORMS
def read_wrdata(path, points=None):
    """{name: [values]} of an ngspice wrdata file written with wr_singlescale and wr_vecnames.
    points, when given, is the count of time points that the run printed."""
    try:
        lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise RunError(f"no waveforms: {error}") from None
    if not lines or lines[0][0] != "time":
        raise RunError(f"{path}: the first line does not name the columns")
    names, columns = lines[0], [[] for _ in lines[0]]
    for line, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise RunError(f"{path}:{line}: {len(fields)} columns, the header names {len(names)}")
        for column, text in zip(columns, fields):
            column.append(number(text, f"{path}:{line}"))
    time = columns[0]
    if len(time) < 2 or any(later < earlier for earlier, later in zip(time, time[1:])):
        raise RunError(f"{path}: time is not a rising series")
    if points is not None and len(time) != points:
        raise RunError(f"{path}: {len(time)} time points, the run printed {points}")
    return dict(zip(names, columns))


def crossing(time, values, level, rising, after=None):
    """First time after 'after' at which values cross level in the given direction, by
    linear interpolation, or None."""
    for index in range(1, len(time)):
        if after is not None and time[index] < after:
            continue
        before, now = values[index - 1], values[index]
        if (before < level <= now) if rising else (before > level >= now):
            share = (level - before) / (now - before)
            found = time[index - 1] + share * (time[index] - time[index - 1])
            if after is None or found >= after:
                return found
    return None
