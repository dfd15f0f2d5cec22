import pytest

from measure import MeasureError
from measure.tank import Resonance
from measure.trim import choose_codes, pick_bank, pick_q


def test_bank_nearest_rising():
    centres = {code: 2.2e9 + 30e6 * code for code in range(16)}
    assert pick_bank(centres) == 7


def test_bank_nearest_falling():
    centres = {code: 2.7e9 - 31e6 * code for code in range(16)}
    assert pick_bank(centres) == 10
    assert pick_bank(centres, target=2.5e9) == 6


@pytest.mark.parametrize("low, high", [(2.39e9, 2.41e9), (2.41e9, 2.39e9)])
def test_bank_tie_goes_to_lower_code(low, high):
    centres = {code: 2.0e9 + 0.1e9 * code for code in range(16)}
    centres[4], centres[5] = low, high
    assert pick_bank(centres) == 4


def selective(q_of_code, unstable=()):
    return {
        code: Resonance(
            f0=2.4e9,
            q=q_of_code(code),
            r_peak=-50.0 if code in unstable else 800.0,
            z_peak=800.0,
        )
        for code in range(16)
    }


def test_q_reaches_at_code_7():
    # 2.2 times 8.0 is 17.6, first reached by 11.5 + 7
    assert pick_q(8.0, selective(lambda code: 11.5 + code)) == 7


def test_q_ratio_is_applied():
    assert pick_q(8.0, selective(lambda code: 11.5 + code), ratio=2.0) == 5
    assert pick_q(6.0, selective(lambda code: 11.5 + code)) == 2
    assert pick_q(8.0, selective(lambda code: 11.5 + code), ratio=2.5) == 9


def test_q_skips_unstable_codes():
    codes = selective(lambda code: 11.5 + code, unstable=(5, 7, 8))
    assert pick_q(8.0, codes) == 9


def test_q_zero_resistance_is_unstable():
    codes = selective(lambda code: 11.5 + code)
    codes[7] = Resonance(f0=2.4e9, q=18.5, r_peak=0.0, z_peak=800.0)
    assert pick_q(8.0, codes) == 8


def test_q_none_reaches():
    assert pick_q(8.0, selective(lambda code: 5.0 + 0.5 * code)) == 15


def test_q_none_reaches_and_15_unstable():
    codes = selective(lambda code: 5.0 + 0.5 * code, unstable=(14, 15))
    assert pick_q(8.0, codes) == 13


def test_q_all_unstable():
    with pytest.raises(MeasureError):
        pick_q(8.0, selective(lambda code: 11.5 + code, unstable=range(16)))


def test_codes_come_from_the_picked_bank():
    wide = {code: Resonance(f0=2.75e9 - 40e6 * code, q=7.0 + 0.1 * code, r_peak=200.0, z_peak=200.0) for code in range(16)}
    asked = []

    def selective_at(bank):
        asked.append(bank)
        return selective(lambda code: 7.0 + 0.1 * bank + 1.5 * code)

    # bank 9 sits at 2.39 GHz with a wide Q of 7.9, so q 7 is the first to reach 2.2 times it
    assert choose_codes(wide, selective_at) == (9, 7)
    assert asked == [9]
