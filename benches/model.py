import os

import numpy as np

import lna
import loop_model
from measure import MeasureError, cli, fit, iip3, rf, trim
from two_tone import OPTIONS, SINGLE_STOP, emf_amplitude, output, tone_gains

LOW, HIGH = 2.395e9, 2.405e9
SETTLE, WINDOW = 20e-9, 100e-9
POWERS = (-50, -45, -40)
TRANSISTOR_POWER = -45
# one tone up to 0 dBm, because the model runs in seconds and ss_hot compresses late
COMPRESSION = range(-45, 3, 3)
PEAK_SWEEP = "ac lin 401 2.2g 2.6g"
INPUT_SWEEP = "ac lin 81 2.2g 2.6g"
OUTPUT = "v(out_p) v(out_n) v(emf)"

# first guesses of one input half: the pad and wire in shunt, then also the gate overlap in shunt
INPUT_GUESSES = (fit.InputNetwork(c_shunt=110e-15, g_shunt=1 / 24e3, r=50.0, l=1.1e-9, c=400e-15),
                 fit.InputNetwork(c_shunt=300e-15, g_shunt=1 / 24e3, r=220.0, l=2.5e-9, c=200e-15))


def codes(bank, q_code, mode):
    return [f"alterparam bank = {bank}", f"alterparam qcode = {q_code}", f"alterparam mode = {mode}", "reset"]


def cell_deck(title, q_code, lines, control):
    """A deck of single cells, fed by the fixture's reference and code drivers."""
    scale = os.environ.get("SIGNOFF_IREF_SCALE", "1")
    return "\n".join([f"* {title}",
                      f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}",
                      f".param bank=0 qcode={q_code} mode=1 replica_en=0 iref_scale={scale} codes_from_zero=0 code_at=1n",
                      f".include {lna.ROOT / 'benches' / 'drivers.spice'}",
                      "Vbench vdd_bench 0 {vdd}",
                      "Vdd vdd 0 {vdd}",
                      "Xbias iref bias_p bias_n dac_ref vdd 0 dorq_bias",
                      *lines, ".control", *control, ".endc", ".end", ""])


def input_pair_dc(q_code):
    # sources grounded: the source coil's 1 ohm moves nothing here
    lines = ["Vswing swing 0 0",
             "Egate_p gate_p bias_p swing 0 1",
             "Egate_n gate_n bias_n swing 0 -1",
             "Xinput gate_p gate_n 0 0 drain_p drain_n vdd 0 dorq_input_pair",
             "Vdrain_p drain_p vdd 0",
             "Vdrain_n drain_n vdd 0"]
    control = ["dc vswing -0.1 0.1 0.005", "write input_pair_dc.raw v(swing) i(vdrain_p) i(vdrain_n)"]
    lna.simulate("input_pair_dc", cell_deck("input pair current against gate voltage", q_code, lines, control))
    plot = lna.read("input_pair_dc.raw")
    return fit.odd_coefficients(plot.get("v(swing)"), (plot.get("i(vdrain_p)") - plot.get("i(vdrain_n)")) / 2)


def cross_pair_dc(q_code):
    lines = ["Xdac tail0 tail1 tail2 tail3 dac_ref q0 q1 q2 q3 mode vdd 0 dorq_tail_dac",
             "Xcross out_p out_n tail0 tail1 tail2 tail3 0 dorq_cross_pair",
             "Vswing swing 0 0",
             "Eout_p tap_p vdd swing 0 0.5",
             "Eout_n tap_n vdd swing 0 -0.5",
             "Vtap_p tap_p out_p 0",
             "Vtap_n tap_n out_n 0"]
    control = ["dc vswing -0.6 0.6 0.01", "write cross_pair_dc.raw v(swing) i(vtap_p) i(vtap_n)"]
    lna.simulate("cross_pair_dc", cell_deck(f"cross pair current against tank voltage, q code {q_code}", q_code, lines, control))
    plot = lna.read("cross_pair_dc.raw")
    return fit.odd_coefficients(plot.get("v(swing)"), (plot.get("i(vtap_p)") - plot.get("i(vtap_n)")) / 2, order=7)


def input_ac(bank, q_code):
    """Pin impedance of one half, and its output current into a shorted tank over its pin voltage."""
    short = "Vshort out_p shorted 0\nCshort shorted out_n 1n"
    control = [*codes(bank, q_code, 1), INPUT_SWEEP, "write input_ac.raw v(rf_p) i(vfeed_p) i(vshort)"]
    lna.simulate("input_ac", lna.deck("input pair into a shorted tank", {"emf_ac": 1, "itest_ac": 0}, control, short))
    plot = lna.read("input_ac.raw")
    pin = plot.get("v(rf_p)")
    return plot.scale, pin / plot.get("i(vfeed_p)"), plot.get("i(vshort)") / pin


def model_card(parameters):
    return ".model dorq_model dorq_tank_lna_model " + " ".join(f"{name}={value:.6g}" for name, value in parameters.items())


def model_deck(title, parameters, params, control, options=""):
    lines = [f"* {title}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {lna.ROOT / 'benches' / 'model_fixture.spice'}",
             *[f".param {name}={value}" for name, value in params.items()],
             model_card(parameters), options,
             ".control", f"pre_osdi {loop_model.OSDI[0]}", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def peak_gain_db(name):
    plot = lna.read(name)
    gain = (plot.get("v(out_p)") - plot.get("v(out_n)")) / plot.get("v(emf)")
    return float(np.max(rf.gain_db(gain, 1.0)))


def two_tone_control(bank, q_code, power, name):
    amplitude = f"{emf_amplitude(power):.6g}"
    return [f"alterparam tone_amp = {amplitude}", f"alterparam second_amp = {amplitude}", *codes(bank, q_code, 1),
            f"tran 2p {SETTLE + WINDOW:g} 0 4p", f"write {name}.raw v(out_p) v(out_n)"]


def compression_control(bank, q_code, power, name):
    return [f"alterparam tone_amp = {emf_amplitude(power):.6g}", "alterparam second_amp = 0", *codes(bank, q_code, 1),
            f"tran 2p {SINGLE_STOP:g} 0 2p", f"write {name}.raw v(out_p) v(out_n)"]


def compression_point():
    gains = tone_gains([f"model_single_{index}.raw" for index in range(len(COMPRESSION))], COMPRESSION, HIGH)
    return iip3.compression_point(list(COMPRESSION), gains)


# printed units of the fitted parameters, the rest are plain numbers
UNITS = {"c_shunt": ("_ff", 1e-15), "g_shunt": ("_us", 1e-6), "l_in": ("_nh", 1e-9), "c_in": ("_ff", 1e-15),
         "gm1": ("_ms", 1e-3), "gm3": ("_ms", 1e-3), "l_tank": ("_nh", 1e-9), "g_tank": ("_ms", 1e-3),
         "c_fixed": ("_ff", 1e-15), "c_pair": ("_ff", 1e-15), "g_full": ("_ms", 1e-3),
         **{f"c_bit{bit}": ("_ff", 1e-15) for bit in range(4)}, **{f"g_bit{bit}": ("_us", 1e-6) for bit in range(4)}}

TONES = {"emf_ac": 0, "itest_ac": 0, "tone_freq": f"{HIGH:g}", "second_freq": f"{LOW:g}"}


def intercept(name, power):
    levels = iip3.two_tone_levels(*output(f"{name}.raw"), LOW, HIGH, SETTLE, SETTLE + WINDOW, 100.0)
    return iip3.iip3_dbm(power, *levels)


def pair_law(wide_tank, selective_tank, resonances, anchor, tank, bank):
    """g(q) of the cross pair and its added capacitance, from selective sweeps against the wide one.

    g(q) is scaled by the fitted tank's conductance over the measured one at the bank code, so that
    the model keeps the transistors' r = g(q) / G, which sets the selective Q and the replica's onset.
    """
    frequency, wide = wide_tank[0], 1 / wide_tank[1]
    added = {code: fit.added_admittance(frequency, 1 / selective_tank[code][1], wide, resonances[code].f0)
             for code in range(1, 16)}
    centre = resonances[anchor].f0
    scale = tank.admittance(centre, bank).real / rf.interpolate(frequency, wide, centre).real
    g_full, exponent = fit.power_law(list(added), [-g * scale for g, _ in added.values()], anchor)
    return {"c_pair": added[anchor][1], "g_full": g_full, "q_exponent": exponent}, -added[anchor][0]


def fitted(bank, q_code, wide_tank, selective_tank, resonances):
    figures = {}
    sweeps = []
    for code in range(16):
        frequency, impedance = lna.tank_impedance(lna.read(f"trim_bank_{code}.raw"))
        sweeps.append((frequency, 1 / impedance))
    tank = fit.tank(sweeps)
    c_fixed, bits = fit.bank_weights(list(range(16)), tank.capacitances)

    # cross pair from the selective sweeps at the trimmed bank code, its cubic from the large-signal sweep
    pair, g_trimmed = pair_law(wide_tank, selective_tank, resonances, q_code, tank, bank)
    linear, cubic = cross_pair_dc(q_code)
    figures["pair_dc_over_ac"] = -linear / g_trimmed

    # input half
    frequency, impedance, current_over_pin = input_ac(bank, q_code)
    network = fit.input_network(frequency, impedance, INPUT_GUESSES)
    gm1 = fit.transconductance(frequency, current_over_pin, network)
    input_linear, input_cubic = input_pair_dc(q_code)

    parameters = {"c_shunt": network.c_shunt, "g_shunt": network.g_shunt, "r_in": network.r, "l_in": network.l,
                  "c_in": network.c, "gm1": gm1, "gm3": gm1 * input_cubic / input_linear,
                  "l_tank": tank.l, "r_coil": tank.r_coil, "g_tank": tank.g, "c_fixed": c_fixed,
                  **{f"c_bit{bit}": weight for bit, weight in enumerate(bits)},
                  **{f"g_bit{bit}": loss for bit, loss in enumerate(tank.g_bits)},
                  **pair, "k3": -cubic / linear}
    if parameters["k3"] <= 0:
        raise MeasureError(f"cross pair does not compress (cubic over linear {cubic / linear:g} per V^2)")
    return parameters, figures, tank


def loop_cases(bank, q_code, parameters, tank):
    """Codes of the trim and of the loop against the replica, at the trimmed bank code and at code 0.

    Bank code 0, the top of the band, has the largest r, so its trimmed q code lies inside the range
    even where the trimmed bank's is 15. Each case has its replica fitted to its own selective sweeps.
    """
    cases = {"": (bank, q_code, parameters)}
    if bank != 0:
        points = lna.sweep_like("trim_bank_0.raw")
        top_tank = lna.tank_sweeps("loop_top", [(code, {"mode": 1, "bank": 0, "qcode": code}, points) for code in range(16)])
        top = {code: lna.resonance(*top_tank[code], f"selective mode, bank code 0, q code {code}") for code in top_tank}
        wide_top = lna.tank_impedance(lna.read("trim_bank_0.raw"))
        top_code = trim.pick_q(lna.resonance(*wide_top, "wide mode, bank code 0").q, top, trim.RATIO)
        law, _ = pair_law(wide_top, top_tank, top, top_code, tank, 0)
        cases["_top"] = (0, top_code, {**parameters, **law})

    image = loop_model.compile_loop()
    decks = [(f"loop{suffix}", loop_model.deck(f"loop{suffix}", model_card({**values, "g_scale": 1 / (1 - 1 / trim.RATIO)}),
                                            case_bank, image))
             for suffix, (case_bank, _, values) in cases.items()]
    lna.simulate_all(decks, "MODEL_JOBS")

    figures, gaps = {}, []
    for suffix, (case_bank, trimmed, _) in cases.items():
        code, none = loop_model.held_code(f"loop{suffix}")
        figures.update({f"loop_bank{suffix}": case_bank, f"loop_code{suffix}": code, f"loop_trim_code{suffix}": trimmed,
                        f"loop_no_onset{suffix}": none})
        gaps.append(abs(code - trimmed))
    figures["loop_code_gap"] = max(gaps)
    return figures


def main():
    bank, q_code, wide_tank, q_wide, selective_tank, resonances = lna.channel_trim()
    try:
        parameters, figures, tank = fitted(bank, q_code, wide_tank, selective_tank, resonances)
    except MeasureError as error:
        cli.fail(f"model fit: {error}")

    # model and transistors at the trim's codes
    decks = [("model_ac", model_deck("model, peak gain at the trimmed codes", parameters, {"emf_ac": 1, "itest_ac": 0},
                                     [*codes(bank, q_code, 1), PEAK_SWEEP, f"write model_sel.raw {OUTPUT}",
                                      *codes(bank, q_code, 0), PEAK_SWEEP, f"write model_wide.raw {OUTPUT}"])),
             ("transistor_ac", lna.deck("transistors, peak gain at the trimmed codes", {"emf_ac": 1, "itest_ac": 0},
                                        [*codes(bank, q_code, 1), PEAK_SWEEP, f"write transistor_sel.raw {OUTPUT}",
                                         "destroy all", *codes(bank, q_code, 0), PEAK_SWEEP,
                                         f"write transistor_wide.raw {OUTPUT}"]))]
    decks += [(f"model_two_tone_{-power}", model_deck(f"model, two tones of {power} dBm", parameters, TONES,
                                                      two_tone_control(bank, q_code, power, f"model_two_tone_{-power}"),
                                                      OPTIONS)) for power in POWERS]
    decks += [(f"model_single_{index}", model_deck(f"model, one tone of {power} dBm", parameters, TONES,
                                                   compression_control(bank, q_code, power, f"model_single_{index}")))
              for index, power in enumerate(COMPRESSION)]
    typical = os.environ.get("SIGNOFF_CORNER") == "tt"
    if typical:
        decks.append(("transistor_two_tone", lna.deck(f"transistors, two tones of {TRANSISTOR_POWER} dBm", TONES,
                                                      two_tone_control(bank, q_code, TRANSISTOR_POWER, "transistor_two_tone"),
                                                      OPTIONS)))
    lna.simulate_all(decks, "MODEL_JOBS")

    try:
        gains = {name: peak_gain_db(f"{name}.raw") for name in ("model_sel", "transistor_sel", "model_wide", "transistor_wide")}
        model_iip3 = float(np.mean([intercept(f"model_two_tone_{-power}", power) for power in POWERS]))
        figures["iip3_dbm"] = model_iip3
        figures["p1db_dbm"] = compression_point()
        if typical:
            transistor_iip3 = intercept("transistor_two_tone", TRANSISTOR_POWER)
            figures["iip3_transistor_dbm"] = transistor_iip3
            figures["iip3_gap_db"] = abs(model_iip3 - transistor_iip3)
    except MeasureError as error:
        cli.fail(str(error))
    if typical:
        try:
            figures.update(loop_cases(bank, q_code, parameters, tank))
        except MeasureError as error:
            cli.fail(f"loop against the model: {error}")

    # a magnitude, because a dB figure is not held to its sign
    figures["agree_db"] = abs(gains["model_sel"] - gains["transistor_sel"])
    figures["agree_wide_db"] = abs(gains["model_wide"] - gains["transistor_wide"])
    figures["gain_sel_model_db"] = gains["model_sel"]
    figures["gain_sel_transistor_db"] = gains["transistor_sel"]
    figures["bank_code"] = bank
    figures["q_code"] = q_code
    for name, value in parameters.items():
        unit, scale = UNITS.get(name, ("", 1))
        figures[name + unit] = value / scale
    cli.figures(figures)


if __name__ == "__main__":
    main()
