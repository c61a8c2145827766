import argparse
import csv
import glob
import math
import os
import re
import sys

import numpy as np

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
CORNER_COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green", "ff_hot": "tab:orange"}
BANDS = {
    "lo": {"name": "low band", "start": 0.85e9, "stop": 1.05e9, "centre": 0.95e9},
    "hi": {"name": "high band", "start": 1.85e9, "stop": 2.15e9, "centre": 2.0e9},
}
PLOTS = ["sparams", "nf", "detector", "read_corners", "read_mismatch", "spectrum"]

BOLTZMANN = 1.380649e-23  # J/K
NOISE_REFERENCE = 290.0  # K
SIZE_INCHES = (6.4, 4.0)
DPI = 100


class InputError(Exception):
    pass


# TABLES

def read_table(path, columns, title=None):
    """Whitespace-separated numbers, a fixed column count, every value finite, after the title line if one is named."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read().rstrip()
    if not text:
        raise InputError(f"{path}: empty file")
    lines = text.split("\n")
    first = 1
    if title is not None:
        if lines[0].split() != title:
            raise InputError(f"{path}: line 1: \"{' '.join(title)}\" expected as the title")
        lines = lines[1:]
        first = 2
        if not lines:
            raise InputError(f"{path}: no rows under the title")
    rows = []
    for number, line in enumerate(lines, first):
        tokens = line.split()
        if not tokens:
            raise InputError(f"{path}: line {number}: empty line inside the table")
        if len(tokens) != columns:
            raise InputError(f"{path}: line {number}: {len(tokens)} columns where {columns} are expected")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise InputError(f"{path}: line {number}: not a number in \"{line.strip()}\"") from None
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path}: line {number}: a value is not finite")
        rows.append(values)
    return np.array(rows)


def require_rising(path, values, what):
    if np.any(np.diff(values) <= 0):
        raise InputError(f"{path}: {what} does not rise")


def read_figures(path):
    """The 'name = number' lines of a run or post log."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if not match:
                continue
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise InputError(f"{path}: {match.group(1)} is not a number: \"{match.group(2)}\"") from None
    return figures


# S-PARAMETERS

def s_parameters(path):
    """Frequency and the complex S11, S21, S12, S22 from a wrdata of s_1_1 s_2_1 s_1_2 s_2_2."""
    table = read_table(path, 12)
    frequency = table[:, 0]
    for column in (3, 6, 9):
        if np.any(np.abs(table[:, column] - frequency) > 1e-9 * np.abs(frequency)):
            raise InputError(f"{path}: the four vectors disagree on frequency")
    require_rising(path, frequency, "frequency")
    parameters = [table[:, 1 + 3 * i] + 1j * table[:, 2 + 3 * i] for i in range(4)]
    return frequency, dict(zip(["s11", "s21", "s12", "s22"], parameters))


def db20(values, what):
    magnitude = np.abs(values)
    if np.any(magnitude <= 0):
        raise InputError(f"{what} is zero, its level in dB is undefined")
    return 20.0 * np.log10(magnitude)


# NOISE FIGURE

def noise_figure(noise_path, ac_path, source_ohm=50.0):
    """NF in dB over a sweep, F = 1 + N_out / (4 k 290 K Rs |H|^2) with H from a 1 V EMF."""
    noise = read_table(noise_path, 2)
    ac = read_table(ac_path, 3)
    if len(noise) != len(ac) or np.any(np.abs(noise[:, 0] - ac[:, 0]) > 1e-6 * noise[:, 0]):
        raise InputError(f"{noise_path} and {ac_path} are not on the same frequencies")
    require_rising(noise_path, noise[:, 0], "frequency")
    if np.any(noise[:, 1] < 0):
        raise InputError(f"{noise_path}: negative noise density")
    gain_squared = ac[:, 1] ** 2 + ac[:, 2] ** 2
    if np.any(gain_squared == 0):
        raise InputError(f"{ac_path}: zero gain, the noise figure is undefined")
    factor = 1.0 + noise[:, 1] ** 2 / (4.0 * BOLTZMANN * NOISE_REFERENCE * source_ohm * gain_squared)
    return noise[:, 0], 10.0 * np.log10(factor)


# DETECTOR

def read_slope(path):
    if not os.path.isfile(path):
        raise InputError(f"slope file {path} is missing")
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"^\.param\s+det_slope=(\S+)\s+det_k=(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise InputError(f"{path} holds no line .param det_slope=S det_k=k")
    try:
        slope, k = float(match.group(1)), float(match.group(2))
    except ValueError:
        raise InputError(f"{path}: det_slope or det_k is not a number") from None
    if slope <= 0:
        raise InputError(f"{path}: the published slope must be positive, got {slope}")
    return slope, k


def detector_points(path):
    """Rows of freq_hz vdd power_w pad_v, grouped by band."""
    table = read_table(path, 4, ["freq_hz", "vdd", "power_w", "pad_v"])
    if np.any(table[:, 2] < 0):
        raise InputError(f"{path}: negative port power")
    if np.any(table[:, 1] <= 0):
        raise InputError(f"{path}: vdd is not positive")
    points = {}
    for band, limits in BANDS.items():
        rows = table[np.abs(table[:, 0] - limits["centre"]) <= 1e-6 * limits["centre"]]
        if len(rows) < 2:
            raise InputError(f"{path}: {len(rows)} points at {limits['centre'] / 1e9:g} GHz, at least 2 are needed")
        points[band] = rows
    if sum(len(rows) for rows in points.values()) != len(table):
        raise InputError(f"{path}: points at a frequency other than 0.95 and 2.0 GHz")
    return points


# TEST READ

def corner_read_errors(path):
    """Read error magnitude in dB by band and corner, from a sign-off run's values.csv."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    errors = {"lo": {}, "hi": {}}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise InputError(f"{path}: no header with row, where and value")
        for record in reader:
            band = {"read_lo": "lo", "read_hi": "hi"}.get(record["row"])
            if band is None:
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise InputError(f"{path}: {record['row']} at {record['where']}: not a number") from None
            if not math.isfinite(value) or value < 0:
                raise InputError(f"{path}: {record['row']} at {record['where']}: {value} is no error magnitude")
            errors[band][record["where"]] = value
    for band in errors:
        missing = [corner for corner in CORNERS if corner not in errors[band]]
        if missing:
            raise InputError(f"{path}: read_{band} has no value at {', '.join(missing)}")
    return errors


def sample_read_errors(folder):
    """Signed read error (read gain minus S21) in dB of each mismatch sample, by band."""
    errors = {}
    for band in BANDS:
        logs = sorted(glob.glob(os.path.join(folder, "spec", f"read_{band}", "*sample_*", "post.log")))
        if len(logs) < 2:
            raise InputError(f"{folder}: {len(logs)} samples of read_{band}, at least 2 are needed")
        values = []
        for log in logs:
            figures = read_figures(log)
            for name in ("gain_read_db", "s21_db", "err_db"):
                if name not in figures:
                    raise InputError(f"{log}: no {name}")
            signed = figures["gain_read_db"] - figures["s21_db"]
            if abs(abs(signed) - figures["err_db"]) > 1e-3:
                raise InputError(f"{log}: err_db {figures['err_db']} disagrees with gain_read_db minus s21_db")
            values.append(signed)
        errors[band] = np.array(values)
    return errors


def worst_corner(errors):
    """Corner and value of the largest error magnitude."""
    if not errors:
        raise InputError("no corners to pick a worst from")
    corner = max(errors, key=lambda name: errors[name])
    return corner, errors[corner]


# SPECTRUM

def spectrum(path, band):
    """Rows of freq_hz power_dbm, whose strongest line must lie in the band."""
    table = read_table(path, 2, ["freq_hz", "power_dbm"])
    require_rising(path, table[:, 0], "frequency")
    if np.any(table[:, 0] < 0):
        raise InputError(f"{path}: negative frequency")
    strongest = table[np.argmax(table[:, 1]), 0]
    if not BANDS[band]["start"] <= strongest <= BANDS[band]["stop"]:
        raise InputError(f"{path}: the strongest line at {strongest / 1e9:g} GHz lies outside the {BANDS[band]['name']}")
    return table


# DRAWING

def figure(pyplot, columns=1):
    plot, axes = pyplot.subplots(1, columns, figsize=SIZE_INCHES, dpi=DPI)
    return plot, axes


def save(pyplot, plot, path, source):
    plot.text(0.995, 0.005, f"tools/plots.py, {source}", fontsize=6, color="0.4", ha="right", va="bottom")
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    plot.savefig(path, dpi=DPI)
    pyplot.close(plot)
    size = os.path.getsize(path)
    print(f"wrote {path} ({size} bytes)")
    if size > 100_000:
        raise InputError(f"{path} is {size} bytes, over the 100 kB a datasheet plot may take")


def shade_band(axes, band):
    axes.axvspan(BANDS[band]["start"] / 1e9, BANDS[band]["stop"] / 1e9, color="0.92", zorder=0)


def draw_sparams(pyplot, data, out):
    plot, axes = figure(pyplot, 2)
    for ax, band in zip(axes, BANDS):
        for corner in CORNERS:
            frequency, parameters = data[band][corner]
            colour = CORNER_COLOURS[corner]
            ax.plot(frequency / 1e9, db20(parameters["s21"], "S21"), color=colour, lw=1, label=corner)
            ax.plot(frequency / 1e9, db20(parameters["s11"], "S11"), color=colour, lw=1, ls="--")
        shade_band(ax, band)
        edges = [BANDS[band]["start"] / 1e9, BANDS[band]["stop"] / 1e9]
        ax.hlines([8, -8], *edges, color="0.3", lw=1.2)
        ax.set_title(f"{BANDS[band]['name']} mode (band = {1 if band == 'lo' else 0})", fontsize=9)
        ax.set_xlabel("frequency (GHz)", fontsize=8)
        ax.set_ylim(-30, 20)
        ax.grid(True, lw=0.3)
        ax.tick_params(labelsize=7)
    axes[0].set_ylabel("S21 solid, S11 dashed (dB)", fontsize=8)
    axes[0].legend(fontsize=7, loc="lower right")
    save(pyplot, plot, os.path.join(out, "sparams.png"), data["source"])


def draw_nf(pyplot, data, out):
    plot, axes = figure(pyplot, 2)
    for ax, band in zip(axes, BANDS):
        for corner in CORNERS:
            frequency, nf = data[band][corner]
            ax.plot(frequency / 1e9, nf, color=CORNER_COLOURS[corner], lw=1, label=corner)
        shade_band(ax, band)
        ax.plot([BANDS[band]["centre"] / 1e9], [4.5], marker="v", color="0.3", ls="none")
        if band == "hi":
            ax.plot([2.0], [3.5], marker="v", color="0.6", ls="none")
        ax.set_title(f"{BANDS[band]['name']} mode", fontsize=9)
        ax.set_xlabel("frequency (GHz)", fontsize=8)
        ax.set_ylim(0, 5)
        ax.grid(True, lw=0.3)
        ax.tick_params(labelsize=7)
    axes[0].set_ylabel("noise figure (dB)", fontsize=8)
    axes[0].legend(fontsize=7, loc="lower right")
    save(pyplot, plot, os.path.join(out, "nf.png"), data["source"])


def draw_detector(pyplot, data, out):
    plot, ax = figure(pyplot)
    slope, k = data["slope"]
    markers = {"lo": "o", "hi": "s"}
    highest = 0.0
    for band, rows in data["points"].items():
        label = f"{BANDS[band]['centre'] / 1e9:g} GHz"
        ax.plot(rows[:, 2] * 1e6, rows[:, 3] * 1e3, marker=markers[band], ls="none", ms=4, label=label)
        highest = max(highest, rows[:, 2].max())
    vdd = np.unique(np.concatenate([rows[:, 1] for rows in data["points"].values()]))
    for supply in vdd:
        power = np.linspace(0, highest, 50)
        ax.plot(power * 1e6, (k * supply + slope * power) * 1e3, color="0.3", lw=0.8)
    # Port power at -25 dBm in for 9.5 to 15.5 dB of S21
    ax.axvspan(1e3 * 10 ** ((-25 + 9.5) / 10), 1e3 * 10 ** ((-25 + 15.5) / 10), color="0.92", zorder=0)
    ax.set_xlabel("power into the 50 ohm port (uW)", fontsize=8)
    ax.set_ylabel("pad voltage (mV)", fontsize=8)
    ax.set_title(f"published line k vdd + S P, S = {slope:.1f} V/W, k = {k:.4f}", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.tick_params(labelsize=7)
    ax.legend(fontsize=7, loc="upper left")
    save(pyplot, plot, os.path.join(out, "detector.png"), data["source"])


def draw_read_corners(pyplot, data, out):
    plot, ax = figure(pyplot)
    positions = np.arange(len(CORNERS))
    for offset, band in ((-0.15, "lo"), (0.15, "hi")):
        values = [data["corners"][band][corner] for corner in CORNERS]
        ax.bar(positions + offset, values, width=0.3, label=f"{BANDS[band]['centre'] / 1e9:g} GHz")
    ax.axhline(2.5, color="0.5", lw=0.6, ls=":")
    ax.plot([-0.4, 0.4], [1.5, 1.5], color="0.5", lw=0.6, ls=":")
    ax.set_xticks(positions, CORNERS)
    ax.set_ylabel("read gain minus S21, magnitude (dB)", fontsize=8)
    ax.set_title("test read at -25 dBm, nominal devices", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(True, lw=0.3)
    ax.tick_params(labelsize=7)
    save(pyplot, plot, os.path.join(out, "read_corners.png"), data["source"])


def draw_read_mismatch(pyplot, data, out):
    plot, ax = figure(pyplot)
    for index, band in enumerate(BANDS):
        values = data["samples"][band]
        ax.plot(np.full(len(values), index) + np.linspace(-0.2, 0.2, len(values)), values,
                marker="o", ms=3, ls="none")
        mean, sigma = values.mean(), values.std(ddof=1)
        ax.errorbar([index + 0.35], [mean], yerr=[3 * sigma], color="black", capsize=3, marker="_")
    ax.axhline(1.5, color="0.5", lw=0.6, ls=":")
    ax.axhline(-1.5, color="0.5", lw=0.6, ls=":")
    ax.set_xticks([0, 1], [f"{BANDS[band]['centre'] / 1e9:g} GHz" for band in BANDS])
    ax.set_ylabel("read gain minus S21 (dB)", fontsize=8)
    count = min(len(values) for values in data["samples"].values())
    ax.set_title(f"test read at tt, {count} mismatch samples, mean and 3 sigma", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.tick_params(labelsize=7)
    save(pyplot, plot, os.path.join(out, "read_mismatch.png"), data["source"])


def draw_spectrum(pyplot, data, out):
    plot, axes = figure(pyplot, 2)
    for ax, band in zip(axes, BANDS):
        # The tones and their third-order products sit within 100 MHz of the centre.
        centre = BANDS[band]["centre"]
        table = data[band]
        table = table[np.abs(table[:, 0] - centre) <= 100e6]
        floor = max(-150, table[:, 1].min() - 10)
        ax.vlines(table[:, 0] / 1e9, floor, table[:, 1], lw=0.8)
        ax.set_ylim(floor, table[:, 1].max() + 10)
        ax.set_title(f"{BANDS[band]['name']}, two tones at -30 dBm, model", fontsize=9)
        ax.set_xlabel("frequency (GHz)", fontsize=8)
        ax.grid(True, lw=0.3)
        ax.tick_params(labelsize=7)
    axes[0].set_ylabel("output power (dBm)", fontsize=8)
    save(pyplot, plot, os.path.join(out, "spectrum.png"), data["source"])


# INPUTS OF EACH PLOT

def load(plot, arguments):
    if plot == "sparams":
        data = {"source": f"extracted core, {arguments.sp}"}
        for band in BANDS:
            data[band] = {corner: s_parameters(os.path.join(arguments.sp, "spec", f"sp_{band}", corner, "sp.txt"))
                          for corner in CORNERS}
        return data
    if plot == "nf":
        data = {"source": f"extracted core, .noise, {arguments.nf}"}
        for band in BANDS:
            folder = os.path.join(arguments.nf, "spec", f"nf_{band}_sweep")
            data[band] = {corner: noise_figure(os.path.join(folder, corner, "noise.txt"),
                                               os.path.join(folder, corner, "ac.txt"))
                          for corner in CORNERS}
        return data
    if plot == "detector":
        return {"points": detector_points(arguments.points), "slope": read_slope(arguments.slope),
                "source": f"{arguments.points}, {arguments.slope}"}
    if plot == "read_corners":
        corners = corner_read_errors(arguments.values)
        for band in BANDS:
            corner, value = worst_corner(corners[band])
            print(f"read_{band}: worst {value:.3f} dB at {corner}")
        return {"corners": corners, "source": f"extracted core, {arguments.values}"}
    if plot == "read_mismatch":
        return {"samples": sample_read_errors(arguments.samples),
                "source": f"extracted core, {arguments.samples}"}
    if plot == "spectrum":
        return {"lo": spectrum(os.path.join(arguments.model, "spectrum_lo.txt"), "lo"),
                "hi": spectrum(os.path.join(arguments.model, "spectrum_hi.txt"), "hi"),
                "source": f"model, {arguments.model}"}
    raise InputError(f"unknown plot {plot}")


DRAW = {"sparams": draw_sparams, "nf": draw_nf, "detector": draw_detector, "read_corners": draw_read_corners,
        "read_mismatch": draw_read_mismatch, "spectrum": draw_spectrum}


def main(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots.")
    parser.add_argument("plots", nargs="+", choices=PLOTS)
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--sp", default="build/plots/sp", help="signoff sim folder of sp_lo and sp_hi")
    parser.add_argument("--nf", default="build/plots/nf", help="signoff sim folder of the NF sweeps")
    parser.add_argument("--points", default="build/slope/points.txt")
    parser.add_argument("--slope", default="benches/slope.inc")
    parser.add_argument("--values", default="build/signoff/gailna/spec/values.csv")
    parser.add_argument("--samples", default="build/signoff/read30")
    parser.add_argument("--model", default="build/model")
    arguments = parser.parse_args(argv)

    # Every input is read before anything is drawn, so a missing one leaves no half-set of plots.
    try:
        data = {plot: load(plot, arguments) for plot in arguments.plots}
    except InputError as error:
        sys.exit(f"plots: {error}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    os.makedirs(arguments.out, exist_ok=True)
    try:
        for plot in arguments.plots:
            DRAW[plot](pyplot, data[plot], arguments.out)
    except InputError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
