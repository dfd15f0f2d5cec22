import lna
from measure import MeasureError, cli, decay

KICK_AT = 2e-9


def main():
    figures = []
    for code in (0, 15):
        time, tank = lna.tank_impedance(lna.read(f"kick_b{code}.raw"))
        try:
            ratio = decay.decay_ratio(time, tank, KICK_AT)
        except MeasureError as error:
            cli.fail(f"kick at bank code {code}: {error}")
        figures += [(f"decay_b{code}", ratio), ("decay", ratio)]
    cli.figures(figures)


if __name__ == "__main__":
    main()
