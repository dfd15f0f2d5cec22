import lna
import replica
from measure import MeasureError, cli, onset, trim

RATIO = 1 / (1 - 1 / trim.RATIO)
OUTER = (0, 15)


def main_codes(bank, trimmed, wide_tank, wide_q):
    """The trim's q code at a bank code (given for the trimmed bank), with the main tank's r at every q code."""
    window = lna.sweep_like(f"trim_bank_{bank}.raw")
    tanks = lna.tank_sweeps(f"main_b{bank}", [(code, {"mode": 1, "bank": bank, "qcode": code}, window) for code in range(16)])
    if trimmed is None:
        resonances = {code: lna.resonance(*tanks[code], f"selective mode, bank code {bank}, q code {code}") for code in tanks}
        trimmed = trim.pick_q(wide_q, resonances)
    return trimmed, replica.ratios(wide_tank, tanks)[0]


def main():
    trimmed_bank, trimmed_code, _, _, _, _ = lna.channel_trim()
    wide_tanks = {bank: lna.tank_impedance(lna.read(f"trim_bank_{bank}.raw")) for bank in range(16)}
    wide = {bank: lna.resonance(*wide_tanks[bank], f"wide mode, bank code {bank}") for bank in wide_tanks}

    figures, gaps, offsets, found, trims = [], [], [], {}, {}
    banks = [("", trimmed_bank, trimmed_code)] + [(f"_b{bank}", bank, None) for bank in OUTER if bank != trimmed_bank]
    for suffix, bank, known in banks:
        code, main_r = main_codes(bank, known, wide_tanks[bank], wide[bank].q)
        replica_wide, replica_r, crossings = replica.codes(bank, lna.REPLICA)
        first = onset.onset_code(replica_r)
        found[bank], trims[bank] = (first, replica_r, crossings), code
        reached = 15 if first is None else first
        gaps.append(abs(reached - code))
        offset = replica_wide.f0 / wide[bank].f0 - 1
        offsets.append(abs(offset))
        figures += [(f"bank{suffix}", bank), (f"trim_code{suffix}", code), (f"onset_code{suffix}", reached),
                    (f"no_onset{suffix}", int(first is None)),
                    (f"onset_r_minus_1_pct{suffix}", 100 * (replica_r[reached] - 1)),
                    (f"r_main{suffix}", main_r[code]), (f"r_replica{suffix}", replica_r[code]),
                    (f"ratio_error_pct{suffix}", 100 * (replica_r[code] / main_r[code] / RATIO - 1)),
                    (f"centre_offset_pct{suffix}", 100 * offset), (f"q_replica{suffix}", replica_wide.q)]

    # the code the search holds, which is one past the onset where the onset grows too slowly to flag
    detector = replica.threshold()
    held = replica.held_codes(found, detector, lna.REPLICA)
    for suffix, bank, _ in banks:
        code, time_to_flag, _, _ = held[bank]
        figures += [(f"held_code{suffix}", code), (f"flag_time_ns{suffix}", 1e9 * min(time_to_flag, 1e3 * replica.SETTLE))]
    figures += [("threshold_mv", 1e3 * detector), ("onset_gap", max(gaps)),
                ("held_gap", max(abs(held[bank][0] - trims[bank]) for bank in held)),
                ("centre_offset_max_pct", 100 * max(offsets))]
    cli.figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        cli.fail(f"replica onset: {error}")
