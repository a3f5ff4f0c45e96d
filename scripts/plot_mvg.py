import math
import pathlib
import shutil
import subprocess
import tempfile

FONT = "DejaVu-Sans"
COLORS = ["#1f5fa8", "#c0392b", "#2e8b57", "#8e44ad", "#d4820a", "#5d6d7e", "#17a5b8"]
GRID = "#dddddd"


class PlotError(Exception):
    pass


def nice_ticks(low, high, count=6):
    """Round tick values covering low to high, about count of them."""
    if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
        raise PlotError(f"no axis from {low} to {high}")
    raw = (high - low) / count
    magnitude = 10 ** math.floor(math.log10(raw))
    step = next(factor * magnitude for factor in (1, 2, 2.5, 5, 10) if factor * magnitude >= 0.75 * raw)
    first = math.ceil(low / step - 1e-9) * step
    ticks = []
    value = first
    while value <= high + step * 1e-9:
        ticks.append(round(value, 12))
        value = first + len(ticks) * step
    return ticks, step


def tick_text(value, step):
    decimals = next(places for places in range(7) if abs(step * 10 ** places - round(step * 10 ** places)) < 1e-6)
    return f"{value:.{decimals}f}"


def quoted(words):
    # MVG text sits in single quotes, and ImageMagick reads % as an escape in it.
    return "'" + str(words).replace("\\", "\\\\").replace("'", "\\'").replace("%", "%%") + "'"


class Canvas:
    def __init__(self, width, height):
        self.width, self.height = width, height
        self.commands = [f"viewbox 0 0 {width} {height}", "fill white", f"rectangle 0,0 {width},{height}"]

    def line(self, points, color="black", width=1.0, dash=None):
        if len(points) < 2:
            return
        self.commands += ["push graphic-context", "fill none", f"stroke {color}", f"stroke-width {width}"]
        if dash:
            self.commands.append(f"stroke-dasharray {dash[0]} {dash[1]}")
        self.commands.append("polyline " + " ".join(f"{x:.1f},{y:.1f}" for x, y in points))
        self.commands.append("pop graphic-context")

    def rectangle(self, left, top, right, bottom, fill, stroke=None):
        self.commands += ["push graphic-context", f"fill {fill}", f"stroke {stroke or 'none'}",
                          f"rectangle {left:.1f},{top:.1f} {right:.1f},{bottom:.1f}", "pop graphic-context"]

    def circle(self, x, y, radius, fill):
        self.commands += ["push graphic-context", f"fill {fill}", "stroke none",
                          f"circle {x:.1f},{y:.1f} {x + radius:.1f},{y:.1f}", "pop graphic-context"]

    def text(self, x, y, words, size=12, anchor="start", color="black", angle=0, weight=400):
        self.commands += ["push graphic-context", f"font {FONT}", f"font-size {size}", f"font-weight {weight}",
                          f"fill {color}", "stroke none", f"text-anchor {anchor}",
                          f"translate {x:.1f},{y:.1f}", f"rotate {angle}", f"text 0,0 {quoted(words)}",
                          "pop graphic-context"]

    def title(self, words, subtitle=None):
        self.text(self.width / 2, 20, words, size=14, anchor="middle", weight=700)
        if subtitle:
            self.text(self.width / 2, 38, subtitle, size=11, anchor="middle", color="#333333")

    def write_png(self, path):
        convert = shutil.which("magick") or shutil.which("convert")
        if not convert:
            raise PlotError("ImageMagick (magick or convert) is not on PATH")
        with tempfile.TemporaryDirectory() as folder:
            source = pathlib.Path(folder) / "plot.mvg"
            source.write_text("\n".join(self.commands) + "\n")
            command = [convert, f"mvg:{source}", "-strip", "-colors", "64", f"png8:{path}"]
            result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or not pathlib.Path(path).is_file():
            raise PlotError(f"ImageMagick failed on {path}: {result.stderr.strip()}")


class Axes:
    """A plot box on a canvas, with data ranges mapped onto it."""

    def __init__(self, canvas, box, xrange, yrange, xlabel="", ylabel="", title="", yticks=True, xticks=True):
        self.canvas = canvas
        self.left, self.top, self.width, self.height = box
        self.xlow, self.xhigh = xrange
        self.ylow, self.yhigh = yrange
        if not self.xhigh > self.xlow or not self.yhigh > self.ylow:
            raise PlotError(f"empty axis range {xrange} {yrange}")
        right, bottom = self.left + self.width, self.top + self.height
        if xticks:
            ticks, step = nice_ticks(self.xlow, self.xhigh)
            for value in ticks:
                x = self.x(value)
                canvas.line([(x, self.top), (x, bottom)], GRID)
                canvas.line([(x, bottom), (x, bottom + 4)])
                canvas.text(x, bottom + 16, tick_text(value, step), size=10, anchor="middle")
        if yticks:
            ticks, step = nice_ticks(self.ylow, self.yhigh, 4)
            for value in ticks:
                y = self.y(value)
                canvas.line([(self.left, y), (right, y)], GRID)
                canvas.line([(self.left - 4, y), (self.left, y)])
                canvas.text(self.left - 6, y + 4, tick_text(value, step), size=10, anchor="end")
        canvas.line([(self.left, self.top), (right, self.top), (right, bottom), (self.left, bottom),
                     (self.left, self.top)])
        if xlabel:
            canvas.text(self.left + self.width / 2, bottom + 32, xlabel, size=11, anchor="middle")
        if ylabel:
            canvas.text(self.left - 38, self.top + self.height / 2, ylabel, size=11, anchor="middle", angle=-90)
        if title:
            canvas.text(self.left + self.width / 2, self.top - 6, title, size=11, anchor="middle", weight=700)

    def x(self, value):
        return self.left + (value - self.xlow) / (self.xhigh - self.xlow) * self.width

    def y(self, value):
        return self.top + (self.yhigh - value) / (self.yhigh - self.ylow) * self.height

    def plot(self, xs, ys, color, width=1.5, dash=None):
        points = [(self.x(x), self.y(min(max(y, self.ylow), self.yhigh)))
                  for x, y in zip(xs, ys) if self.xlow <= x <= self.xhigh]
        self.canvas.line(points, color, width, dash)

    def vline(self, value, color, dash=(4, 3), label=None):
        x = self.x(value)
        self.canvas.line([(x, self.top), (x, self.top + self.height)], color, 1.2, dash)
        if label:
            self.canvas.text(x + 3, self.top + 12, label, size=10, color=color)

    def legend(self, entries, x=None, y=None):
        x = self.left + 8 if x is None else x
        y = self.top + 14 if y is None else y
        for label, color in entries:
            self.canvas.line([(x, y - 4), (x + 18, y - 4)], color, 2.5)
            self.canvas.text(x + 22, y, label, size=10)
            x += 30 + 6.5 * len(label)
