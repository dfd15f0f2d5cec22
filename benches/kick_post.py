import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, cli, decay, raw  # noqa: E402

KICK_AT = 2e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = []
    for code in (0, 15):
        try:
            plot = raw.read_one(folder / f"kick_b{code}.raw")
            time, tank = plot.scale, plot.get("v(out_p)") - plot.get("v(out_n)")
            ratio = decay.decay_ratio(time, tank, KICK_AT)
        except MeasureError as error:
            cli.fail(str(error))
        figures.append((code, ratio))
    for code, ratio in figures:
        cli.figure(f"decay_b{code}", ratio)
        cli.figure("decay", ratio)


if __name__ == "__main__":
    main()
