import lna
from measure import MeasureError, cli, onset, rf, trim

# the trim's codes at the typical corner, so that each mismatch sample needs no trim of its own
BANK, Q_CODE = 8, 14
SWEEP = "ac lin 201 2.1g 2.7g"
NODES = (*lna.MAIN, *lna.REPLICA)


def r_at(name, wide, nodes):
    tank = lna.tank_impedance(lna.read(f"{name}.raw"), nodes)
    found = onset.crossing(tank[0], 1 / tank[1])
    frequency, impedance = lna.tank_impedance(lna.read(f"{wide}.raw"), nodes)
    return onset.ratio(found.g, rf.interpolate(frequency, 1 / impedance, found.f0).real)


def main():
    # both tanks take their test current at once, because they share nothing but the supply and the reference
    control = []
    for name, params in (("wide", {"mode": 0, "replica_en": 0}), ("main", {"mode": 1, "replica_en": 0}),
                         ("replica", {"mode": 1, "replica_en": 1})):
        control += [*lna.code_lines({"bank": BANK, "qcode": Q_CODE, **params}), SWEEP,
                    f"write {name}.raw {' '.join(NODES)}", "destroy all"]
    lna.simulate("ratio", lna.deck("main and replica r at the typical trim's codes",
                                   {"emf_ac": 0, "itest_ac": 1, "itest_rep_ac": 1}, control))
    r_main = r_at("main", "wide", lna.MAIN)
    r_replica = r_at("replica", "wide", lna.REPLICA)
    error = 100 * (r_replica / r_main * (1 - 1 / trim.RATIO) - 1)
    cli.figures({"r_main": r_main, "r_replica": r_replica, "ratio_error_pct": error, "ratio_error_abs_pct": abs(error)})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        cli.fail(f"replica ratio: {error}")
