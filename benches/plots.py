import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
COLORS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
OTHER_COLOR = "tab:gray"
SWEEP_CORNER = "tt"
STARTUP_CORNER = "slow"
SWEEP_FIELDS = 9
LEAST_SAMPLES = 3
LEAST_WINDOWS = 4
STARTUP_LIMIT_US = 500.0
STARTUP_BAND = 0.01
OFFSET_LIMIT_MT = 1.0
# 640 x 400 px
SIZE_INCHES = (6.4, 4.0)
DPI = 100
MAKER = "made by benches/plots.py"
# the run that the footnote names, set from --label
RUN_LABEL = ""
NUMBER = model.NUMBER
MODEL_LINE = re.compile(rf"model ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})")
WINDOW_LINE = re.compile(rf"window ends ({NUMBER}) us after enable diff ({NUMBER}) Hz")
FIGURE_LINE = re.compile(rf"(\w+) = ({NUMBER})")
SAMPLE_FOLDER = re.compile(r"([a-z]\w*?)_temp_(-?\d+)_sample_(\d+)")


class PlotError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    return path.read_text(errors="replace")


def finite(path, values):
    values = [float(value) for value in values]
    if not all(math.isfinite(value) for value in values):
        raise PlotError(f"{path}: a value is not finite: {values}")
    return values


def numbers(path, words, line_number):
    if not words or not all(re.fullmatch(NUMBER, word) for word in words):
        raise PlotError(f"{path}:{line_number}: garbled line, expected numbers after its name")
    return finite(path, words)


def distinct_fields(path, fields, least):
    if len(fields) < least:
        raise PlotError(f"{path}: {len(fields)} fields, fewer than {least}")
    if len(set(fields)) != len(fields):
        raise PlotError(f"{path}: a field is printed twice")


def tagged_rows(path, word, pattern):
    """The numbers of each line that begins with word, which must match pattern whole."""
    rows = []
    for line_number, line in enumerate(read(path).splitlines(), 1):
        if line.split()[:1] != [word]:
            continue
        match = pattern.fullmatch(line.strip())
        if not match:
            raise PlotError(f"{path}:{line_number}: garbled {word} line: {line.strip()!r}")
        rows.append(tuple(finite(path, match.groups())))
    return rows


def parse_model(path):
    """(field in mT, f_a in Hz, f_b in Hz) of each 'model' line, by field."""
    rows = [(field, f_a, f_b) for field, _, f_a, f_b in tagged_rows(path, "model", MODEL_LINE)]
    distinct_fields(path, [row[0] for row in rows], model.MODEL_FIELDS)
    rows.sort()
    if rows[0][0] > -model.FULL_SCALE_MT or rows[-1][0] < model.FULL_SCALE_MT:
        raise PlotError(f"{path}: the fields run from {rows[0][0]:g} to {rows[-1][0]:g} mT, "
                        f"not over +-{model.FULL_SCALE_MT:g}")
    if min(min(row[1:]) for row in rows) <= 0:
        raise PlotError(f"{path}: a ring reads no frequency")
    return rows


def parse_sweep(path):
    """(field in mT, f_a - f_b in Hz) of the sweep's 'fields' and 'diffs' lines, by field."""
    found = {"fields": [], "diffs": []}
    for line_number, line in enumerate(read(path).splitlines(), 1):
        words = line.split()
        if words[:1] and words[0] in found:
            found[words[0]].append(numbers(path, words[1:], line_number))
    for name, lists in found.items():
        if len(lists) != 1:
            raise PlotError(f"{path}: {len(lists)} '{name}' lines, not one")
    fields, diffs = found["fields"][0], found["diffs"][0]
    if len(fields) != len(diffs):
        raise PlotError(f"{path}: {len(fields)} fields but {len(diffs)} diffs")
    distinct_fields(path, fields, SWEEP_FIELDS)
    return sorted(zip(fields, diffs))


def parse_figures(path, names):
    """The 'name = value' lines of the given names, each printed exactly once."""
    found = {}
    for line_number, line in enumerate(read(path).splitlines(), 1):
        words = line.split()
        if len(words) < 2 or words[0] not in names or words[1] != "=":
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            raise PlotError(f"{path}:{line_number}: garbled figure line: {line.strip()!r}")
        if match[1] in found:
            raise PlotError(f"{path}: {match[1]} is printed twice")
        found[match[1]] = finite(path, [match[2]])[0]
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no line for {', '.join(missing)}")
    return found


def parse_startup(path):
    """(window end in us after enable, f_a - f_b in Hz) of each window, the final diff and the settling time."""
    windows = tagged_rows(path, "window", WINDOW_LINE)
    if not windows:
        raise PlotError(f"{path}: no 'window ends T us after enable diff D Hz' lines "
                        "(the run predates the start-up deck that echoes its windows)")
    if len(windows) < LEAST_WINDOWS:
        raise PlotError(f"{path}: {len(windows)} windows, fewer than {LEAST_WINDOWS}")
    ends = [window[0] for window in windows]
    if any(later <= earlier for earlier, later in zip(ends, ends[1:])):
        raise PlotError(f"{path}: the window ends do not rise")
    figures = parse_figures(path, ["final_diff", "settle_us"])
    # echo prints six digits
    if not math.isclose(figures["final_diff"], windows[-1][1], rel_tol=1e-5, abs_tol=1.0):
        raise PlotError(f"{path}: final_diff {figures['final_diff']:g} is not the last window's {windows[-1][1]:g}")
    return windows, figures["final_diff"], figures["settle_us"]


def corner_order(corner):
    return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), corner)


def trim_samples(run):
    """(corner, temperature, sample, figures) of every trim sample folder, by corner and sample."""
    folder = run / "spec" / "trim"
    if not folder.is_dir():
        raise PlotError(f"{folder}: missing")
    samples = []
    for path in folder.iterdir():
        match = SAMPLE_FOLDER.fullmatch(path.name)
        if path.is_dir() and match:
            figures = parse_figures(path / "command.log", ["untrimmed_mt", "offset_mt", "lsb_mt", "drift_mt"])
            samples.append((match[1], int(match[2]), int(match[3]), figures))
    if len(samples) < LEAST_SAMPLES:
        raise PlotError(f"{folder}: {len(samples)} sample folders (corner_temp_T_sample_N), fewer than {LEAST_SAMPLES}")
    samples.sort(key=lambda sample: (corner_order(sample[0]), sample[1], sample[2]))
    return samples


def deviations_pct_fs(fields, diffs, path):
    """Deviation of each diff from the least-squares line, per 120 mT of output on that line."""
    slope, offset = model.line(fields, diffs)
    if slope == 0:
        raise PlotError(f"{path}: f_a - f_b does not move with field")
    return [100 * (diff - offset - slope * field) / abs(slope * model.FULL_SCALE_MT)
            for field, diff in zip(fields, diffs)]


def netlist_source(folder):
    text = read(folder / "cells.spice")
    if re.search(r"(?m)^\* ring_pair, extracted", text):
        return "schematic with extracted ring pair"
    return "schematic"


def color(corner):
    return COLORS.get(corner, OTHER_COLOR)


def figure(title, note):
    fig = plt.figure(figsize=SIZE_INCHES, dpi=DPI, layout="constrained")
    # room at the foot for the source line
    fig.get_layout_engine().set(rect=(0, 0.05, 1, 0.95))
    fig.suptitle(title, fontsize=10)
    fig.text(0.01, 0.012, f"{RUN_LABEL}: {note}, {MAKER}", fontsize=6.5, color="0.3")
    return fig


def save(fig, out, name, description, run, sources, colors=None, read_as="the printed lines of"):
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{name}.png"
    partial = out / f".{name}.partial.png"
    read_files = ", ".join(str(source.relative_to(run)) for source in sources)
    metadata = {"Software": "benches/plots.py",
                "Description": f"{description}. Generated by benches/plots.py from {read_as} {read_files}."}
    try:
        fig.savefig(partial, dpi=DPI, metadata=metadata)
        if colors:
            # a layout picture holds too many shades for 100 kB, so it is cut down to a palette
            from PIL import Image, PngImagePlugin
            text = PngImagePlugin.PngInfo()
            for key, value in metadata.items():
                text.add_text(key, value)
            with Image.open(partial) as picture:
                picture.convert("RGB").quantize(colors).save(partial, pnginfo=text, optimize=True)
        os.replace(partial, path)
    finally:
        plt.close(fig)
        partial.unlink(missing_ok=True)
    return path


def within(axes, low, high, side):
    """Ticks and label only over the span of the axis's own curves."""
    ticks = MaxNLocator(4, steps=[1, 2, 5, 10]).tick_values(low, high)
    axes.set_yticks([tick for tick in ticks if low <= tick <= high])
    bottom, top = axes.get_ylim()
    axes.yaxis.set_label_coords(side, ((low + high) / 2 - bottom) / (top - bottom))


def model_logs(run):
    return {corner: run / "spec" / "model" / corner / "model_tb.log" for corner in CORNERS}


def sources_note(run):
    model_source = netlist_source(run / "spec" / "model" / CORNERS[0])
    sweep_source = netlist_source(run / "spec" / "sweep" / SWEEP_CORNER)
    if model_source == sweep_source:
        return f"Model at {', '.join(CORNERS)} and sweep at {SWEEP_CORNER}, both from the {model_source}"
    return (f"Model at {', '.join(CORNERS)} from the {model_source}, "
            f"sweep at {SWEEP_CORNER} on the {sweep_source}")


def model_and_sweep(run):
    """The model's rows at each corner, the sweep's points, the logs read and the source note."""
    logs = model_logs(run)
    sweep_log = run / "spec" / "sweep" / SWEEP_CORNER / "run.log"
    models = {corner: parse_model(path) for corner, path in logs.items()}
    return logs, sweep_log, models, parse_sweep(sweep_log), sources_note(run)


def transfer(run, out):
    logs, sweep_log, models, sweep, note = model_and_sweep(run)

    fig = figure("Ring frequencies and their difference against field", note)
    rings = fig.add_subplot()
    difference = rings.twinx()
    for corner, rows in models.items():
        fields = [row[0] for row in rows]
        rings.plot(fields, [row[1] / 1e3 for row in rows], color=color(corner), linestyle="-", linewidth=1.2)
        rings.plot(fields, [row[2] / 1e3 for row in rows], color=color(corner), linestyle="--", linewidth=1.2)
        difference.plot(fields, [(row[1] - row[2]) / 1e3 for row in rows], color=color(corner), linestyle="-.",
                        linewidth=1.2)
    difference.plot([point[0] for point in sweep], [point[1] / 1e3 for point in sweep], linestyle="none",
                    marker="o", markersize=5, markerfacecolor="none", markeredgecolor="black")

    rings.set_xlabel("Field (mT)")
    rings.set_ylabel("$f_a$, $f_b$ (kHz)")
    difference.set_ylabel("$f_a - f_b$ (kHz)")

    # the two rings above and the difference below, so that the curves do not cross
    ring_values = [value / 1e3 for rows in models.values() for row in rows for value in row[1:]]
    low, high = min(ring_values), max(ring_values)
    rings.set_ylim(low - 1.25 * (high - low), high + 0.08 * (high - low))
    within(rings, low, high, -0.09)
    diff_values = [(row[1] - row[2]) / 1e3 for rows in models.values() for row in rows]
    diff_values += [point[1] / 1e3 for point in sweep]
    low, high = min(diff_values), max(diff_values)
    difference.set_ylim(low - 0.08 * (high - low), high + 1.25 * (high - low))
    within(difference, low, high, 1.12)

    rings.set_xlim(-model.FULL_SCALE_MT * 1.05, model.FULL_SCALE_MT * 1.05)
    rings.grid(True, linewidth=0.4, alpha=0.5)
    handles = [Line2D([], [], color=color(corner), label=f"model {corner}") for corner in models]
    handles += [Line2D([], [], color="black", linestyle="-", label="$f_a$"),
                Line2D([], [], color="black", linestyle="--", label="$f_b$"),
                Line2D([], [], color="black", linestyle="-.", label="$f_a - f_b$"),
                Line2D([], [], color="black", linestyle="none", marker="o", markerfacecolor="none",
                       label=f"$f_a - f_b$, whole converter {SWEEP_CORNER}")]
    rings.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.13), ncols=4, fontsize=7.5,
                 frameon=False)
    sources = [*logs.values(), sweep_log]
    return save(fig, out, "transfer", f"Ring frequencies against field. {note}", run, sources)


def nonlinearity(run, out):
    logs, sweep_log, models, sweep, note = model_and_sweep(run)

    fig = figure("Deviation of $f_a - f_b$ from its best line", note)
    axes = fig.add_subplot()
    for corner, rows in models.items():
        fields = [row[0] for row in rows]
        deviations = deviations_pct_fs(fields, [row[1] - row[2] for row in rows], logs[corner])
        worst = max(abs(value) for value in deviations)
        axes.plot(fields, deviations, color=color(corner), linewidth=1.2,
                  label=f"model {corner}, worst {worst:.4f} %FS")
    fields = [point[0] for point in sweep]
    deviations = deviations_pct_fs(fields, [point[1] for point in sweep], sweep_log)
    worst = max(abs(value) for value in deviations)
    axes.plot(fields, deviations, linestyle="none", marker="o", markersize=5, markerfacecolor="none",
              markeredgecolor="black", label=f"whole converter {SWEEP_CORNER}, worst {worst:.4f} %FS")

    axes.axhline(0, color="0.5", linewidth=0.6)
    axes.set_xlabel("Field (mT)")
    axes.set_ylabel("Deviation (% of 120 mT output)")
    axes.set_xlim(-model.FULL_SCALE_MT * 1.05, model.FULL_SCALE_MT * 1.05)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7.5, framealpha=0.9)
    sources = [*logs.values(), sweep_log]
    return save(fig, out, "nonlinearity", f"Nonlinearity of f_a - f_b. {note}", run, sources)


def trim(run, out):
    samples = trim_samples(run)
    folders = [run / "spec" / "trim" / f"{corner}_temp_{temp}_sample_{sample}" for corner, temp, sample, _ in samples]
    temps = {sample[1] for sample in samples}
    note = f"Trim search at {', '.join(f'{temp} C' for temp in sorted(temps))} on the {netlist_source(folders[0])}"

    fig = figure("Zero-field offset of the mismatch samples before and after trim", note)
    untrimmed, trimmed = fig.subplots(2, 1, sharex=True)
    places = range(1, len(samples) + 1)
    corners = sorted({sample[0] for sample in samples}, key=corner_order)
    for corner in corners:
        chosen = [(place, sample[3]) for place, sample in zip(places, samples) if sample[0] == corner]
        untrimmed.plot([place for place, _ in chosen], [figures["untrimmed_mt"] for _, figures in chosen],
                       linestyle="none", marker="o", color=color(corner), label=corner)
        trimmed.plot([place for place, _ in chosen], [figures["offset_mt"] for _, figures in chosen],
                     linestyle="none", marker="s", color=color(corner))

    for axes in (untrimmed, trimmed):
        axes.axhline(0, color="0.5", linewidth=0.6)
        axes.grid(True, axis="y", linewidth=0.4, alpha=0.5)
    for limit in (-OFFSET_LIMIT_MT, OFFSET_LIMIT_MT):
        trimmed.axhline(limit, color="black", linestyle="--", linewidth=1)
    trimmed.set_ylim(-1.6 * OFFSET_LIMIT_MT, 1.6 * OFFSET_LIMIT_MT)
    trimmed.text(len(samples) + 0.45, OFFSET_LIMIT_MT, f"±{OFFSET_LIMIT_MT:g} mT limit", fontsize=7,
                 ha="right", va="bottom")
    untrimmed.set_ylabel("Untrimmed (mT)")
    trimmed.set_ylabel("Trimmed (mT)")
    trimmed.set_xlabel("Mismatch sample")
    labels = [f"{corner} {sample}" if len(temps) == 1 else f"{corner} {temp} C {sample}"
              for corner, temp, sample, _ in samples]
    trimmed.set_xticks(list(places), labels, fontsize=7, rotation=45 if len(temps) > 1 else 0)
    trimmed.set_xlim(0.4, len(samples) + 0.6)
    untrimmed.legend(fontsize=7.5, ncols=len(corners), loc="lower right", bbox_to_anchor=(1, 1), frameon=False)
    sources = [folder / "command.log" for folder in folders]
    return save(fig, out, "trim", f"Offset before and after trim. {note}", run, sources)


def startup(run, out):
    folder = run / "spec" / "startup" / STARTUP_CORNER
    log = folder / "run.log"
    windows, final, settle_us = parse_startup(log)
    note = f"Start-up at {STARTUP_CORNER} and +{model.FULL_SCALE_MT:g} mT on the {netlist_source(folder)}"

    fig = figure("$f_a - f_b$ in sliding windows after enable", note)
    axes = fig.add_subplot()
    band = STARTUP_BAND * abs(final) / 1e3
    axes.axhspan(final / 1e3 - band, final / 1e3 + band, color="tab:green", alpha=0.25, linewidth=0,
                 label=f"final value ±{100 * STARTUP_BAND:g}%")
    axes.plot([window[0] for window in windows], [window[1] / 1e3 for window in windows], color="tab:blue",
              marker="o", markersize=3.5, linewidth=1.2, label="window ending at this time")
    axes.axvline(settle_us, color="tab:blue", linestyle=":", linewidth=1.2, label=f"settled, {settle_us:.0f} us")
    axes.axvline(STARTUP_LIMIT_US, color="black", linestyle="--", linewidth=1,
                 label=f"limit, {STARTUP_LIMIT_US:g} us")
    axes.set_xlabel("Time after enable (us)")
    axes.set_ylabel("$f_a - f_b$ (kHz)")
    axes.set_xlim(0, max(STARTUP_LIMIT_US, windows[-1][0]) * 1.05)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7.5, loc="lower right", framealpha=0.9)
    return save(fig, out, "startup", f"Start-up of f_a - f_b. {note}", run, [log])


def counter_layout(run, out):
    results = run / "spec" / "flow" / "tt" / "results"
    found = sorted(results.glob("*/counter/*/6_final.gds"))
    if len(found) != 1:
        raise PlotError(f"{results}: {len(found)} files */counter/*/6_final.gds, not one")
    gds = found[0]
    definition = read(gds.with_suffix(".def"))
    units = re.search(r"(?m)^UNITS DISTANCE MICRONS (\d+) ;", definition)
    die = re.search(rf"(?m)^DIEAREA \( ({NUMBER}) ({NUMBER}) \) \( ({NUMBER}) ({NUMBER}) \) ;", definition)
    if not units or not die:
        raise PlotError(f"{gds.with_suffix('.def')}: no UNITS or DIEAREA line")
    left, bottom, right, top = (float(value) / int(units[1]) for value in die.groups())
    note = "final GDS of the counter's flow, drawn by layout/plot.py"

    # layout/plot.py needs the klayout module, which only $PYTHON_EXE is sure to have
    with tempfile.TemporaryDirectory() as folder:
        raw = Path(folder) / "layout.png"
        done = subprocess.run([os.environ.get("PYTHON_EXE", "python3"), str(ROOT / "layout" / "plot.py"), str(gds),
                               str(raw)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if done.returncode != 0 or not raw.is_file():
            raise PlotError(f"{gds}: layout/plot.py failed: {done.stdout.strip()[-400:]}")
        picture = plt.imread(raw)

    fig = figure(f"Counter after the stock OpenROAD flow, die {right - left:.0f} x {top - bottom:.0f} um", note)
    axes = fig.add_subplot()
    axes.imshow(picture, interpolation="antialiased")
    axes.set_axis_off()
    return save(fig, out, "counter_layout", f"Counter layout. {note}", run, [gds], colors=64,
                read_as="the drawn layout")


PLOTS = {"transfer": transfer, "nonlinearity": nonlinearity, "trim": trim, "startup": startup}
# the layout picture needs klayout, so it is drawn only when asked for
EXTRAS = {"counter_layout": counter_layout}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the printed lines of a sign-off run.")
    parser.add_argument("run", type=Path, help="run folder, e.g. build/signoff/brovik")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    known = PLOTS | EXTRAS
    parser.add_argument("--only", default=",".join(PLOTS), help=f"comma-separated subset of {','.join(known)}")
    parser.add_argument("--label", help="the run's name for each footnote, e.g. the commit it ran on (default: the folder)")
    options = parser.parse_args(arguments)
    global RUN_LABEL
    RUN_LABEL = options.label or str(options.run)
    names = [name for name in options.only.split(",") if name]
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        parser.error(f"--only takes names from {','.join(known)}, got {options.only!r}")

    failed = 0
    for name in names:
        try:
            path = known[name](options.run, options.out)
        except (PlotError, model.MeasureError, OSError) as error:
            print(f"plots.py: {name}: {error}", file=sys.stderr)
            failed += 1
        else:
            print(f"{path}: {path.stat().st_size} bytes")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
