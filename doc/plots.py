"""Plots for the README, from the raw files of one ac bench run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import raw  # noqa: E402


def tank(path):
    plot = raw.read_one(path)
    return plot.scale / 1e9, np.abs(plot.get("v(out_p)") - plot.get("v(out_n)"))


def main(run, out):
    out.mkdir(parents=True, exist_ok=True)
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


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]))
