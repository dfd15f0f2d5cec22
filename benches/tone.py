import lna
from measure import cli, tone

# -40 dBm available from 100 ohm: emf amplitude sqrt(8 R P)
EMF_AMPLITUDE = (8 * 100.0 * 1e-7) ** 0.5
STOP = 30e-9
WINDOW = 10e-9


def main():
    bank, q_code, *_ = lna.channel_trim()
    control = [f"alterparam bank = {bank}", f"alterparam qcode = {q_code}"]
    for mode, level in (("wide", 0), ("sel", 1)):
        control += [f"alterparam mode = {level}", "reset", f"tran 2p {STOP:g} 0 6p",
                    f"write tone_{mode}.raw v(out_p) v(out_n) v(emf)", "destroy all"]
    params = {"emf_ac": 0, "itest_ac": 0, "tone_amp": f"{EMF_AMPLITUDE:.6g}", "tone_freq": f"{lna.TARGET:g}"}
    lna.simulate("tone", lna.deck("2.4 GHz tone at -40 dBm, each mode", params, control))

    figures = [("bank_code", bank), ("q_code", q_code)]
    for mode in ("wide", "sel"):
        plot = lna.read(f"tone_{mode}.raw")
        time = plot.scale
        start = STOP - WINDOW
        output, _ = tone.fit_tone(time, plot.get("v(out_p)") - plot.get("v(out_n)"), lna.TARGET, start, STOP)
        source, _ = tone.fit_tone(time, plot.get("v(emf)"), lna.TARGET, start, STOP)
        gain = tone.tone_gain_db(output, source)
        figures += [(f"gain_{mode}_db", gain), ("gain_db", gain)]
    cli.figures(figures)


if __name__ == "__main__":
    main()
