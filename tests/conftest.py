import pathlib
import struct
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))


def write_raw(path, columns):
    """ngspice binary raw file from {name: values}, time first."""
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    body = b"".join(struct.pack(f"<{len(names)}d", *(columns[n][i] for n in names))
                    for i in range(points))
    pathlib.Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body)


def level(t, edges, start_high=False, vdd=1.2, ramp_ns=0.01):
    """A logic level with linear edges of ramp_ns centred on the given times (ns)."""
    high = 1.0 if start_high else 0.0
    for edge in sorted(edges):
        if t < edge - ramp_ns / 2:
            break
        target = 1.0 - high
        if t < edge + ramp_ns / 2:
            return vdd * (high + (target - high) * (t - edge + ramp_ns / 2) / ramp_ns)
        high = target
    return vdd * high
