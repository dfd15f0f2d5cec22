"""Plots for the README and the datasheet, from the raw files of the ac and gain_codes benches at typical."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import raw, rf  # noqa: E402


def tank(path):
    plot = raw.read_one(path)
    return plot.scale / 1e9, np.abs(plot.get("v(out_p)") - plot.get("v(out_n)"))


def gain(path):
    plot = raw.read_one(path)
    return plot.scale / 1e9, rf.gain_db(plot.get("v(out_p)") - plot.get("v(out_n)"), plot.get("v(emf)"))


def tank_plots(run, out):
    codes = [line.split("=")[1].strip() for line in (run / "command.log").read_text().splitlines() if line.startswith(("bank_code", "q_code"))]
    bank, q_code = codes

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code in range(16):
        frequency, impedance = tank(run / f"trim_bank_{code}.raw")
        axes.plot(frequency, impedance, linewidth=1, color=plt.cm.viridis(code / 15))
    axes.set(xlabel="frequency (GHz)", ylabel="|Z| differential (ohm)", title="Tank impedance, wide mode, bank codes 0 to 15", xlim=(1.8, 3.2))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "tank_bank_codes.png")

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    frequency, impedance = tank(run / f"trim_bank_{bank}.raw")
    axes.plot(frequency, impedance, color="black", linewidth=1.5, label="wide")
    for code in range(0, 16, 3):
        frequency, impedance = tank(run / f"trim_q_{code}.raw")
        axes.plot(frequency, impedance, linewidth=1, color=plt.cm.plasma(code / 16), label=f"q {code}")
    axes.set(xlabel="frequency (GHz)", ylabel="|Z| differential (ohm)", title=f"Tank impedance at bank code {bank}, trimmed q code {q_code}", xlim=(2.0, 2.8))
    axes.legend(fontsize=8, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "tank_q_codes.png")


def gain_plot(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code in range(16):
        frequency, gain_db = gain(run / f"gain_wide_{code}.raw")
        label = f"wide, bank {code}" if code in (0, 15) else None
        axes.plot(frequency, gain_db, linewidth=1, color=plt.cm.viridis(code / 15), label=label)

    # the deck runs selective mode at the trimmed codes of tt
    frequency, gain_db = gain(run / "gain_sel.raw")
    axes.plot(frequency, gain_db, color="black", linewidth=1.5, label="selective, bank 8, q 15")

    axes.set(xlabel="frequency (GHz)", ylabel="gain (dB)", title="End-to-end gain over the bank codes, typical", xlim=(1.8, 3.2), ylim=(0, 30))
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "gain_bank_codes.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", type=Path)
    parser.add_argument("--ac", type=Path, help="run folder of the ac bench")
    parser.add_argument("--gain", type=Path, help="run folder of the gain_codes bench")
    arguments = parser.parse_args()

    arguments.out.mkdir(parents=True, exist_ok=True)
    if arguments.ac:
        tank_plots(arguments.ac, arguments.out)
    if arguments.gain:
        gain_plot(arguments.gain, arguments.out)


if __name__ == "__main__":
    main()
