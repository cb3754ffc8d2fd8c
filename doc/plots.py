import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from waveform import MeasurementError, read_table  # noqa: E402

HERE = Path(__file__).resolve().parent


def receiver_plot(run, target):
    table = read_table(run / "receiver.txt")
    time = table["time"] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(7, 5.5), sharex=True)
    axes[0].plot(time, (table["v(xdut.detp)"] - table["v(xdut.detn)"]) * 1e3, color="tab:blue")
    axes[0].set_ylabel("DETP - DETN (mV)")
    axes[1].plot(time, table["v(xdut.bbp)"] - table["v(xdut.bbn)"], color="tab:green")
    axes[1].set_ylabel("BBP - BBN (V)")
    for offset, name in enumerate(["v(data)", "v(clk)", "v(wake)"]):
        axes[2].plot(time, table[name] / 1.2 + 1.5 * (2 - offset), label=name[2:-1].upper())
    axes[2].set_yticks([0.5, 2.0, 3.5], ["WAKE", "CLK", "DATA"])
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def trim_plot(log, target):
    pattern = re.compile(r"code (\d+) frequency (\S+) at 1\.2 V and 27 C")
    points = [(int(code), float(value)) for code, value in pattern.findall(log.read_text(errors="replace"))]
    codes = [code for code, _ in points]
    if len(points) < 8 or codes != sorted(set(codes)):
        raise MeasurementError(f"{log} holds {len(points)} trim codes, not eight or more in rising order")
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot([code for code, _ in points], [value / 1e3 for _, value in points], marker=".")
    axis.axhline(200, color="grey", linewidth=0.8)
    axis.set_xlabel("FTRIM code")
    axis.set_ylabel("bit clock (kHz)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="?", default="build/signoff/abbwake/spec")
    args = parser.parse_args()
    runs = Path(args.runs)
    receiver_plot(runs / "receiver" / "tt", HERE / "receiver_tt.png")
    trim_plot(runs / "frequency_trim" / "tt" / "run.log", HERE / "frequency_trim_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
