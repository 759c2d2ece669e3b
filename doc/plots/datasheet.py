# Datasheet curves
#
# Usage: python3 doc/plots/datasheet.py [FOLDER], with FOLDER the output of
# signoff run signoff/cotlatch.toml (default build/signoff/cotlatch). Needs
# matplotlib. Writes decision_time.png, trim_transfer.png and offsets.png
# into doc/plots.
import csv
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build/signoff/cotlatch")
spec = os.path.join(folder, "spec")
plots = os.path.join(root, "doc/plots")
corners = ("tt", "ss_cold", "ff_hot")
colours = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def read(path):
    with open(path) as handle:
        return handle.read()


def save(figure, name):
    path = os.path.join(plots, name)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print("wrote", path)


# Decision time against overdrive, transistors and model
figure, axes = plt.subplots(figsize=(6.4, 4.2))
for corner in corners:
    run = os.path.join(spec, "model", corner)
    figures = {}
    for line in read(os.path.join(run, "figures.txt")).splitlines():
        name, value = line.split(" ", 1)
        if name != "thresholds_mv":
            figures[name] = float(value)
    measured = re.findall(r"^transistors at (\S+) mV: (\S+) ps rising, (\S+) ps falling",
                          read(os.path.join(run, "command.log")), re.M)
    if len(measured) != 4:
        sys.exit("%s: expected 4 transistor decision times, found %d" % (run, len(measured)))
    overdrives = [float(row[0]) for row in measured]
    axes.plot(overdrives, [float(row[1]) for row in measured], "^", color=colours[corner])
    axes.plot(overdrives, [float(row[2]) for row in measured], "v", color=colours[corner])

    # Draw the model's curve for each direction
    grid = [0.1 * 10 ** (index / 20) for index in range(61)]
    for direction, style in (("rise", "-"), ("fall", "--")):
        delay = figures["delay_%s_ps" % direction]
        times = [delay + figures["tau_ps"] * math.log(max(figures["swing_mv"] / od, 1.0)) for od in grid]
        axes.plot(grid, times, style, color=colours[corner],
                  label="%s, %s" % (corner, "rising" if direction == "rise" else "falling"))
axes.set_xscale("log")
axes.set_xlabel("overdrive (mV)")
axes.set_ylabel("decision time (ps)")
axes.set_title("Decision time: extracted core (markers) and model (lines)")
axes.grid(True, which="both", alpha=0.3)
axes.legend(fontsize=7, ncol=3)
figure.tight_layout()
save(figure, "decision_time.png")

# Trim transfer at the three corners
figure, axes = plt.subplots(figsize=(6.4, 4.2))
for corner in corners:
    for vcm, style in (("1.0", "-"), ("1.2", "--")):
        path = os.path.join(spec, "trim", "%s_vcm_%s" % (corner, vcm), "run.log")
        nulls = dict((int(code), 1000 * float(volts)) for code, volts in
                     re.findall(r"^trim_code (\d+) (\S+) \d+\s*$", read(path), re.M))
        if sorted(nulls) != list(range(64)):
            sys.exit("%s: expected a null at each of 64 codes" % path)
        axes.plot(range(64), [nulls[code] for code in range(64)], style, color=colours[corner],
                  label="%s, vcm %s V" % (corner, vcm))
axes.set_xlabel("trim code")
axes.set_ylabel("threshold (mV)")
axes.set_title("Trim transfer, nominal core")
axes.grid(True, alpha=0.3)
axes.legend(fontsize=7)
figure.tight_layout()
save(figure, "trim_transfer.png")

# Offset before and after calibration for each mismatch sample
values = {}
with open(os.path.join(spec, "values.csv")) as handle:
    for row in csv.DictReader(handle):
        if row["row"] in ("offset_before_trim", "offset_calibrated"):
            values[(row["row"], row["where"])] = float(row["value"])
figure, axes = plt.subplots(figsize=(6.4, 4.8))
for position, corner in enumerate(corners):
    for row, marker, name in (("offset_before_trim", "o", "before"), ("offset_calibrated", "s", "after")):
        samples = [values.get((row, "%s sample %d" % (corner, sample))) for sample in range(1, 9)]
        if None in samples:
            sys.exit("values.csv lacks %s at some %s sample" % (row, corner))
        axes.plot([8 * position + sample for sample in range(1, 9)], samples, marker,
                  color=colours[corner], fillstyle="none" if name == "before" else "full",
                  label="%s, %s trim" % (corner, name))
axes.axhline(1.5, color="black", linewidth=0.8)
axes.set_yscale("log")
axes.set_xlabel("mismatch sample (1 to 8 at each corner)")
axes.set_ylabel("offset magnitude (mV)")
axes.set_title("Offset before and after calibration; line at the 1.5 mV limit")
axes.grid(True, which="both", alpha=0.3)
axes.legend(fontsize=7, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.15))
figure.tight_layout()
save(figure, "offsets.png")
