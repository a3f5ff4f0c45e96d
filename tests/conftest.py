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
