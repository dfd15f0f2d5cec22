import lna
from measure import MeasureError, cli, decay

KICK_AT = 2e-9


def main():
    figures = []
    for code in (0, 15):
        time, tank = lna.tank_impedance(lna.read(f"kick_b{code}.raw"))
        try:
            figures.append((code, decay.decay_ratio(time, tank, KICK_AT)))
        except MeasureError as error:
            cli.fail(f"kick at bank code {code}: {error}")
    for code, ratio in figures:
        cli.figure(f"decay_b{code}", ratio)
        cli.figure("decay", ratio)


if __name__ == "__main__":
    main()
