import lna
from measure import cli, rf

SPOT = "ac lin 201 2.3g 2.5g"
PROBES = "v(out_p) v(out_n) v(emf) v(primary)"


def main():
    bank, q_code, wide_tank, q_wide, selective_tank, resonances = lna.channel_trim()
    top_wide = lna.tank_impedance(lna.read("trim_bank_0.raw"))
    top_sel = lna.tank_sweeps("top", [("sel", {"mode": 1, "bank": 0, "qcode": 15}, lna.sweep_like("trim_bank_0.raw"))])["sel"]

    control = [*lna.code_lines({"bank": bank, "qcode": q_code, "mode": 0}),
               SPOT, f"write gain_wide.raw {PROBES}", "destroy all",
               *lna.code_lines({"mode": 1}),
               SPOT, f"write gain_sel.raw {PROBES}", "destroy all",
               "noise v(out_p,out_n) vemf lin 201 2.3g 2.5g", "setplot noise1", "write noise.raw inoise_spectrum",
               # the port's source resistor alone, at 2.4 GHz, from each device's part of the output noise
               "noise v(out_p,out_n) vemf lin 1 2.4g 2.4g 1", "setplot noise3",
               "write source_noise.raw onoise_rsource onoise_spectrum inoise_spectrum"]
    lna.simulate("end_to_end", lna.deck("gain, match and noise at the trimmed codes", {"emf_ac": 1, "itest_ac": 0}, control))

    figures = {}
    for mode in ("wide", "sel"):
        plot = lna.read(f"gain_{mode}.raw")
        frequency, emf = plot.scale, plot.get("v(emf)")
        output = plot.get("v(out_p)") - plot.get("v(out_n)")
        gain = rf.interpolate(frequency, output / emf, lna.TARGET)
        port = rf.interpolate(frequency, rf.port_impedance(plot.get("v(primary)"), emf, 100.0), lna.TARGET)
        figures[f"gain_{mode}_db"] = rf.gain_db(gain, 1.0)
        figures[f"s11_{mode}_db"] = rf.s11_db(port, 100.0)

    noise = lna.read("noise.raw")
    density = rf.interpolate(noise.scale, noise.get("inoise_spectrum"), lna.TARGET).real
    figures["nf_db"] = rf.nf_db(density, 100.0, lna.SOURCE_KELVIN)
    source = lna.read("source_noise.raw")
    figures["source_noise_k"] = float(rf.noise_temperature(source.get("onoise_rsource"), source.get("inoise_spectrum"),
                                                           source.get("onoise_spectrum"), 100.0)[0].real)

    # r from the tank conductance at 2.4 GHz, wide against q 15
    g_wide = lna.conductance_at(*wide_tank, lna.TARGET)
    g_full = lna.conductance_at(*selective_tank[15], lna.TARGET)
    figures["q_ratio"] = resonances[q_code].q / q_wide.q
    figures["q_ratio_q0"] = resonances[0].q / q_wide.q
    figures["r_full"] = 1 - g_full / g_wide

    # r at q 15 where the tank loss is least, bank code 0 at its own centre
    f_top = lna.resonance(*top_wide, "wide mode, bank code 0").f0
    figures["r_full_b0"] = 1 - lna.conductance_at(*top_sel, f_top) / lna.conductance_at(*top_wide, f_top)
    figures["f_centre_ghz"] = q_wide.f0 / 1e9
    figures["q_wide"] = q_wide.q
    figures["q_sel"] = resonances[q_code].q
    figures["bank_code"] = bank
    figures["q_code"] = q_code
    cli.figures(figures)


if __name__ == "__main__":
    main()
