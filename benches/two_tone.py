import json
import math
from datetime import datetime, timezone

import numpy as np

import lna
from measure import MeasureError, cli, iip3, tone

LOW, HIGH = 2.39e9, 2.40e9
SETTLE = 20e-9
WINDOW = 100e-9
POWERS = {"wide": (-35, -30, -25), "sel": (-50, -45, -40)}
COMPRESSION = {"wide": range(-24, 10, 3), "sel": range(-45, -12, 3)}
SINGLE_STOP = 30e-9
SINGLE_WINDOW = 10e-9
LEVELS = {"wide": 0, "sel": 1}
# weak products come out wrong at the default tolerances and step
OPTIONS = ".options reltol=1e-4 vntol=10n"


def emf_amplitude(power_dbm):
    # available power from 100 ohm: emf amplitude sqrt(8 R P)
    return math.sqrt(8 * 100.0 * 1e-3 * 10 ** (power_dbm / 10))


def codes(mode, bank, q_code):
    return [f"alterparam bank = {bank}", f"alterparam qcode = {q_code}", f"alterparam mode = {LEVELS[mode]}"]


# one deck a power, so the runs spread over the cores
def two_tone_deck(mode, power, bank, q_code):
    amplitude = f"{emf_amplitude(power):.6g}"
    params = {"emf_ac": 0, "itest_ac": 0, "tone_freq": f"{HIGH:g}", "second_freq": f"{LOW:g}"}
    control = [*codes(mode, bank, q_code), f"alterparam tone_amp = {amplitude}", f"alterparam second_amp = {amplitude}",
               "reset", f"tran 2p {SETTLE + WINDOW:g} 0 2p", f"write two_tone_{mode}_{power}.raw v(out_p) v(out_n)"]
    return lna.deck(f"two tones at {LOW:g} and {HIGH:g} Hz, {power} dBm each, {mode} mode", params, control, OPTIONS)


# the fundamental alone needs no tighter tolerance than the default
def compression_deck(mode, power, bank, q_code):
    params = {"emf_ac": 0, "itest_ac": 0, "tone_freq": f"{HIGH:g}", "second_amp": 0}
    control = [*codes(mode, bank, q_code), f"alterparam tone_amp = {emf_amplitude(power):.6g}", "reset",
               f"tran 2p {SINGLE_STOP:g} 0 2p", f"write single_{mode}_{power}.raw v(out_p) v(out_n)"]
    return lna.deck(f"one tone at {HIGH:g} Hz, {power} dBm, {mode} mode", params, control)


def output(name):
    plot = lna.read(name)
    return plot.scale, plot.get("v(out_p)") - plot.get("v(out_n)")


def intercepts(mode):
    # the load resistance cancels in every difference taken here
    levels = [iip3.two_tone_levels(*output(f"two_tone_{mode}_{power}.raw"), LOW, HIGH, SETTLE, SETTLE + WINDOW, 100.0)
              for power in POWERS[mode]]
    fundamentals, products = zip(*levels)
    values = [iip3.iip3_dbm(power, *level) for power, level in zip(POWERS[mode], levels)]
    return {"iip3_dbm": float(np.mean(values)),
            "iip3_spread_db": float(np.ptp(values)),
            "slope_fund": iip3.slope(POWERS[mode], fundamentals),
            "slope_im3": iip3.slope(POWERS[mode], products)}


def tone_gains(names, powers, frequency):
    """Gain of each one-tone run (raw file names, tone powers) over the last SINGLE_WINDOW of its record."""
    gains = []
    for name, power in zip(names, powers):
        time, voltage = output(name)
        amplitude, _ = tone.fit_tone(time, voltage, frequency, SINGLE_STOP - SINGLE_WINDOW, SINGLE_STOP, harmonics=3)
        gains.append(tone.tone_gain_db(amplitude, emf_amplitude(power)))
    return gains


def compression(mode):
    gains = tone_gains([f"single_{mode}_{power}.raw" for power in COMPRESSION[mode]], COMPRESSION[mode], HIGH)
    try:
        point = iip3.compression_point(list(COMPRESSION[mode]), gains)
    except MeasureError as error:
        raise MeasureError(f"{mode} mode: {error}") from None
    return {"p1db_dbm": point, "gain_small_db": float(gains[0])}


def main():
    bank, q_code, *_ = lna.channel_trim()
    decks = []
    for mode in LEVELS:
        decks += [(f"two_tone_{mode}_{power}", two_tone_deck(mode, power, bank, q_code)) for power in POWERS[mode]]
        decks += [(f"single_{mode}_{power}", compression_deck(mode, power, bank, q_code)) for power in COMPRESSION[mode]]
    lna.simulate_all(decks, "TWO_TONE_JOBS")

    figures = [("bank_code", bank), ("q_code", q_code)]
    try:
        for mode in LEVELS:
            figures += [(f"{name}_{mode}", value) for name, value in intercepts(mode).items()]
            figures += [(f"{name}_{mode}", value) for name, value in compression(mode).items()]
    except MeasureError as error:
        cli.fail(str(error))
    cli.figures(figures)
    (lna.folder() / "two_tone.json").write_text(json.dumps(
        {"powers_dbm": POWERS, "tones_hz": [LOW, HIGH], "figures": dict(figures), "commit": lna.commit(),
         "finished": f"{datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC"}, indent=1))


if __name__ == "__main__":
    main()
