"""The datasheet's plots, drawn from signoff run folders into small PNG files with KLayout.

    $PYTHON_EXE -m analysis.plots --s11 DIR --nf DIR --startup DIR [--out doc]

Each DIR is the --out folder of one `signoff sim signoff/jamix.toml BENCH --corner tt` (make
plots runs them); the runs are found under it by their data files:

    s11_bondwire.png  S11 from 2.2 to 2.7 GHz, one curve per run of the s11 bench
                      (s11_sweep.dat; the bondwire from the run's deck, its last .param lbond)
    nf_shares.png     each group's share of the output noise at 2.44 GHz, as the nf bench's post
                      prints them (post.log: share_G_pct, nf_db, nf_rx_db)
    startup.png       supply current and the I and Q common modes from the 100 ns supply ramp,
                      each averaged over 4 LO periods (startup.dat; settle_ns from the command's log)

Each picture's caption names the command and the commit that drew it (never a path of the
machine); the script prints one line per picture with its run folder. Matplotlib is not on the machine: the axes, curves and
text (KLayout's stroke font, upper case only) are shapes of a layout in pixel units, drawn by
KLayout's LayoutView. Missing or garbled runs exit 1.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from analysis import settle
from analysis.waves import MeasureError, moving_average, read_wrdata, run_cli

BLACK, GREY, LIGHT, BAND = 0x000000, 0x888888, 0xdddddd, 0xe4eefa
COLOURS = (0x1f77b4, 0xd62728, 0x2ca02c, 0xff7f0e, 0x9467bd)
FONT_HEIGHT = 0.8  # the default stroke font's line height at magnification 1, um
ROOT = Path(__file__).resolve().parents[1]
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class Canvas:
    """A picture of width x height pixels, y upward, drawn as layout shapes (1 px = 1 um)."""

    def __init__(self, width, height):
        import klayout.db as db

        self.db = db
        self.width, self.height = width, height
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("plot")
        self.layers = {}
        self.font = db.TextGenerator.default_generator()

    def _layer(self, kind, colour):
        key = (kind, colour)
        if key not in self.layers:
            self.layers[key] = self.layout.layer(len(self.layers) + 1, 0)
        return self.layers[key]

    def fill(self, x0, y0, x1, y1, colour, kind="fill"):
        self.top.shapes(self._layer(kind, colour)).insert(self.db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def line(self, xs, ys, colour, width=1.5, kind="line"):
        points = [self.db.DPoint(float(x), float(y)) for x, y in zip(xs, ys)]
        if len(points) >= 2:
            self.top.shapes(self._layer(kind, colour)).insert(self.db.DPath(points, width))

    def text(self, x, y, words, size=13, colour=BLACK, align="left", valign="bottom", angle=0):
        """words upper-cased (the font has no lower case), size the cap height in pixels."""
        region = self.font.text(str(words).upper(), self.layout.dbu, size / (FONT_HEIGHT * 0.875))
        box = region.bbox()
        dx = {"left": -box.left, "centre": -(box.left + box.right) // 2, "right": -box.right}[align]
        dy = {"bottom": -box.bottom, "middle": -(box.bottom + box.top) // 2, "top": -box.top}[valign]
        region.move(dx, dy)
        if angle:
            region.transform(self.db.ICplxTrans(1.0, angle, False, 0, 0))
        region.move(round(x / self.layout.dbu), round(y / self.layout.dbu))
        self.top.shapes(self._layer("text", colour)).insert(region)

    def save(self, path):
        import klayout.lay as lay

        view = lay.LayoutView()
        view.show_layout(self.layout, False)
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.clear_layers()
        order = {"band": 0, "grid": 1, "fill": 2, "line": 3, "frame": 4, "text": 5}
        for (kind, colour), index in sorted(self.layers.items(), key=lambda item: order[item[0][0]]):
            info = self.layout.get_info(index)
            node = lay.LayerPropertiesNode()
            node.source = f"{info.layer}/{info.datatype}@1"
            node.fill_color = node.frame_color = colour
            node.dither_pattern = 0
            node.width = 0
            view.insert_layer(view.end_layers(), node)
        view.max_hier()
        box = self.db.DBox(0, 0, self.width, self.height)
        view.zoom_box(box)
        view.save_image_with_options(str(path), self.width, self.height, 0, 2, 0, box, False)


class Axes:
    """A plot area of the canvas with linear axes, grid, ticks and labels."""

    def __init__(self, canvas, box, xlim, ylim, xticks, yticks, xlabel="", ylabel="", title=""):
        self.canvas, self.box = canvas, box
        self.xlim, self.ylim = xlim, ylim
        x0, y0, x1, y1 = box
        for tick in xticks:
            x, _ = self.map(tick, ylim[0])
            canvas.line([x, x], [y0, y1], LIGHT, 1.0, "grid")
            canvas.text(x, y0 - 8, _tick(tick), 11, align="centre", valign="top")
        for tick in yticks:
            _, y = self.map(xlim[0], tick)
            canvas.line([x0, x1], [y, y], LIGHT, 1.0, "grid")
            canvas.text(x0 - 8, y, _tick(tick), 11, align="right", valign="middle")
        canvas.line([x0, x1, x1, x0, x0], [y0, y0, y1, y1, y0], BLACK, 1.2, "frame")
        if xlabel:
            canvas.text((x0 + x1) / 2, y0 - 30, xlabel, 12, align="centre", valign="top")
        if ylabel:
            canvas.text(x0 - 52, (y0 + y1) / 2, ylabel, 12, align="centre", valign="bottom", angle=90)
        if title:
            canvas.text(x0, y1 + 10, title, 13)

    def map(self, x, y):
        x0, y0, x1, y1 = self.box
        (a, b), (c, d) = self.xlim, self.ylim
        return x0 + (np.asarray(x, float) - a) / (b - a) * (x1 - x0), y0 + (np.asarray(y, float) - c) / (d - c) * (y1 - y0)

    def plot(self, xs, ys, colour, width=2.0):
        """A curve, cut to the plot area's y range."""
        xs, ys = np.asarray(xs, float), np.clip(np.asarray(ys, float), *self.ylim)
        px, py = self.map(xs, ys)
        self.canvas.line(px, py, colour, width)

    def legend(self, entries, corner="top right"):
        x0, y0, x1, y1 = self.box
        x = x1 - 170 if "right" in corner else x0 + 15
        y = y1 - 20 if "top" in corner else y0 + 15 + 20 * (len(entries) - 1)
        for index, (label, colour) in enumerate(entries):
            self.canvas.line([x, x + 28], [y - 20 * index] * 2, colour, 3.0)
            self.canvas.text(x + 36, y - 20 * index, label, 11, valign="middle")


def _tick(value):
    return f"{value:g}"


def spice_number(text):
    """A SPICE number with an optional scale suffix (1.5n, 5e-10, 2.5N)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*\s*", str(text), re.I)
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * _SUFFIX.get((match.group(2) or "").lower(), 1.0)


def deck_param(deck, name):
    """The value of the last .param NAME = VALUE line of a run's deck (the one ngspice keeps)."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file (the run's deck)")
    found = re.findall(rf"(?im)^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", deck.read_text(errors="replace"))
    if not found:
        raise MeasureError(f"{deck}: no .param {name} line")
    return spice_number(found[-1])


def post_figures(path):
    """The 'name = number' lines of a post.log or a command's log, as a dict; a garbled number fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (did the bench's post script run?)")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, value = line.partition(" = ")
        if equals and re.fullmatch(r"\w+", name.strip()):
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: {line.strip()!r} is not a number") from None
    return figures


def _runs(folder, data):
    """The run folders under folder that hold the file data, sorted; at least one."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    found = sorted(path.parent for path in folder.rglob(data))
    if not found:
        raise MeasureError(f"{folder}: no run holds {data}")
    return found


def provenance(command, root=ROOT):
    """A picture's run for its caption: 'COMMAND at commit HASH', HASH the checkout's HEAD, with
    '+' where tracked files differ from it; never a path of the machine."""
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True)
        dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError("git is not installed: a plot's caption names its commit") from None
    if head.returncode != 0 or dirty.returncode != 0 or not head.stdout.strip():
        raise MeasureError(f"{root}: not a git checkout, so no commit for the caption")
    return f"{command} at commit {head.stdout.strip()}{'+' if dirty.stdout.strip() else ''}"


def _caption(canvas, caption):
    canvas.text(12, 10, caption, 10, GREY)


def s11_data(folder):
    """[(lbond in H, frequency in Hz, S11 in dB)] of every s11 run under folder, by lbond."""
    curves = []
    for run in _runs(folder, "s11_sweep.dat"):
        waves = read_wrdata(run / "s11_sweep.dat")
        if waves.names[0].lower() != "frequency":
            raise MeasureError(f"{run / 's11_sweep.dat'}: the data is over {waves.names[0]}, not frequency")
        curves.append((deck_param(run / "run.sp", "lbond"), waves.scale, waves.column("s11_sweep_db"), run))
    return sorted(curves, key=lambda curve: curve[0])


def plot_s11(folder, path, caption):
    curves = s11_data(folder)
    floor = max(-60, 5 * math.floor(min(float(curve[2].min()) for curve in curves) / 5))
    canvas = Canvas(760, 470)
    axes = Axes(canvas, (90, 80, 730, 430), (2.2, 2.7), (floor, 0), [2.2, 2.3, 2.4, 2.5, 2.6, 2.7],
                list(range(floor, 1, 5)), "frequency (GHz)", "S11 (dB)",
                "S11 at tt, code 8, LO 0 held, extracted core")
    x0, _ = axes.map(2.40, 0)
    x1, _ = axes.map(2.48, 0)
    canvas.fill(x0, 80, x1, 430, BAND, "band")
    canvas.text((x0 + x1) / 2, 422, "band", 10, GREY, align="centre", valign="top")
    axes.plot([2.2, 2.7], [-10, -10], GREY, 1.2)
    entries = []
    for index, (lbond, frequency, s11, _) in enumerate(curves):
        colour = COLOURS[index % len(COLOURS)]
        axes.plot(frequency / 1e9, s11, colour)
        entries.append((f"bondwire {lbond * 1e9:g} nH", colour))
    axes.legend(entries, "bottom right")
    _caption(canvas, caption)
    canvas.save(path)
    return curves[0][3].parent


GROUP_LABELS = (("core", "core (LNA, boost, switches)"), ("coil", "coil"), ("match", "match"), ("bias", "bias"),
                ("lo", "LO ports"), ("rs", "source 50 ohm"), ("load", "load (left out)"), ("next", "next stage (left out)"))


def plot_nf(folder, path, caption):
    runs = _runs(folder, "post.log")
    if len(runs) != 1:
        raise MeasureError(f"{folder}: {len(runs)} nf runs, not one")
    figures = post_figures(runs[0] / "post.log")
    missing = [name for name in ("nf_db", "nf_rx_db", *(f"share_{group}_pct" for group, _ in GROUP_LABELS)) if name not in figures]
    if missing:
        raise MeasureError(f"{runs[0] / 'post.log'}: no {', '.join(missing)}")
    shares = [(label, figures[f"share_{group}_pct"], group in ("load", "next")) for group, label in GROUP_LABELS]
    canvas = Canvas(760, 430)
    top = max(share for _, share, _ in shares)
    limit = 10 * math.ceil(top / 10)
    axes = Axes(canvas, (300, 80, 700, 380), (0, limit), (0, len(shares)), list(range(0, limit + 1, 10)), [],
                "share of the output noise power (%)")
    canvas.text(12, 395, f"nf {figures['nf_db']:.2f} dB at 2.44 GHz, tt; {figures['nf_rx_db']:.2f} dB with load and next stage", 13)
    for index, (label, share, left_out) in enumerate(shares):
        y = len(shares) - index - 0.5
        xa, ya = axes.map(0, y - 0.3)
        xb, yb = axes.map(share, y + 0.3)
        canvas.fill(xa, ya, xb, yb, LIGHT if left_out else COLOURS[0])
        canvas.text(292, (ya + yb) / 2, label, 11, align="right", valign="middle")
        canvas.text(xb + 6, (ya + yb) / 2, f"{share:.1f}", 11, valign="middle")
    _caption(canvas, caption)
    canvas.save(path)
    return runs[0]


def plot_startup(folder, path, caption, periods=4):
    runs = _runs(folder, "startup.dat")
    if len(runs) != 1:
        raise MeasureError(f"{folder}: {len(runs)} start-up runs, not one")
    waves = read_wrdata(runs[0] / "startup.dat")
    if waves.names[0].lower() != "time":
        raise MeasureError(f"{runs[0] / 'startup.dat'}: the data is over {waves.names[0]}, not time")
    t = waves.scale
    ip, in_, qp, qn = (waves.column(name) for name in ("v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)"))
    width = settle.lo_window(periods, settle.F_LO)
    step = 2e-9
    grid, current = moving_average(t, -waves.column("i(vsup)"), width, step)
    _, cm_i = moving_average(t, 0.5 * (ip + in_), width, step)
    _, cm_q = moving_average(t, 0.5 * (qp + qn), width, step)
    settle_ns = post_figures(runs[0] / "command.log").get("settle_ns")
    end = t[-1] * 1e9
    ticks = [value for value in range(0, int(end) + 1, 250)]
    canvas = Canvas(760, 560)
    top_limit = 100 * math.ceil(current.max() * 1e6 / 100)
    upper = Axes(canvas, (90, 320, 730, 520), (0, end), (0, top_limit), ticks, list(range(0, top_limit + 1, 100)),
                 "", "supply (uA)", "start-up at tt: 100 ns supply ramp, LO running, code 8")
    upper.plot(grid * 1e9, current * 1e6, COLOURS[0])
    low = 0.1 * math.floor(min(cm_i.min(), cm_q.min()) * 10)
    high = 0.1 * math.ceil(max(cm_i.max(), cm_q.max()) * 10)
    lower = Axes(canvas, (90, 90, 730, 270), (0, end), (low, high), ticks,
                 [round(low + 0.2 * k, 1) for k in range(int(round((high - low) / 0.2)) + 1)],
                 "time (ns)", "common mode (V)")
    lower.plot(grid * 1e9, cm_i, COLOURS[0])
    lower.plot(grid * 1e9, cm_q, COLOURS[1])
    lower.legend([("I pair", COLOURS[0]), ("Q pair", COLOURS[1])], "bottom right")
    if settle_ns is not None:
        for axes in (upper, lower):
            x, _ = axes.map(settle_ns, 0)
            canvas.line([x, x], [axes.box[1], axes.box[3]], GREY, 1.2)
        canvas.text(x + 6, 340, f"settled {settle_ns:.0f} ns", 11, GREY)
    _caption(canvas, caption)
    canvas.save(path)
    return runs[0]


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.plots", description=__doc__.split("\n")[0])
    parser.add_argument("--s11", help="signoff sim folder of the s11 bench")
    parser.add_argument("--nf", help="signoff sim folder of the nf bench")
    parser.add_argument("--startup", help="signoff sim folder of the startup bench")
    parser.add_argument("--out", default="doc", help="folder for the PNG files (default doc)")
    args = parser.parse_args(argv)
    jobs = [(args.s11, "s11_bondwire.png", plot_s11), (args.nf, "nf_shares.png", plot_nf),
            (args.startup, "startup.png", plot_startup)]
    if not any(folder for folder, _, _ in jobs):
        raise MeasureError("nothing to plot: give --s11, --nf or --startup")
    out = Path(args.out)
    if not out.is_dir():
        raise MeasureError(f"{out}: no such folder")
    caption = provenance("make plots")
    for folder, name, plot in jobs:
        if folder:
            source = plot(folder, out / name, caption)
            print(f"{out / name}: from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("plots", _main))
