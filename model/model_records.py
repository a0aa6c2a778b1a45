#!/usr/bin/env python3
"""Long linearity records from the fitted unit model."""

import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
import model_fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "records"
SINGLE_POWERS = np.arange(-10.0, 26.0, 2.0)
TONE_POWERS = (-10.0, -5.0, 0.0, 5.0, 10.0)

# transistor two-tone runs on the worst word, a few minutes each
TRANSISTOR_WORD = "00"
TRANSISTOR_POWERS = (0.0, 10.0)
T_HOLD = 20e-9


def fail(message):
    print(f"model_records: {message}", file=sys.stderr)
    sys.exit(1)


def read_cards(folder):
    """Fitted parameters of both units from a model bench run."""
    path = folder / "hplp_units.spice"
    if not path.is_file():
        fail(f"{path} is missing; run the model bench at tt first")
    parameters = {}
    for line in path.read_text().split("\n"):
        fields = line.split()
        if len(fields) > 3 and fields[0] == ".model" and fields[2] == "hplp_unit":
            values = dict(field.split("=", 1) for field in fields[3:])
            parameters[fields[1][-2:]] = {name: float(value) for name, value in values.items()}
    if set(parameters) != set(model_bench.UNITS):
        fail(f"{path} does not hold both units")
    return parameters


class Records(model_bench.Bench):
    def __init__(self, run_folder, parameters):
        os.environ["SIGNOFF_DIR"] = str(OUT)
        os.environ["SIGNOFF_HEADER"] = str(run_folder / "header.spice")
        os.environ["SIGNOFF_NETLIST"] = str(run_folder / "cells.spice")
        os.environ["SIGNOFF_VDD"] = str(parameters["45"]["vdd"])
        super().__init__()
        self.parameters = parameters

    def model_cards(self, parameters):
        lines = []
        for unit in model_bench.UNITS:
            fields = " ".join(f"{name}={value:.8e}" for name, value in sorted(parameters[unit].items()))
            lines.append(f".model unit{unit} hplp_unit {fields}")
        return "\n".join(lines)

    def single_tone(self, osdi, word):
        """Gain and phase of the fundamental at each step of a stepped single tone."""
        points = ["0", "0"]
        for index, power in enumerate(SINGLE_POWERS):
            start = index * T_HOLD
            points += [f"{start + 1e-10:.4e}", f"{model_bench.emf(power):.6e}",
                       f"{start + T_HOLD:.4e}", f"{model_bench.emf(power):.6e}"]
        t_stop = len(SINGLE_POWERS) * T_HOLD
        source = model_bench.sine_source(f"pwl(time, {', '.join(points)})")
        deck = self.model_head("model single tone", self.parameters, word) + f"""
{model_bench.rf_ends(source, "rf_")}.save v(rf_out_p) v(rf_out_n)
{model_bench.control(12, osdi)}
tran {model_bench.SAMPLE:.12e} {t_stop:.6e} 0 {model_bench.SAMPLE / 4:.12e}
linearize v(rf_out_p) v(rf_out_n)
let vout = v(rf_out_p) - v(rf_out_n)
wrdata single_{word}.dat vout
.endc
.end
"""
        self.run(f"single_{word}", deck, [f"single_{word}.dat"])
        table = self.read_table(f"single_{word}.dat", ["vout"])
        window = model_bench.WINDOW_CYCLES // 4 / model_bench.F_RF
        rows = []
        for index, power in enumerate(SINGLE_POWERS):
            stop = (index + 1) * T_HOLD
            mask = (table["scale"] >= stop - window - model_bench.SAMPLE / 2) & (table["scale"] < stop - model_bench.SAMPLE / 2)
            samples = table["vout"][mask]
            times = table["scale"][mask]
            if samples.size != model_bench.WINDOW_CYCLES // 4 * 32:
                fail(f"single_{word}.dat: {samples.size} samples in the window at {power} dBm")

            # refer the phase to the source, whose sine started at zero
            phasor = 2.0 / samples.size * np.sum(samples * np.exp(-2j * math.pi * model_bench.F_RF * times))
            gain = 20 * math.log10(abs(phasor) / (2 * model_bench.emf(power)))
            rows.append((power, gain, math.degrees(np.angle(phasor)), model_fit.dbm(abs(phasor), model_bench.R_DIFF)))
        gains = np.array([row[1] for row in rows])
        phases = np.unwrap(np.radians([row[2] for row in rows]))
        compression = gains - gains[0]
        am_pm = np.degrees(phases - phases[0])
        return [(power, compression[k], am_pm[k], rows[k][3]) for k, power in enumerate(SINGLE_POWERS)]


def p1db(rows):
    """Input power where the gain has fallen by 1 dB, by interpolation, or None."""
    for (p0, c0, *_), (p1, c1, *_) in zip(rows, rows[1:]):
        if c0 > -1.0 >= c1:
            return p0 + (p1 - p0) * (-1.0 - c0) / (c1 - c0)
    return None


def main():
    if len(sys.argv) != 2:
        fail("usage: model_records.py MODEL_RUN_FOLDER")
    run_folder = Path(sys.argv[1]).resolve()
    OUT.mkdir(parents=True, exist_ok=True)
    parameters = read_cards(run_folder)
    records = Records(run_folder, parameters)
    osdi = records.compile_model()
    print(f"model_records: model cards from {run_folder}", file=sys.stderr)

    # single tone: compression and AM-PM of each word
    with open(OUT / "single_tone.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["word", "input_dbm", "compression_db", "am_pm_deg", "output_dbm"])
        for word in model_bench.WORDS:
            rows = records.single_tone(osdi, word)
            writer.writerows([(word, *(f"{value:.4f}" for value in row)) for row in rows])
            point = p1db(rows)
            print(f"model_records: word {word} P1dB " + (f"{point:+.1f} dBm" if point is not None else
                  f"above {SINGLE_POWERS[-1]:+.0f} dBm"), file=sys.stderr)

    # two tones: IIP3 of each word over tone power
    with open(OUT / "two_tone.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["word", "tone_dbm", "iip3_dbm"])
        for word in model_bench.WORDS:
            for power in TONE_POWERS:
                iip3 = records.model_two_tone(osdi, parameters, word, power)
                writer.writerow([word, f"{power:.1f}", f"{iip3:.3f}"])
                print(f"model_records: word {word} at {power:+.0f} dBm a tone, IIP3 {iip3:+.2f} dBm", file=sys.stderr)

    # the same two tones on the transistors, for comparison
    with open(OUT / "transistor_two_tone.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["word", "tone_dbm", "iip3_dbm"])
        for power in TRANSISTOR_POWERS:
            iip3 = records.cascade_two_tone(TRANSISTOR_WORD, power)
            writer.writerow([TRANSISTOR_WORD, f"{power:.1f}", f"{iip3:.3f}"])
            print(f"model_records: transistors, word {TRANSISTOR_WORD} at {power:+.0f} dBm a tone, "
                  f"IIP3 {iip3:+.2f} dBm", file=sys.stderr)
    print(f"model_records: wrote single_tone.csv, two_tone.csv and transistor_two_tone.csv in {OUT}",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except model_fit.FitError as error:
        fail(str(error))
