"""Channel trim: bank code for the centre, Q code for the selective mode."""

import math

from measure.errors import MeasureError

__all__ = ["RATIO", "pick_bank", "pick_q", "choose_codes"]

# selective-mode loaded Q over the wide-mode Q that the trim aims for; 2.2 rather than 2.5 keeps r
# near 0.55, which buys the cold corners about 2 dB of IIP3 and stays 10% above the 2.0 that is required
RATIO = 2.2


def pick_bank(centres, target=2.4e9) -> int:
    """Bank code whose wide-mode centre lies nearest `target`.

    Of two codes equally near, the lower code is taken.
    """
    if not centres:
        raise MeasureError("no bank centres to pick from")
    for code, centre in centres.items():
        if not math.isfinite(centre):
            raise MeasureError(f"bank code {code} has no finite centre ({centre})")
    return min(sorted(centres), key=lambda code: abs(centres[code] - target))


def pick_q(q_wide, selective, ratio=RATIO) -> int:
    """Q code for the selective mode.

    The lowest stable code whose loaded Q reaches ratio * q_wide is taken.
    When no stable code reaches it, the highest stable code is taken (code
    15 when it is stable). A code is stable when the real part of the tank
    impedance at its peak is positive. A negative part means the negative-Gm
    cell overcompensates the tank, which would then oscillate.
    """
    stable = [code for code in sorted(selective) if selective[code].r_peak > 0.0]
    if not stable:
        raise MeasureError("every Q code has a non-positive tank resistance at its peak")

    for code in stable:
        if selective[code].q >= ratio * q_wide:
            return code
    return stable[-1]


def choose_codes(wide, selective_at, target=2.4e9, ratio=RATIO):
    """Bank code, then Q code at that bank: the channel trim.

    `wide` maps each bank code to its wide-mode Resonance. `selective_at(bank)`
    returns the selective-mode Resonance of every Q code at that bank code.
    """
    bank = pick_bank({code: resonance.f0 for code, resonance in wide.items()}, target)
    return bank, pick_q(wide[bank].q, selective_at(bank), ratio)
