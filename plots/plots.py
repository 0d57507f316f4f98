# the datasheet's plots from the runs of make plots, and their list doc/plots.md:
#   plots.py bode|noise|clock|startup PNG [--corners ..] [--amplitudes ..] RUNS_EXTRACTED RUNS_SCHEMATIC
#   plots.py hd3 PNG --commit C CSV
#   plots.py list MD --commit C PNG...
# a run set is the --out folder of one signoff sim (build/plots/BENCH-VIEW) with its stamp done
# (signoff's exit status, the set's CPU time, the commit of the tree it ran on); each png keeps
# its runs in its text chunks
import argparse
import io
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.patches  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/outside/outside.toml"
F0 = 6000.0
CORNER_COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
VIEW_STYLES = {"extracted": "-", "schematic": "--"}
SIZE = (8.0, 5.0)
DPI = 100


class RunError(Exception):
    pass


def read_wrdata(path):
    # {vector name: array} of a record written by wrdata with wr_singlescale and wr_vecnames
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such record")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or re.fullmatch(r"[-+.\deE]+", names[0]):
        raise RunError(f"{path}: no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise RunError(f"{path} line {number}: garbled, {len(fields)} fields where {len(names)} are named")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RunError(f"{path} line {number}: garbled, not numbers") from None
        if not all(map(math.isfinite, values)):
            raise RunError(f"{path} line {number}: garbled, a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise RunError(f"{path}: record too short ({len(rows)} rows)")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RunError(f"{path}: its scale does not increase")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def read_figures(log):
    # {name: value} of the 'name = number' lines of a post's log
    figures = {}
    for line in Path(log).read_text().split("\n"):
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        # a figure that is no finite number was not measured
        if math.isfinite(value):
            figures[match[1]] = value
    return figures


class RunSet:
    # the runs of one signoff sim of one bench in one view

    def __init__(self, folder, bench):
        self.folder = Path(folder)
        self.bench = bench
        self.view = self.folder.name.rsplit("-", 1)[-1]
        if self.view not in VIEW_STYLES:
            raise RunError(f"{self.folder}: the folder names no view (extracted or schematic)")
        stamp = self.folder / "done"
        if not stamp.is_file():
            raise RunError(f"{stamp}: the run set did not finish")
        words = stamp.read_text().split()
        if len(words) < 6 or words[0] != "status" or words[2] != "cpu_s" or words[4] != "commit":
            raise RunError(f"{stamp}: garbled stamp '{' '.join(words)}'")
        try:
            self.status = int(words[1])
            self.cpu_s = float(words[3])
        except ValueError:
            raise RunError(f"{stamp}: garbled stamp '{' '.join(words)}'") from None
        self.commit = " ".join(words[5:])
        self.log = self.folder.parent / f"{self.folder.name}.log"

    def fail(self, why):
        tail = self.log.read_text().strip().split("\n")[-5:] if self.log.is_file() else []
        raise RunError("\n".join([f"{self.folder}: {why}", *tail]))

    def require_clean(self):
        if self.status != 0:
            self.fail(f"signoff sim exited with status {self.status}")

    def point(self, name):
        # the folder of one run (a corner, or a corner and a parameter), checked for ngspice errors
        folder = self.folder / "spec" / self.bench / name
        if not folder.is_dir():
            self.fail(f"no run {name}")
        run_log = folder / "run.log"
        if not run_log.is_file():
            self.fail(f"run {name} has no log")
        errors = [line for line in run_log.read_text().split("\n") if re.match(r"\s*error\b", line, re.I)]
        if errors:
            self.fail(f"run {name}: {errors[0].strip()}")
        return folder

    def measured(self, name, required):
        # (figures, None) of a run whose post measured it, or (None, reason) where the post refused
        folder = self.point(name)
        post = folder / "post.log"
        if not post.is_file():
            self.fail(f"run {name} has no post log: it was not measured")
        figures = read_figures(post)
        if all(key in figures for key in required):
            return figures, None
        refusals = [line.split(":", 1)[1].strip() for line in post.read_text().split("\n")
                    if line.startswith(f"{self.bench}:")]
        if not refusals:
            self.fail(f"run {name}: the post printed neither {', '.join(required)} nor a reason")
        refusals += [line[len("note: "):] for line in post.read_text().split("\n")
                     if line.startswith("note: ") and "withheld" in line]
        if self.status == 0:
            self.fail(f"run {name} was refused, yet signoff sim passed")
        return None, " (".join(refusals[:2]) + ")" * (len(refusals) > 1)


def limits():
    with open(ROOT / "signoff/readout.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["name"]: row for row in rows}


def phase_near_6k(frequency, degrees):
    # the continuous phase moved by whole turns so that its 6 kHz value lies in (-180, 180]
    at = np.interp(F0, frequency, degrees)
    turns = math.ceil((at - 180) / 360)
    return degrees - 360 * turns


def footer(figure, commit, what, target="make plots"):
    figure.get_layout_engine().set(rect=(0, 0.025, 1, 0.975))
    figure.text(0.005, 0.004, f"{target}, commit {commit}: {what}", fontsize=6.5, color="0.45",
                ha="left", va="bottom")


def save(figure, png, commit, runs, cpu_s, title):
    # a palette of 128 colours keeps a plot of many lines small
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT)
    info = PngImagePlugin.PngInfo()
    for key, value in (("Title", title), ("Runs", runs), ("Commit", commit), ("Cpu", f"{cpu_s:.0f}")):
        info.add_text(key, value)
    data = io.BytesIO()
    image.save(data, format="png", optimize=True, pnginfo=info)
    if data.tell() > 80_000:
        raise RunError(f"{png}: {data.tell()} bytes, above 80 kB")
    Path(png).write_bytes(data.getvalue())


def view_legend(axis, corners, location):
    handles = [plt.Line2D([], [], color=CORNER_COLOURS[c], label=c) for c in corners]
    handles += [plt.Line2D([], [], color="0.3", linestyle=s, label=f"{v} CSA") for v, s in VIEW_STYLES.items()]
    axis.legend(handles=handles, fontsize=8, loc=location, ncol=2, framealpha=0.9)


def mark_6k(axes):
    for axis in axes:
        axis.axvline(F0, color="0.5", linestyle=":", linewidth=1)


def corner_list(text):
    return [name for name in text.split(",") if name]


# each signal named beside its curve of the first corner
def label_curves(gain, phase, record):
    frequency = record["frequency"]
    for signal, at, offset in (("tap", 3e4, (0, 14)), ("sine", 2e3, (12, 14))):
        y = np.interp(at, frequency, record[f"{signal}_db"])
        gain.annotate(signal, (at, y), xytext=offset, textcoords="offset points", fontsize=9,
                      arrowprops=dict(arrowstyle="-", color="0.5"))
    for signal, at, offset in (("tap", 3, (12, 10)), ("sine", 30, (12, 10))):
        y = np.interp(at, frequency, phase_near_6k(frequency, record[f"{signal}_deg"]))
        phase.annotate(signal, (at, y), xytext=offset, textcoords="offset points", fontsize=9,
                       arrowprops=dict(arrowstyle="-", color="0.5"))


def plot_bode(png, commit, sets, corners):
    for runs in sets:
        runs.require_clean()
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE, constrained_layout=True)
    first = None
    for runs in sets:
        for corner in corners:
            record = read_wrdata(runs.point(corner) / "bode.dat")
            if first is None:
                first = record
            frequency = record["frequency"]
            style = dict(color=CORNER_COLOURS[corner], linestyle=VIEW_STYLES[runs.view], linewidth=1.2)
            for signal in ("tap", "sine"):
                gain.semilogx(frequency, record[f"{signal}_db"], **style)
                phase.semilogx(frequency, phase_near_6k(frequency, record[f"{signal}_deg"]), **style)
    mark_6k((gain, phase))
    gain.text(F0 * 1.1, 29, "6 kHz", fontsize=8, color="0.4", va="top")
    label_curves(gain, phase, first)
    gain.set_ylabel("gain (dB V/pC)")
    gain.set_ylim(-70, 35)
    gain.set_title("Charge to tap and sine, small signal", fontsize=10)
    phase.set_ylabel("phase against charge (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-90, 450)
    phase.set_yticks(range(-90, 451, 90))
    phase.set_xlim(1, 1e5)
    for axis in (gain, phase):
        axis.grid(True, which="major", color="0.88")
    view_legend(gain, corners, "upper left")
    footer(figure, commit, f"benches/bode.sp at {', '.join(corners)}, extracted and schematic CSA")
    save(figure, png, commit, run_line("bode", corners, sets, f"{len(corners) * len(sets)} runs"),
         sum(r.cpu_s for r in sets), "Gain and phase of the tap and the sine against frequency, charge in")


def plot_noise(png, commit, sets, corners):
    for runs in sets:
        runs.require_clean()
    figure, axis = plt.subplots(figsize=SIZE, constrained_layout=True)
    at_6k = []
    noise_low, noise_high = math.inf, 0.0
    for runs in sets:
        for corner in corners:
            record = read_wrdata(runs.point(corner) / "noisespec.dat")
            frequency, noise = record["frequency"], record["in_nv"]
            if np.any(noise <= 0):
                runs.fail(f"run {corner}: a noise density of zero or less")
            noise_low, noise_high = min(noise_low, noise.min()), max(noise_high, noise.max())
            axis.loglog(frequency, noise, color=CORNER_COLOURS[corner], linestyle=VIEW_STYLES[runs.view], linewidth=1.3)
            at_6k.append(f"{corner}, {runs.view}: {np.interp(F0, frequency, noise):.1f}")
    limit = limits()["noise"]["max"]
    axis.plot([F0], [limit], marker="v", color="0.3", linestyle="none")
    axis.annotate(f"limit at 6 kHz, {limit:g} nV/rtHz", (F0, limit), xytext=(F0 * 1.6, limit * 1.6), fontsize=8,
                  color="0.3", arrowprops=dict(arrowstyle="-", color="0.5"))
    mark_6k((axis,))
    axis.text(0.03, 0.04, "at 6 kHz (nV/rtHz)\n" + "\n".join(at_6k), transform=axis.transAxes, fontsize=8,
              va="bottom", bbox=dict(facecolor="white", edgecolor="0.8"))
    axis.set_xlim(10, 1e6)
    ticks = [t for t in (20, 50, 100, 200, 500, 1000, 2000, 5000, 10000) if noise_low / 1.2 <= t <= noise_high * 1.2]
    axis.set_yticks(ticks)
    axis.set_yticklabels([f"{t:g}" for t in ticks])
    axis.minorticks_off()
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_title("CSA input-referred noise, differential source of 2 pF a side", fontsize=10)
    axis.grid(True, which="both", color="0.9")
    view_legend(axis, corners, "upper right")
    footer(figure, commit, f"benches/noisespec.sp at {', '.join(corners)}, extracted and schematic CSA")
    save(figure, png, commit, run_line("noisespec", corners, sets, f"{len(corners) * len(sets)} runs"),
         sum(r.cpu_s for r in sets), "CSA input-referred noise spectrum")


CLOCK_FIGURES = ("delay_rise_us", "delay_fall_us", "duty_pct")


def plot_clock(png, commit, sets, amplitudes):
    figure, (delay, duty) = plt.subplots(1, 2, figsize=SIZE, constrained_layout=True)
    rows = limits()
    refused = []
    markers = {"delay_rise_us": "o", "delay_fall_us": "v"}
    for runs in sets:
        measured = {}
        for amplitude in amplitudes:
            figures, reason = runs.measured(f"tt_scale_pct_{float(amplitude)}", CLOCK_FIGURES)
            if figures is None:
                refused.append(f"{amplitude:g} % {runs.view}: {reason}")
                continue
            if abs(figures.get("scale_pct", math.nan) - amplitude) > 1e-6:
                runs.fail(f"run at {amplitude:g} % reports scale_pct {figures.get('scale_pct')}")
            measured[amplitude] = figures
        style = VIEW_STYLES[runs.view]
        # a refused amplitude breaks the line: nothing is drawn through it
        for name, colour in (("delay_rise_us", "tab:blue"), ("delay_fall_us", "tab:orange")):
            ys = [measured[a][name] if a in measured else np.nan for a in amplitudes]
            delay.plot(amplitudes, ys, color=colour, linestyle=style, marker=markers[name], markersize=5)
        duty.plot(amplitudes, [measured[a]["duty_pct"] if a in measured else np.nan for a in amplitudes],
                  color="tab:green", linestyle=style, marker="s", markersize=5)
        for a in amplitudes:
            if a not in measured:
                height = 0.03 + 0.05 * list(VIEW_STYLES).index(runs.view)
                for axis in (delay, duty):
                    axis.plot([a], [height], transform=axis.get_xaxis_transform(), marker="x", color="tab:red",
                              markersize=8, linestyle="none")
                    axis.text(a / 1.06, height, f"{runs.view}: refused", transform=axis.get_xaxis_transform(),
                              color="tab:red", fontsize=8, ha="right", va="center")
    low, high = rows["delay_rise"]["min"], rows["delay_rise"]["max"]
    delay.axhspan(low, high, color="0.93", zorder=0)
    duty.axhspan(rows["duty"]["min"], rows["duty"]["max"], color="0.93", zorder=0)
    for axis in (delay, duty):
        axis.set_xscale("log")
        axis.set_xticks(amplitudes)
        axis.set_xticklabels([f"{a:g}" for a in amplitudes])
        axis.minorticks_off()
        axis.set_xlabel("amplitude (% of full scale, 0.4 pC peak)")
        axis.grid(True, color="0.88")
    delay.set_ylabel("clock edge from the sine's zero crossing (us)")
    delay.set_title("Worst edge delay of 20 cycles, tt", fontsize=10)
    duty.set_ylabel("duty (%)")
    duty.set_title("Worst duty of 20 cycles, tt", fontsize=10)
    handles = [plt.Line2D([], [], color="tab:blue", marker="o", label="rising"),
               plt.Line2D([], [], color="tab:orange", marker="v", label="falling")]
    handles += [plt.Line2D([], [], color="0.3", linestyle=s, label=f"{v} CSA") for v, s in VIEW_STYLES.items()]
    handles.append(matplotlib.patches.Patch(color="0.93", label="limits"))
    if refused:
        handles.append(plt.Line2D([], [], color="tab:red", marker="x", linestyle="none", label="refused"))
    delay.legend(handles=handles, fontsize=8, loc="upper left", framealpha=0.9)
    duty.legend(handles=handles[2:], fontsize=8, loc="upper right", framealpha=0.9)
    note = f"; {len(refused)} refused (doc/plots.md)" if refused else ""
    footer(figure, commit, f"benches/clockamp.sp at tt, extracted and schematic CSA{note}")
    line = run_line("clockamp", ["tt"], sets, f"{len(amplitudes) * len(sets)} runs",
                    f" --at scale_pct={','.join(f'{a:g}' for a in amplitudes)}")
    if refused:
        line += "; refused by meas/clockamp.tcl and drawn as missing: " + "; ".join(refused)
    save(figure, png, commit, line, sum(r.cpu_s for r in sets),
         "Clock edge delays and duty against amplitude")


def envelope(time, tap, period):
    # half the peak-to-peak of the tap in each whole resonator cycle, at the cycle's end
    ends, amplitudes = [], []
    count = int(time[-1] / period + 1e-9)
    for k in range(count):
        t0, t1 = k * period, (k + 1) * period
        inside = (time >= t0) & (time <= t1)
        if np.count_nonzero(inside) < 10:
            raise RunError(f"cycle {k}: only {np.count_nonzero(inside)} points")
        values = tap[inside]
        ends.append(t1)
        amplitudes.append((values.max() - values.min()) / 2)
    return np.array(ends), np.array(amplitudes)


def rising_edges(time, clk):
    level = clk.max() / 2
    above = clk >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (time[index + 1] - time[index]) * (level - clk[index]) / (clk[index + 1] - clk[index])


def cycle_means(time, y, period):
    # the mean of y over each whole resonator cycle, at the cycle's end
    ends, means = [], []
    for k in range(int(time[-1] / period + 1e-9)):
        inside = (time >= k * period) & (time <= (k + 1) * period)
        ends.append((k + 1) * period)
        means.append(np.trapezoid(y[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return np.array(ends), np.array(means)


def plot_startup(png, commit, sets):
    period = 1 / F0
    figure, (tap_axis, ground_axis, clock_axis) = plt.subplots(
        3, 1, sharex=True, figsize=(SIZE[0], 6.5), constrained_layout=True)
    refused = []
    colours = {"extracted": "tab:blue", "schematic": "tab:orange"}
    for runs in sets:
        figures, reason = runs.measured("tt", ("t_run_ms",))
        record = read_wrdata(runs.point("tt") / "startup.dat")
        reference = read_wrdata(runs.point("tt") / "startup_ref.dat")
        time = record["time"]
        if time[-1] < 0.025 * (1 - 1e-9):
            runs.fail(f"the record ends at {time[-1] * 1e3:.2f} ms, before 25 ms")
        style = dict(color=colours[runs.view], linestyle=VIEW_STYLES[runs.view], linewidth=1.3)
        # the tap's cycle amplitude against the final of the run from the operating point
        ends, amplitudes = envelope(time, record["v(tapp)"] - record["v(tapn)"], period)
        _, final = envelope(reference["time"], reference["v(tapp)"] - reference["v(tapn)"], period)
        final = final[-5:].mean()
        tap_axis.plot(ends * 1e3, 100 * (amplitudes / final - 1), label=f"{runs.view} CSA", **style)
        # the virtual grounds' common mode against the operating point's
        ends, grounds = cycle_means(time, (record["v(inp)"] + record["v(inn)"]) / 2, period)
        ground_axis.plot(ends * 1e3, grounds, **style)
        ground_axis.axhline((reference["v(inp)"][0] + reference["v(inn)"][0]) / 2,
                            color=colours[runs.view], linestyle=":", linewidth=1)
        edges = rising_edges(time, record["v(clk)"])
        if len(edges) < 2:
            runs.fail("fewer than two rising clock edges")
        clock_axis.plot(edges[1:] * 1e3, np.diff(edges) * 1e6, marker=".", markersize=3, **style)
        if figures is None:
            refused.append(f"{runs.view}: {reason}")
        else:
            for axis in (tap_axis, ground_axis, clock_axis):
                axis.axvline(figures["t_run_ms"], color=colours[runs.view], linestyle=":", linewidth=1)
            tap_axis.text(figures["t_run_ms"] * 1.05, -60 + 15 * list(colours).index(runs.view),
                          f"running at {figures['t_run_ms']:.2f} ms", color=colours[runs.view], fontsize=8)
    tap_axis.axhspan(-5, 5, color="0.93", zorder=0)
    tap_axis.set_ylim(-100, 20)
    tap_axis.set_ylabel("tap amplitude\nagainst final (%)")
    ground_axis.set_ylabel("virtual grounds'\ndc (V)")
    target = 1e6 * period
    clock_axis.axhspan(0.99 * target, 1.01 * target, color="0.93", zorder=0)
    clock_axis.set_ylim(0.95 * target, 1.05 * target)
    clock_axis.set_ylabel("clock period (us)")
    clock_axis.set_xlabel("time from power-up (ms)")
    tap_axis.set_title("Start-up from 0 V at tt: the tap's cycle amplitude, the virtual grounds and the clock's period",
                       fontsize=10)
    tap_axis.legend(fontsize=8, loc="lower right")
    # a log time axis: the start takes the first ms or two, the record runs to 25 ms
    for axis in (tap_axis, ground_axis, clock_axis):
        axis.set_xscale("log")
        axis.set_xlim(0.1, 25)
        axis.set_xticks([0.1, 0.2, 0.5, 1, 2, 5, 10, 20])
        axis.set_xticklabels(["0.1", "0.2", "0.5", "1", "2", "5", "10", "20"])
        axis.minorticks_off()
        axis.grid(True, color="0.88")
    note = f"; refused: {len(refused)} (doc/plots.md)" if refused else ""
    footer(figure, commit, f"benches/startup.sp at tt, extracted and schematic CSA; final tap and dotted dc: "
           f"run from the operating point; shaded: 5 %, 1 %{note}")
    line = run_line("startup", ["tt"], sets, f"{len(sets)} runs of 25 ms")
    if refused:
        line += "; refused by meas/startup.tcl (the curves are drawn, the time is not): " + "; ".join(refused)
    save(figure, png, commit, line, sum(r.cpu_s for r in sets),
         "Start-up from 0 V: tap against its final, virtual grounds and clock")


HD3_SOURCES = ("model", "schematic", "extracted")


def read_hd3(path):
    # {source: [(scale_pct, hd3_dbc)]} of the hd3 sweep's table
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such table")
    lines = [line.strip() for line in path.read_text().split("\n") if line.strip()]
    if not lines or lines[0].replace(" ", "") != "scale_pct,source,hd3_dbc":
        raise RunError(f"{path}: the header is not scale_pct,source,hd3_dbc")
    table = {source: [] for source in HD3_SOURCES}
    for number, line in enumerate(lines[1:], 2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 3 or fields[1] not in table:
            raise RunError(f"{path} line {number}: garbled, '{line}'")
        try:
            scale, hd3 = float(fields[0]), float(fields[2])
        except ValueError:
            raise RunError(f"{path} line {number}: garbled, '{line}'") from None
        if not (math.isfinite(scale) and math.isfinite(hd3)) or scale <= 0:
            raise RunError(f"{path} line {number}: garbled, '{line}'")
        table[fields[1]].append((scale, hd3))
    if not table["model"] or not (table["schematic"] or table["extracted"]):
        raise RunError(f"{path}: needs model rows and transistor rows")
    return {source: sorted(rows) for source, rows in table.items()}


def plot_hd3(png, commit, csv):
    table = read_hd3(csv)
    figure, axis = plt.subplots(figsize=SIZE, constrained_layout=True)
    scale, hd3 = zip(*table["model"])
    axis.plot(scale, hd3, color="0.2", linewidth=1.5, label="model")
    for source, marker, colour in (("extracted", "o", "tab:blue"), ("schematic", "s", "tab:orange")):
        if table[source]:
            scale, hd3 = zip(*table[source])
            axis.plot(scale, hd3, linestyle="none", marker=marker, markersize=7, color=colour,
                      markerfacecolor="none" if source == "schematic" else colour, label=f"{source} CSA")
    limit = limits()["hd3"]["max"]
    axis.plot([100], [limit], marker="v", color="tab:red", linestyle="none", label=f"limit at full scale, {limit:g} dBc")
    axis.set_xscale("log")
    every = [s for rows in table.values() for s, _ in rows]
    ticks = sorted({s for source in ("schematic", "extracted") for s, _ in table[source]}
                   | {t for t in (10, 20, 30, 50, 70, 100, 150) if min(every) <= t <= max(every)})
    axis.set_xticks(ticks)
    axis.set_xticklabels([f"{t:g}" for t in ticks])
    axis.minorticks_off()
    axis.set_xlabel("amplitude (% of full scale, 0.8 V peak differential at the tap)")
    axis.set_ylabel("HD3 at the tap (dBc)")
    trial = Path(csv).resolve() != (ROOT / "build/hd3sweep/hd3.csv").resolve()
    axis.set_title("Third harmonic at the tap against amplitude" + (" (trial table, not a run)" if trial else ""),
                   fontsize=10, color="tab:red" if trial else "black")
    axis.grid(True, color="0.88")
    axis.legend(fontsize=8, loc="lower right")
    source = "a trial table, not the hd3 sweep" if trial else "`make hd3sweep`, its run in doc/hd3sweep.md"
    footer(figure, commit, f"from {csv} ({source.replace('`', '')})", "make plot-hd3")
    counts = ", ".join(f"{len(table[s])} {s}" for s in HD3_SOURCES if table[s])
    save(figure, png, commit, f"{csv} ({counts} rows), {source}", 0.0,
         "HD3 at the tap against amplitude, model and transistors")


def run_line(bench, corners, sets, count, at=""):
    views = " and ".join(f"{r.view} CSA" for r in sets)
    command = f"signoff sim {CONFIG} {bench} --corner {','.join(corners)}{at} --samples 0"
    return f"benches/{bench}.sp, `{command}` without and with --schematic ({views}); {count}"


def write_list(md, commit, pngs):
    lines = ["# Plots", "",
             f"Generated by `make plots` and `make plot-hd3` (plots/plots.py list) on commit {commit}, from",
             "the runs that each PNG records in itself. Each entry gives the plot, the bench, corners and views",
             "that made it, the commit of the tree that its runs were made on (for the HD3 plot, the tree it was",
             "drawn on) and the CPU time of its runs.", ""]
    total = 0.0
    for png in sorted(pngs):
        text = Image.open(png).text
        if not all(key in text for key in ("Title", "Runs", "Commit", "Cpu")):
            raise RunError(f"{png}: it records no runs (not made by plots/plots.py)")
        cpu = float(text["Cpu"])
        total += cpu
        cost = f", {cpu / 60:.1f} CPU minutes" if cpu > 0 else ""
        lines.append(f"- {png}: {text['Title']}. {text['Runs']}; commit {text['Commit']}{cost}.")
    lines.append("- doc/csa_layout.png: the drawn CSA, made by `make png` (layout/png.py) from build/layout/csa.gds.")
    lines += ["", f"The runs made by `make plots` took {total / 60:.1f} CPU minutes in all."]
    Path(md).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plot", choices=["bode", "noise", "clock", "startup", "hd3", "list"])
    parser.add_argument("out")
    parser.add_argument("inputs", nargs="+")
    parser.add_argument("--commit", default="")
    parser.add_argument("--corners", default="")
    parser.add_argument("--amplitudes", default="")
    arguments = parser.parse_args()
    bench = {"bode": "bode", "noise": "noisespec", "clock": "clockamp", "startup": "startup"}
    try:
        if arguments.plot in ("list", "hd3") and not arguments.commit:
            raise RunError("give the tree's commit (--commit)")
        if arguments.plot == "list":
            write_list(arguments.out, arguments.commit, arguments.inputs)
        elif arguments.plot == "hd3":
            plot_hd3(arguments.out, arguments.commit, arguments.inputs[0])
        else:
            sets = [RunSet(folder, bench[arguments.plot]) for folder in arguments.inputs]
            if sorted(r.view for r in sets) != ["extracted", "schematic"]:
                raise RunError("give one run set of each view, extracted and schematic")
            # the commit of the tree the runs were made on
            commits = {r.commit for r in sets}
            arguments.commit = commits.pop() if len(commits) == 1 else ", ".join(f"{r.commit} ({r.view})" for r in sets)
            if arguments.plot in ("bode", "noise") and not corner_list(arguments.corners):
                raise RunError("give the corners (--corners)")
            if arguments.plot == "clock" and not arguments.amplitudes:
                raise RunError("give the amplitudes (--amplitudes)")
            if arguments.plot == "bode":
                plot_bode(arguments.out, arguments.commit, sets, corner_list(arguments.corners))
            elif arguments.plot == "noise":
                plot_noise(arguments.out, arguments.commit, sets, corner_list(arguments.corners))
            elif arguments.plot == "clock":
                amplitudes = [float(a) for a in arguments.amplitudes.split(",") if a]
                plot_clock(arguments.out, arguments.commit, sets, amplitudes)
            else:
                plot_startup(arguments.out, arguments.commit, sets)
    except RunError as error:
        print(f"plots.py {arguments.plot}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
