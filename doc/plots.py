import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from receiver import RELEASE  # noqa: E402
from waveform import MeasurementError, read_table  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
DPI = 90
RUNS = {
    "detector": "detector/spec/detector_curve/tt/run.log",
    "clock": "oscillator/spec/oscillator",
    "trim": "frequency_trim/spec/frequency_trim/tt/run.log",
    "receiver": "receiver/spec/receiver/tt/receiver.txt",
}
MODEL_CSV = "build/model_sweep/detection.csv"
LAYOUT_GDS = "build/gds/afe.gds"


def text_of(path):
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    return path.read_text(errors="replace")


def number(word, where):
    try:
        value = float(word)
    except (TypeError, ValueError):
        raise MeasurementError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: '{word}' is not a finite number")
    return value


def measured(text, name, where):
    """The one value that ngspice printed as 'name = value' in a log."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        raise MeasurementError(f"{where} holds {len(found)} values of {name}, not one")
    return number(found[0], where)


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def detector_levels(log):
    """Available power, detector '1' level and RFIN peak of each line that the detector_curve bench echoed."""
    pattern = re.compile(r"rf (\S+) dBm detector (\S+) mV rfin (\S+) mV")
    points = []
    for line in re.findall(r"^rf .*$", text_of(log), re.M):
        found = pattern.fullmatch(line.strip())
        if not found:
            raise MeasurementError(f"{log}: unreadable line '{line}'")
        points.append(tuple(number(word, log) for word in found.groups()))
    powers = [power for power, _, _ in points]
    if len(points) < 3 or powers != sorted(set(powers)):
        raise MeasurementError(f"{log} holds {len(points)} power levels, not three or more in rising order")
    if any(level <= 0 or rfin <= 0 for _, level, rfin in points):
        raise MeasurementError(f"{log}: a detector level or RFIN peak is not positive")
    return points


def detector_plot(log, target):
    points = detector_levels(log)
    power = [point[0] for point in points]
    level = [point[1] for point in points]
    lowest_power, lowest_level = points[0][0], points[0][1]
    square_law = [lowest_level * 10 ** ((value - lowest_power) / 10) for value in power]
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.semilogy(power, level, marker="o", label="DETP - DETN, '1' minus idle")
    axis.semilogy(power, square_law, color="grey", linestyle="--", linewidth=0.8, label="square law")
    axis.axvline(-44, color="grey", linewidth=0.8)
    axis.set_xlabel("available RF power (dBm)")
    axis.set_ylabel("detector output (mV)")
    axis.set_ylim(min(level) / 2, max(level) * 3)
    axis.legend(loc="upper left")
    axis.grid(alpha=0.3, which="both")
    save(figure, target)


def run_conditions(deck, where):
    """Supply and temperature from the title line that signoff writes at the top of each run's deck."""
    found = re.match(r"\* run at \S+, (\S+) V, (\S+) C", text_of(deck))
    if not found:
        raise MeasurementError(f"{where}: {deck} does not start with the run's conditions")
    return number(found.group(1), where), number(found.group(2), where)


def clock_frequency(log):
    """Bit clock frequency of the oscillator bench's check, from its first and fourth rising CLK edges."""
    text = text_of(log)
    first = measured(text, "first", log)
    fourth = measured(text, "fourth", log)
    if fourth <= first:
        raise MeasurementError(f"{log}: the fourth CLK edge does not follow the first")
    return 3 / (fourth - first)


def clock_points(folder):
    """Supply, temperature, trim code and bit clock frequency of every oscillator run in folder."""
    folder = Path(folder)
    runs = sorted(path for path in folder.glob("*") if (path / "run.log").exists()) if folder.is_dir() else []
    if not runs:
        raise MeasurementError(f"{folder} holds no oscillator run")
    points = []
    for run in runs:
        supply, temperature = run_conditions(run / "run.sp", run)
        log = run / "run.log"
        code = measured(text_of(log), "ftrim_code", log)
        points.append((supply, temperature, code, clock_frequency(log)))
    return points


def clock_plot(folder, target):
    points = clock_points(folder)
    temperatures = sorted({temperature for _, temperature, _, _ in points})
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for temperature, marker in zip(temperatures, "os^v<>"):
        line = sorted((supply, frequency) for supply, value, _, frequency in points if value == temperature)
        axis.plot([supply for supply, _ in line], [frequency / 1e3 for _, frequency in line], marker=marker,
                  label=f"{temperature:g} C")
    axis.axhline(200, color="grey", linewidth=0.8)
    axis.set_xlabel("supply (V)")
    axis.set_ylabel("bit clock (kHz)")
    frequencies = [frequency / 1e3 for _, _, _, frequency in points]
    axis.set_ylim(min(196, min(frequencies) - 1), max(204, max(frequencies) + 1))
    axis.legend(loc="upper right")
    axis.grid(alpha=0.3)
    save(figure, target)


def trim_plot(log, target):
    pattern = re.compile(r"code (\d+) frequency (\S+) at 1\.2 V and 27 C")
    points = [(int(code), number(value, log)) for code, value in pattern.findall(text_of(log))]
    codes = [code for code, _ in points]
    if len(points) < 8 or codes != sorted(set(codes)):
        raise MeasurementError(f"{log} holds {len(points)} trim codes, not eight or more in rising order")
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(codes, [value / 1e3 for _, value in points], marker=".")
    axis.axhline(200, color="grey", linewidth=0.8)
    axis.set_xlabel("FTRIM code")
    axis.set_ylabel("bit clock (kHz)")
    axis.grid(alpha=0.3)
    save(figure, target)


def receiver_plot(table, target):
    table = read_table(table)
    time = (table["time"] - RELEASE) * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(7, 5.5), sharex=True)
    axes[0].plot(time, (table["v(xdut.detp)"] - table["v(xdut.detn)"]) * 1e3, color="tab:blue")
    axes[0].set_ylabel("DETP - DETN (mV)")
    axes[1].plot(time, table["v(xdut.bbp)"] - table["v(xdut.bbn)"], color="tab:green")
    axes[1].set_ylabel("BBP - BBN (V)")
    for offset, name in enumerate(["v(data)", "v(clk)", "v(wake)"]):
        axes[2].plot(time, table[name] / 1.2 + 1.5 * (2 - offset))
    axes[2].set_yticks([0.5, 2.0, 3.5], ["WAKE", "CLK", "DATA"])
    axes[2].set_xlabel("time after PD release (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    save(figure, target)


def detection_rows(path):
    """Rows of the model's detection sweep, with numbers in place of text."""
    text = text_of(path)
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    needed = {"corner", "bits", "tolerance", "power_dbm", "detection_probability"}
    if not reader.fieldnames or not needed <= set(reader.fieldnames):
        raise MeasurementError(f"{path} lacks the columns {', '.join(sorted(needed))}")
    rows = []
    for row in reader:
        values = {name: number(row[name], path) for name in ("bits", "tolerance", "power_dbm", "detection_probability")}
        if not 0 <= values["detection_probability"] <= 1:
            raise MeasurementError(f"{path}: detection probability {values['detection_probability']} outside 0 to 1")
        rows.append({"corner": row["corner"], **values})
    if not rows:
        raise MeasurementError(f"{path} holds no rows")
    return rows


def detection_plot(path, target):
    rows = [row for row in detection_rows(path) if row["tolerance"] == 0]
    if not rows:
        raise MeasurementError(f"{path} holds no rows at TOL 0")
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for index, corner in enumerate(dict.fromkeys(row["corner"] for row in rows)):
        for bits, style in ((40, "-"), (8, "--")):
            line = sorted((row["power_dbm"], row["detection_probability"]) for row in rows
                          if row["corner"] == corner and row["bits"] == bits)
            if line:
                axis.plot([power for power, _ in line], [value for _, value in line], linestyle=style,
                          marker=".", color=f"C{index}", label=f"{corner}, {bits} bits")
    axis.axvline(-50, color="grey", linewidth=0.8)
    axis.axhline(0.99, color="grey", linewidth=0.8)
    axis.set_xlabel("available RF power (dBm)")
    axis.set_ylabel("detection probability")
    axis.legend(loc="lower right", fontsize="small")
    axis.grid(alpha=0.3)
    save(figure, target)


def layout_plot(gds):
    if not Path(gds).exists():
        raise MeasurementError(f"{gds} is missing; make layout draws it")
    # the picture script reads build/gds/afe.gds and writes doc/afe_layout.png from the project's root
    done = subprocess.run(["klayout", "-zz", "-r", str(HERE / "layout_png.py")], cwd=ROOT)
    if done.returncode != 0:
        raise MeasurementError(f"klayout stopped with code {done.returncode}")


def main():
    figures = ["detector", "detection", "clock", "trim", "receiver", "layout"]
    parser = argparse.ArgumentParser()
    parser.add_argument("figure", nargs="+", choices=figures)
    parser.add_argument("--runs", default="build/curves", help="folder of the signoff sim runs")
    parser.add_argument("--model-csv", default=MODEL_CSV)
    args = parser.parse_args()
    runs = Path(args.runs)
    makers = {
        "detector": lambda: detector_plot(runs / RUNS["detector"], HERE / "detector_tt.png"),
        "detection": lambda: detection_plot(args.model_csv, HERE / "detection_model.png"),
        "clock": lambda: clock_plot(runs / RUNS["clock"], HERE / "bit_clock_tt.png"),
        "trim": lambda: trim_plot(runs / RUNS["trim"], HERE / "frequency_trim_tt.png"),
        "receiver": lambda: receiver_plot(runs / RUNS["receiver"], HERE / "receiver_tt.png"),
        "layout": lambda: layout_plot(ROOT / LAYOUT_GDS),
    }
    try:
        for name in args.figure:
            makers[name]()
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
