#!/usr/bin/env python3
"""Datasheet plots from the sign-off, model and record runs."""

import argparse
import csv
import io
import math
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
F_RF = 2.44e9
WORDS = ("00", "01", "10", "11")
CORNERS = ("tt", "ss_cold", "ff_hot")
WORD_COLORS = {word: f"C{index}" for index, word in enumerate(WORDS)}
CORNER_STYLES = {"tt": "-", "ss_cold": "--", "ff_hot": "-."}
CORNER_COLORS = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C3"}
STEP_PLAN = ("f_rf", "r_load", "p_ref_dbm", "p_max_rf_dbm", "p_start_dbm", "p_step_db", "n_steps", "t_first", "t_ref",
             "t_max_rf", "t_step", "t_window")
SINGLE_TONE = ("word", "input_dbm", "compression_db", "am_pm_deg", "output_dbm")
TWO_TONE = ("word", "tone_dbm", "iip3_dbm")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Allowed gap between the P1dB read off a plotted curve and the one the post script printed
P1DB_TOLERANCE_DB = 0.05


class InputError(Exception):
    pass


def table(path, names):
    """Columns of a wrdata file by name."""
    if not path.is_file():
        raise InputError(f"{path} is missing")
    header = path.read_text().split("\n", 1)[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise InputError(f"{path} has no column {', '.join(missing)} (header: {' '.join(header)})")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise InputError(f"{path} does not read as numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise InputError(f"{path} has {data.shape[1]} columns of {data.shape[0]} rows for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path} holds values that are not finite")
    return dict(zip(header, data.T))


def figures(path, names=None):
    """The "name = number" lines of a log, the last of each name."""
    if not path.is_file():
        raise InputError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names or () if name not in values]
    if missing:
        raise InputError(f"{path} prints no {', '.join(missing)}")
    return values


def records(path, names, numbers, every_word=True):
    """Rows of a records CSV, with the named columns as floats."""
    if not path.is_file():
        raise InputError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None:
            raise InputError(f"{path} is empty")
        if tuple(reader.fieldnames) != names:
            raise InputError(f"{path} has columns {', '.join(reader.fieldnames)}, expected {', '.join(names)}")
        rows = list(reader)
    if not rows:
        raise InputError(f"{path} has no rows")
    for line, row in enumerate(rows, start=2):
        if row["word"] not in WORDS:
            raise InputError(f"{path} line {line}: word {row['word']!r} is not one of {', '.join(WORDS)}")
        try:
            for name in numbers:
                row[name] = float(row[name])
        except (TypeError, ValueError):
            raise InputError(f"{path} line {line}: {row} does not read as numbers") from None
        if not all(math.isfinite(row[name]) for name in numbers):
            raise InputError(f"{path} line {line}: {row} holds values that are not finite")
    absent = [word for word in WORDS if not any(row["word"] == word for row in rows)]
    if absent and every_word:
        raise InputError(f"{path} has no rows for word {', '.join(absent)}")
    return rows


def by_word(rows, column, key):
    """Sorted (key, column) arrays of each word."""
    curves = {}
    for word in WORDS:
        pairs = sorted((row[key], row[column]) for row in rows if row["word"] == word)
        curves[word] = tuple(np.array(values) for values in zip(*pairs))
    return curves


def corner_label(folder, corner):
    title = (folder / "run.sp").read_text().split("\n", 1)[0] if (folder / "run.sp").is_file() else ""
    match = re.match(r"\*\s*run at \w+, ([-+\d.]+ V), ([-+\d.]+ C)", title)
    return f"{corner} ({match.group(1)}, {match.group(2)})" if match else corner


def corner_legends(figure, corners, labels):
    """Legends above the panels, line style by corner and colour by word."""
    styles = [Line2D([], [], color="black", linestyle=CORNER_STYLES[corner], label=labels[corner]) for corner in corners]
    colors = [Line2D([], [], color=WORD_COLORS[word], label=f"word {word}") for word in WORDS]
    figure.legend(handles=styles, loc="upper center", bbox_to_anchor=(0.5, 0.955), ncol=len(styles), fontsize=7, frameon=False)
    figure.legend(handles=colors, loc="upper center", bbox_to_anchor=(0.5, 0.915), ncol=len(colors), fontsize=7, frameon=False)


def save(figure, name, note, plots, top=1.0):
    figure.text(0.01, 0.005, note, fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.025, 1, top))
    path = plots / name
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=90)
    plt.close(figure)

    # Store a 64-colour palette, which keeps lines and text sharp at about a quarter of the size
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True, dpi=(90, 90))
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    print(f"plot_curves: wrote {shown}, {path.stat().st_size / 1024:.0f} kB", flush=True)


def rising(time, values):
    index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    return time[index] - values[index] * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def tone_amplitude(time, values, frequency, start, stop):
    """Amplitude at one frequency over whole periods from start, by trapezoids on the simulator's own time points."""
    period = 1.0 / frequency
    stop = start + math.floor((stop - start) * frequency + 1e-9) * period
    if stop <= start or start < time[0] or stop > time[-1] + 1e-6 * period:
        raise InputError(f"window {start * 1e9:.3f} ns to {stop * 1e9:.3f} ns does not fit the record")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    if np.max(np.diff(times)) > period / 10:
        raise InputError(f"fewer than 10 samples a period in the window from {start * 1e9:.3f} ns")
    products = samples * np.exp(-2j * np.pi * frequency * (times - start))
    integral = np.sum(0.5 * np.diff(times) * (products[1:] + products[:-1]))
    return 2.0 * abs(integral) / (stop - start)


def compression_curve(folder, word, plan):
    """Source power and compression of every step of one word."""
    wave = table(folder / f"compression_{word}.dat", ("time", "vout"))
    stop = plan["t_first"] + plan["t_ref"]
    steps = [(plan["p_ref_dbm"], stop), (plan["p_max_rf_dbm"], stop + plan["t_max_rf"])]
    stop += plan["t_max_rf"]
    for step in range(int(round(plan["n_steps"]))):
        steps.append((plan["p_start_dbm"] + step * plan["p_step_db"], stop + (step + 1) * plan["t_step"]))
    powers, gains = [], []
    for power, end in steps:
        amplitude = tone_amplitude(wave["time"], wave["vout"], plan["f_rf"], end - plan["t_window"], end)
        output_dbm = 10 * math.log10(amplitude ** 2 / (2 * plan["r_load"]) / 1e-3)
        powers.append(power)
        gains.append(output_dbm - power)
    return np.array(powers), np.array(gains) - gains[0]


def p1db(powers, compression):
    for index in range(1, len(powers)):
        if compression[index] <= -1.0:
            below, above = compression[index - 1], compression[index]
            return powers[index - 1] + (-1.0 - below) * (powers[index] - powers[index - 1]) / (above - below)
    return None


def word_list(bits):
    return tuple(format(index, f"0{bits}b") for index in range(1 << bits))


def phase_and_loss(signoff, plots, bits=2):
    words = word_list(bits)
    colors = {word: f"C{index}" for index, word in enumerate(words)}
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.6) if bits == 2 else (7.2, 6.6), sharex=True)
    labels = {}
    names = ("frequency", "s21_re", "s21_im")
    for corner in CORNERS:
        folder = signoff / "sparam" / corner
        labels[corner] = corner_label(folder, corner)
        curves = {word: table(folder / f"sparam_{word}.dat", names) for word in words}
        ghz = curves[words[0]]["frequency"] / 1e9
        s21 = {word: curves[word]["s21_re"] + 1j * curves[word]["s21_im"] for word in words}
        errors = {word: (np.angle(s21[word] / s21[words[0]], deg=True) - 45 * int(word, 2) + 180) % 360 - 180
                  for word in words[1:]}
        losses = {word: -20 * np.log10(np.abs(s21[word])) for word in words}
        for word, error in errors.items():
            upper.plot(ghz, error, color=colors[word], linestyle=CORNER_STYLES[corner], linewidth=1.2)
        for word in words:
            lower.plot(ghz, losses[word], color=colors[word], linestyle=CORNER_STYLES[corner], linewidth=1.2)
        worst = max(np.max(np.abs(error)) for error in errors.values())
        print(f"plot_curves: sparam {bits}-bit {corner}, worst phase error {worst:.2f} deg, "
              f"loss {min(np.min(loss) for loss in losses.values()):.2f} to "
              f"{max(np.max(loss) for loss in losses.values()):.2f} dB", flush=True)
    upper.axhline(0, color="grey", linewidth=0.8)
    upper.set_ylabel("phase error (deg)")
    lower.set_ylabel("insertion loss (dB)")
    lower.set_xlabel("frequency (GHz)")
    styles = [Line2D([], [], color="black", linestyle=CORNER_STYLES[corner], label=labels[corner]) for corner in CORNERS]
    swatches = [Line2D([], [], color=colors[word], label=f"word {word}") for word in words]
    figure.legend(handles=styles, loc="upper center", bbox_to_anchor=(0.5, 0.955), ncol=len(styles), fontsize=7, frameon=False)
    figure.legend(handles=swatches, loc="upper center", bbox_to_anchor=(0.5, 0.915), ncol=min(len(swatches), 4), fontsize=7, frameon=False)
    if bits == 2:
        figure.suptitle("Phase error against 45 deg steps and insertion loss, extracted cores", fontsize=10)
        save(figure, "phase_and_loss.png",
             "doc/plot_curves.py from the sign-off runs of benches/sparam.sp at tt, ss_cold and ff_hot, extracted cores", plots, top=0.9)
    else:
        figure.suptitle("3-bit variant: phase error and insertion loss, extracted cores and swap", fontsize=10)
        save(figure, "phase_and_loss3.png",
             "doc/plot_curves.py from the sign-off runs of benches/sparam3.sp at tt, ss_cold and ff_hot", plots, top=0.86)


def compression3(signoff, plots):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        folder = signoff / "compression" / corner
        plan = figures(folder / "run.log", STEP_PLAN)
        printed = figures(folder / "post.log", ("p1db_dbm",))
        points = {word: value for word in word_list(3) if (value := printed.get(f"p1db_{word}_dbm")) is not None}
        if not points:
            raise InputError(f"{folder / 'post.log'} prints no P1dB of any word")
        worst = min(points, key=points.get)
        powers, curve = compression_curve(folder, worst, plan)
        read = p1db(powers, curve)
        if read is None or abs(read - points[worst]) > P1DB_TOLERANCE_DB:
            raise InputError(f"{folder}: word {worst} reads P1dB {read} off the curve, post.log prints {points[worst]:.2f} dBm")
        print(f"plot_curves: compression 3-bit {corner} word {worst}, P1dB {read:.2f} dBm (worst)", flush=True)
        axis.plot(powers, curve, color=CORNER_COLORS[corner], marker="o", markersize=3,
                  label=f"{corner}, word {worst}, P1dB {read:.1f} dBm")
    axis.axhline(-1, color="grey", linewidth=0.8)
    axis.set_xlabel("available source power (dBm)")
    axis.set_ylabel("compression (dB)")
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title("3-bit variant: worst word at each corner, 2.44 GHz", fontsize=9)
    save(figure, "compression3.png",
         "doc/plot_curves.py from the sign-off runs of benches/compression3.sp at tt, ss_cold and ff_hot, extracted cores and swap", plots)


def function3(signoff, plots):
    folder = signoff / "function" / "tt"
    wave = table(folder / "function.dat", ("time", "vin", "vout", "ready"))
    log = figures(folder / "run.log", ("t_en", "t_end", *(f"t_word{k}" for k in range(1, 8)), *(f"word_{k}" for k in range(8))))
    inputs, outputs = rising(wave["time"], wave["vin"]), rising(wave["time"], wave["vout"])
    reference = np.angle(np.mean(np.exp(2j * np.pi * F_RF * inputs)))
    phase = np.degrees(np.angle(np.exp(1j * (reference - 2 * np.pi * F_RF * outputs))))

    # Take the amplitude of every RF cycle from its peak
    period = 1.0 / F_RF
    starts = outputs[:-1]
    peaks = np.array([np.max(np.abs(wave["vout"][(wave["time"] >= t) & (wave["time"] < t + period)])) for t in starts])
    settled = np.median(peaks[starts > log["t_word1"] - 20e-9][:200])
    depth = 20 * np.log10(peaks / settled)
    ready = np.interp(starts, wave["time"], wave["ready"])
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6.6, 6.2), sharex=True)
    upper.plot(outputs * 1e6, phase, linewidth=0.8)
    middle.plot(starts * 1e6, depth, linewidth=0.8)
    lower.plot(wave["time"] * 1e6, wave["ready"], linewidth=0.8)
    for k in range(1, 8):
        change = log[f"t_word{k}"]
        inside = (starts > change) & (starts < change + 250e-9)
        low = int(np.argmin(np.where(inside, depth, np.inf)))
        swap = (int(log[f"word_{k}"]) ^ int(log[f"word_{k - 1}"])) & 4
        print(f"plot_curves: function3 tt change {k} to word {int(log[f'word_{k}']):03b}"
              f"{' through the swap' if swap else ''}, deepest dip {depth[low]:.1f} dB at {starts[low] * 1e9:.1f} ns, "
              f"ready {'high' if ready[low] > 0.9 else 'low'} there", flush=True)
    upper.set_ylabel("insertion phase (deg)")
    middle.set_ylabel("cycle amplitude (dB)")
    lower.set_ylabel("ready (V)")
    lower.set_xlabel(f"time (us), en rises at {log['t_en'] * 1e6:.4f} us")
    upper.set_title("3-bit variant through its eight words at tt, extracted cores, swap and sequencer", fontsize=9)
    save(figure, "function3.png", "doc/plot_curves.py from the sign-off run of benches/function3.sp at tt, extracted", plots)


def return_loss(signoff, plots):
    figure, axes = plt.subplots(2, 1, figsize=(6, 5.6), sharex=True)
    labels = {}
    names = ("frequency", "s11_re", "s11_im", "s22_re", "s22_im")
    for corner in CORNERS:
        folder = signoff / "sparam" / corner
        labels[corner] = corner_label(folder, corner)
        worst = math.inf
        for word in WORDS:
            curves = table(folder / f"sparam_{word}.dat", names)
            ghz = curves["frequency"] / 1e9
            for axis, port in zip(axes, ("s11", "s22")):
                loss = -20 * np.log10(np.hypot(curves[f"{port}_re"], curves[f"{port}_im"]))
                axis.plot(ghz, loss, color=WORD_COLORS[word], linestyle=CORNER_STYLES[corner], linewidth=1.2)
                worst = min(worst, np.min(loss))
        print(f"plot_curves: sparam {corner}, lowest return loss {worst:.1f} dB", flush=True)
    axes[0].set_ylabel("input return loss (dB)")
    axes[1].set_ylabel("output return loss (dB)")
    axes[1].set_xlabel("frequency (GHz)")
    corner_legends(figure, CORNERS, labels)
    figure.suptitle("Return loss at 100 ohm differential, extracted cores", fontsize=10)
    save(figure, "return_loss.png",
         "doc/plot_curves.py from the sign-off runs of benches/sparam.sp at tt, ss_cold and ff_hot, extracted cores", plots, top=0.9)


def compression(signoff, plots):
    figure, (worst_axis, typical_axis) = plt.subplots(1, 2, figsize=(7.5, 3.6), sharey=True)
    for corner in CORNERS:
        folder = signoff / "compression" / corner
        plan = figures(folder / "run.log", STEP_PLAN)
        printed = figures(folder / "post.log", ("p1db_dbm",))
        points = {word: printed[f"p1db_{word}_dbm"] for word in WORDS if f"p1db_{word}_dbm" in printed}
        if not points:
            raise InputError(f"{folder / 'post.log'} prints no P1dB of any word")
        worst = min(points, key=points.get)
        if abs(points[worst] - printed["p1db_dbm"]) > 1e-6:
            raise InputError(f"{folder / 'post.log'}: p1db_dbm {printed['p1db_dbm']} is not the lowest word figure")

        # Read every word at tt and only the worst word elsewhere
        for word in WORDS if corner == "tt" else (worst,):
            powers, curve = compression_curve(folder, word, plan)
            read = p1db(powers, curve)
            if word in points and (read is None or abs(read - points[word]) > P1DB_TOLERANCE_DB):
                raise InputError(f"{folder}: word {word} reads P1dB {'none' if read is None else f'{read:.2f} dBm'} off the curve, "
                                 f"post.log prints {points[word]:.2f} dBm")
            print(f"plot_curves: compression {corner} word {word}, P1dB "
                  + (f"{read:.2f} dBm" if read is not None else f"above {powers[-1]:g} dBm")
                  + (" (worst)" if word == worst else ""), flush=True)
            if word == worst:
                worst_axis.plot(powers, curve, color=CORNER_COLORS[corner], marker="o", markersize=3,
                                label=f"{corner}, word {word}, P1dB {read:.1f} dBm")
            if corner == "tt":
                typical_axis.plot(powers, curve, color=WORD_COLORS[word], marker="o", markersize=3,
                                  label=f"word {word}, P1dB " + (f"{read:.1f} dBm" if read is not None else f"> {powers[-1]:g} dBm"))
    for axis in (worst_axis, typical_axis):
        axis.axhline(-1, color="grey", linewidth=0.8)
        axis.set_xlabel("available source power (dBm)")
        axis.legend(fontsize=7, loc="lower left")
    worst_axis.set_ylabel("compression (dB)")
    worst_axis.set_title("Worst word at each corner", fontsize=9)
    typical_axis.set_title("Every word at tt", fontsize=9)
    figure.suptitle("Compression at 2.44 GHz against the 0 dBm gain, extracted cores", fontsize=10)
    save(figure, "compression.png",
         "doc/plot_curves.py from the sign-off runs of benches/compression.sp at tt, ss_cold and ff_hot, extracted cores", plots)


def model_phase(model, plots):
    present = [corner for corner in CORNERS if (model / corner).is_dir()]
    if not present:
        raise InputError(f"no model bench run in {model} at any of {', '.join(CORNERS)}; run signoff sim with the model bench first")
    shown = present[0]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.6, 5.6), sharex=True)
    for corner in present:
        worst = 0.0
        for word in WORDS:
            transistors = table(model / corner / f"cascade_{word}.dat", ("frequency", "s21_re", "s21_im"))
            fitted = table(model / corner / f"model_{word}.dat", ("frequency", "s21_re", "s21_im"))
            if not np.allclose(transistors["frequency"], fitted["frequency"], rtol=1e-9):
                raise InputError(f"{model / corner}: cascade_{word}.dat and model_{word}.dat differ in frequency")
            ghz = transistors["frequency"] / 1e9
            phases = [np.angle(curve["s21_re"] + 1j * curve["s21_im"], deg=True) for curve in (transistors, fitted)]
            difference = (phases[1] - phases[0] + 180) % 360 - 180
            worst = max(worst, np.max(np.abs(difference)))
            lower.plot(ghz, difference, color=WORD_COLORS[word], linestyle=CORNER_STYLES[corner], linewidth=1.2)
            if corner == shown:
                # Unwrap each word onto the 45 deg ladder above word 00, so no word jumps by 360 deg
                if word == WORDS[0]:
                    anchor = phases[0]
                ladder = anchor + 45 * int(word, 2)
                for phase, style in zip(phases, ({"linestyle": "-"}, {"linestyle": "none", "marker": "x", "markersize": 5})):
                    upper.plot(ghz, ladder + (phase - ladder + 180) % 360 - 180, color=WORD_COLORS[word], linewidth=1.2, **style)
        print(f"plot_curves: model {corner}, largest phase difference {worst:.2f} deg", flush=True)
    upper.set_ylabel("insertion phase (deg)")
    lower.axhline(0, color="grey", linewidth=0.8)
    lower.set_ylabel("model minus transistors (deg)")
    lower.set_xlabel("frequency (GHz)")
    upper.set_title(f"{shown}, transistors as lines and model as crosses", fontsize=8)
    corner_legends(figure, present, {corner: corner for corner in present})
    figure.suptitle("Insertion phase of the Verilog-A model against the transistors", fontsize=10)
    save(figure, "model_phase.png",
         f"doc/plot_curves.py from model/model_bench.py runs at {', '.join(present)}, "
         "Verilog-A model and extracted cores", plots, top=0.9)


def model_linearity(folder, plots):
    single = records(folder / "single_tone.csv", SINGLE_TONE, SINGLE_TONE[1:])
    double = records(folder / "two_tone.csv", TWO_TONE, TWO_TONE[1:])
    transistors = records(folder / "transistor_two_tone.csv", TWO_TONE, TWO_TONE[1:], every_word=False)
    figure, ((squeeze, am_pm), (intercept, products)) = plt.subplots(2, 2, figsize=(7.5, 5.8))
    compression_curves = by_word(single, "compression_db", "input_dbm")
    am_pm_curves = by_word(single, "am_pm_deg", "input_dbm")
    iip3_curves = by_word(double, "iip3_dbm", "tone_dbm")
    for word in WORDS:
        style = {"color": WORD_COLORS[word], "marker": "o", "markersize": 3, "linewidth": 1.2, "label": f"word {word}"}
        squeeze.plot(*compression_curves[word], **style)
        am_pm.plot(*am_pm_curves[word], **style)
        tones, iip3 = iip3_curves[word]
        intercept.plot(tones, iip3, **style)

        # Give the product against its own tone, which needs no gain from the single-tone column
        products.plot(tones, 2 * (tones - iip3), **style)
        print(f"plot_curves: records word {word}, IIP3 {np.min(iip3):.1f} to {np.max(iip3):.1f} dBm", flush=True)
    # mark the transistor runs on the same words
    for word, curve in by_word(transistors, "iip3_dbm", "tone_dbm").items():
        if not curve:
            continue
        tones, iip3 = curve
        style = {"color": WORD_COLORS[word], "marker": "s", "markersize": 6, "linestyle": "none",
                 "markerfacecolor": "none", "label": f"word {word}, transistors"}
        intercept.plot(tones, iip3, **style)
        products.plot(tones, 2 * (tones - iip3), **style)
    intercept.legend(fontsize=7, loc="lower left")
    squeeze.axhline(-1, color="grey", linewidth=0.8)
    squeeze.set_ylabel("compression (dB)")
    am_pm.set_ylabel("AM-PM (deg)")
    for axis in (squeeze, am_pm):
        axis.set_xlabel("available source power (dBm)")
    intercept.set_ylabel("IIP3 (dBm)")
    products.set_ylabel("IM3 product against tone (dBc)")
    for axis in (intercept, products):
        axis.set_xlabel("available power per tone (dBm)")
    squeeze.legend(fontsize=7, loc="lower left")
    figure.suptitle("Single-tone and two-tone linearity of the Verilog-A model at 2.44 GHz", fontsize=10)
    save(figure, "model_linearity.png",
         "doc/plot_curves.py from the records of model/model_records.py, Verilog-A model (lines) and extracted cores (squares)", plots)


def wake_phase(signoff, plots):
    wave = table(signoff / "wake" / "tt" / "wake.dat", ("time", "vin", "vout"))
    inputs, outputs = rising(wave["time"], wave["vin"]), rising(wave["time"], wave["vout"])
    reference = np.angle(np.mean(np.exp(2j * np.pi * F_RF * inputs)))
    phase = np.degrees(np.angle(np.exp(1j * (reference - 2 * np.pi * F_RF * outputs))))
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(outputs * 1e6, phase, linewidth=1)
    axis.set_xlabel("time (us), en rises at 0.0725 us")
    axis.set_ylabel("insertion phase (deg)")
    axis.set_title("Wake-up with word 11, tt, extracted cores")
    save(figure, "wake_phase.png", "doc/plot_curves.py from the sign-off run of benches/wake.sp at tt, extracted cores", plots)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots into doc/plots")
    parser.add_argument("signoff", nargs="?", type=Path, default=ROOT / "build/signoff/clasp_beam_shifter/spec",
                        help="sign-off run folder holding sparam, compression and wake")
    parser.add_argument("model", nargs="?", type=Path, default=ROOT / "build/signoff/clasp_beam_shifter.sim.model/spec/model",
                        help="model bench folder holding one folder per corner")
    parser.add_argument("records", nargs="?", type=Path, default=ROOT / "build/records",
                        help="folder of single_tone.csv and two_tone.csv")
    parser.add_argument("--signoff3", type=Path, default=ROOT / "build/signoff/clasp_beam_shifter3/spec",
                        help="sign-off run folder of the 3-bit variant holding sparam, compression and function")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc/plots", help="folder the PNG files go to")
    arguments = parser.parse_args()
    arguments.plots.mkdir(parents=True, exist_ok=True)

    # Draw every plot whose inputs are whole, then fail naming the rest
    jobs = [
        ("phase and loss", phase_and_loss, arguments.signoff),
        ("return loss", return_loss, arguments.signoff),
        ("compression", compression, arguments.signoff),
        ("wake-up phase", wake_phase, arguments.signoff),
        ("model phase", model_phase, arguments.model),
        ("model linearity", model_linearity, arguments.records),
        ("3-bit phase and loss", lambda folder, plots: phase_and_loss(folder, plots, bits=3), arguments.signoff3),
        ("3-bit compression", compression3, arguments.signoff3),
        ("3-bit function", function3, arguments.signoff3),
    ]
    failed = []
    for name, plot, folder in jobs:
        print(f"plot_curves: {name} from {folder}", flush=True)
        try:
            plot(folder, arguments.plots)
        except InputError as error:
            plt.close("all")
            print(f"plot_curves: {name} not drawn: {error}", file=sys.stderr, flush=True)
            failed.append(name)
    if failed:
        sys.exit(f"plot_curves: FAILED, {len(failed)} of {len(jobs)} plots not drawn: {', '.join(failed)}")
    print(f"plot_curves: {len(jobs)} plots in {arguments.plots}", flush=True)


if __name__ == "__main__":
    main()
