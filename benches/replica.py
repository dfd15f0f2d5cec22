import math
import os

import numpy as np

import lna
from measure import MeasureError, cli, onset, rf, trim

OUTER = (0, 15)
REPLICA_POINTS = 201

# the loop's settle count of 256 clocks of 10 ns, less its two synchroniser clocks
SETTLE = 254 * 10e-9

# transients: trapezoidal at 8 ps, because gear at that step damps like an r - 1 of about 0.6%
STEP = 8e-12
# the noise current is held 50 ps a sample, because every new sample is a breakpoint that cuts the step
NOISE_HOLD = 50e-12
GROWTH_LEAST = 0.03
GROWTH_LOW, GROWTH_HIGH = 1e-3, 20e-3
AFTER_DONE = 100e-9
STATIONARY = 3
WINDOW = 100e-9
K3_GUESS = 0.3

# detector threshold: a 2.4 GHz differential tone ramped from 0 to RAMP_TOP over RAMP_TIME
RAMP_TOP = 80e-3
RAMP_TIME = 2e-6


def admittance(tank):
    frequency, impedance = tank
    return frequency, 1 / impedance


def ratios(wide, selective):
    """r at every q code, each at its own crossing, against the wide tank's loss at that frequency."""
    frequency, y_wide = admittance(wide)
    values, crossings = {}, {}
    for code, tank in selective.items():
        crossings[code] = onset.crossing(*admittance(tank))
        loss = rf.interpolate(frequency, y_wide, crossings[code].f0).real
        values[code] = onset.ratio(crossings[code].g, loss)
    return values, crossings


def codes(bank, nodes):
    """The replica's wide tank, and r and the crossing at every q code with mode and replica_en high, as in the search.

    The sweeps span the main tank's window at that bank code, from the trim's wide sweep.
    """
    frequency = lna.read(f"trim_bank_{bank}.raw").scale
    window = lna.sweep(frequency[0], frequency[-1], REPLICA_POINTS)
    settings = [("wide", {"mode": 1, "replica_en": 0, "bank": bank, "qcode": 15}, window)]
    settings += [(code, {"mode": 1, "replica_en": 1, "bank": bank, "qcode": code}, window) for code in range(16)]
    prefix = "alone" if nodes == lna.REPLICA_ALONE else "replica"
    tanks = lna.tank_sweeps(f"{prefix}_b{bank}", settings, nodes)
    wide = tanks.pop("wide")
    values, crossings = ratios(wide, tanks)
    return lna.resonance(*wide, f"replica, bank code {bank}"), values, crossings


def noise_densities(cases, nodes=lna.REPLICA_ALONE):
    """Output noise density of the replica at each (bank, code, f0) case, one .noise point each."""
    alone = nodes == lna.REPLICA_ALONE
    control = []
    for index, (bank, code, f0) in enumerate(cases):
        control += [*lna.code_lines({"mode": 1, "replica_en": 1, "bank": bank, "qcode": code}),
                    f"noise v({nodes[0][2:-1]},{nodes[1][2:-1]}) itest_rep lin 1 {f0:.10g} {f0:.10g}",
                    "setplot noise1", f"write noise_{index}.raw onoise_spectrum", "destroy all"]
    # the test current is the input that .noise asks for; only the output noise is read
    lna.simulate("noise", lna.deck("replica noise below onset", {"itest_rep_ac": 1}, control,
                                   fixture="replica_fixture.spice" if alone else "fixture.spice"))
    return [abs(lna.read(f"noise_{index}.raw").get("onoise_spectrum")[0]) for index in range(len(cases))]


def held_codes(found, threshold, nodes=lna.REPLICA_ALONE):
    """The code the search holds at each bank code, from the AC: the onset code, or the next one
    where the flag time at the onset exceeds the settle count, with that flag time, the start
    level and the noise density one code below onset.

    found maps each bank code to (onset code or None, r by code, crossing by code). The growth
    starts from the stationary noise one code below onset, where the search waited.
    """
    cases = [(bank, first - 1, points[first - 1].f0) for bank, (first, _, points) in found.items() if first]
    densities = dict(zip([bank for bank, _, _ in cases], noise_densities(cases, nodes)))
    result = {}
    for bank, (first, values, points) in found.items():
        if not first:
            result[bank] = (15, math.inf, 0.0, 0.0)
            continue
        below = points[first - 1]
        start = math.sqrt(2) * onset.noise_rms(densities[bank], below.g, below.c)
        time_to_flag = onset.flag_time(onset.growth_rate(points[first].g, points[first].c), start, threshold)
        result[bank] = (first if time_to_flag <= SETTLE else min(first + 1, 15), time_to_flag, start, densities[bank])
    return result


def threshold_deck():
    """The detector alone on a ramped 2.4 GHz tone whose DC is vdd, as the replica's centre tap gives it."""
    lines = [f"* detector threshold on a ramped tone",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             ".param iref_scale=1",
             "Vdd vdd 0 {vdd}",
             "Vbench vdd_bench 0 {vdd}",
             "Bref vdd_bench iref I={iref_scale*50u*(temper+273.15)/300.15}",
             "Xbias iref bias_p bias_n dac_ref vdd 0 dorq_bias",
             "Rgate_p bias_p 0 1g",
             "Rgate_n bias_n 0 1g",
             "Ven en 0 {vdd}",
             f"Bamplitude amplitude 0 V=min(time, {RAMP_TIME:g}) * {RAMP_TOP / RAMP_TIME:g}",
             "Bin_p in_p 0 V={vdd} + 0.5 * v(amplitude) * sin(2 * pi * 2.4e9 * time)",
             "Bin_n in_n 0 V={vdd} - 0.5 * v(amplitude) * sin(2 * pi * 2.4e9 * time)",
             "Rin_p in_p tank_p 50",
             "Rin_n in_n tank_n 50",
             "Xdetect tank_p tank_n dac_ref en flag vdd 0 dorq_osc_detect",
             "Cflag flag 0 20f",
             ".control",
             f"tran 20p {RAMP_TIME:g} 0 20p",
             "write threshold.raw v(amplitude) v(flag)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def threshold():
    """Tone amplitude, peak differential, at the flag's first rise through vdd / 2."""
    lna.simulate("threshold", threshold_deck())
    plot = lna.read("threshold.raw")
    flag, amplitude = plot.get("v(flag)"), plot.get("v(amplitude)")
    high = np.nonzero(flag > supply() / 2)[0]
    if len(high) == 0:
        raise MeasureError(f"the detector's flag never rose on a tone ramped to {RAMP_TOP * 1e3:g} mV")
    return float(amplitude[high[0]])


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def noise_current(density, g, f0):
    """trrandom sigma whose held samples give the tank's own noise current density at f0.

    A sequence held for NOISE_HOLD has a one-sided density of 2 sigma^2 NOISE_HOLD sinc^2(f NOISE_HOLD).
    """
    return density * abs(g) / math.sqrt(2 * NOISE_HOLD) / abs(np.sinc(f0 * NOISE_HOLD))


def transient(name, bank, code, stop, sigma, done=None):
    """Noise-seeded run of the replica alone, with replica_en falling at `done` where given."""
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    noise = f"Inoise_rep rep_n rep_p dc 0 trrandom(2 {NOISE_HOLD:g} 0 {sigma:.6g} 0)\n.options seed={seed}"
    control = [f"alterparam bank = {bank}", f"alterparam qcode = {code}", "reset"]
    if done is not None:
        control += ["let level_high = @vbench[dc]",
                    f"alter @vreplica_en[pwl] = [ 0 $&level_high {done:.6g} $&level_high {done + 100e-12:.6g} 0 ]"]
    # only the saved nodes are kept, because every node over 10^4 steps takes gigabytes
    control += ["save v(rep_p) v(rep_n) v(osc_flag)", f"tran {STEP:g} {stop:.6g} 0 {STEP:g}",
                f"write {name}.raw v(rep_p) v(rep_n) v(osc_flag)"]
    return name, lna.deck(f"replica transient, bank code {bank}, q code {code}", {}, control, noise,
                          fixture="replica_fixture.spice")


def swing(name):
    plot = lna.read(f"{name}.raw")
    return plot.scale, plot.get("v(rep_p)") - plot.get("v(rep_n)"), plot.get("v(osc_flag)")


def main():
    _, _, wide = lna.wide_sweeps()
    trimmed = trim.pick_bank({code: resonance.f0 for code, resonance in wide.items()}, lna.TARGET)
    detector = threshold()

    # onset at bank codes 0, trimmed and 15, on the replica alone
    found, suffixes = {}, {}
    for suffix, bank in [("", trimmed)] + [(f"_b{bank}", bank) for bank in OUTER if bank != trimmed]:
        _, values, crossings = codes(bank, lna.REPLICA_ALONE)
        found[bank] = (onset.onset_code(values), values, crossings)
        suffixes[bank] = suffix
    if not found[0][0]:
        raise MeasureError("the replica never oscillates at bank code 0")
    held = held_codes(found, detector)

    # growth law at bank code 0: the first code with r - 1 of 3% or more, and the code below onset
    first, replica_r, crossings = found[0]
    growth_code = next((code for code in range(first, 16) if replica_r[code] - 1 >= GROWTH_LEAST), None)
    if growth_code is None:
        raise MeasureError(f"no q code at bank code 0 has r - 1 of {100 * GROWTH_LEAST:g}% or more")
    rate = onset.growth_rate(crossings[growth_code].g, crossings[growth_code].c)
    decay = -onset.growth_rate(crossings[first - 1].g, crossings[first - 1].c)
    _, _, start, density = held[0]
    sigma = noise_current(density, crossings[first - 1].g, crossings[first - 1].f0)
    guess = onset.limit_cycle(replica_r[growth_code], K3_GUESS)
    done = (math.log(guess / start) + 5) / rate
    below_stop = STATIONARY / decay + WINDOW
    lna.simulate_all([transient("growth", 0, growth_code, done + AFTER_DONE, sigma, done),
                      transient("below", 0, first - 1, below_stop, sigma)], "REPLICA_JOBS")

    # the run starts with no swing, and the envelope follows exp(rate t) only once it is well above the
    # noise level that the injected current reaches at this rate
    scale = onset.noise_rms(density * crossings[first - 1].g / abs(crossings[growth_code].g), abs(crossings[growth_code].g),
                            crossings[growth_code].c)
    low = max(GROWTH_LOW, 20 * scale)
    high = max(GROWTH_HIGH, 3 * low)
    if high > guess / 10:
        raise MeasureError(f"growth window {1e3 * low:g} to {1e3 * high:g} mV reaches a tenth of the limit cycle")
    time, growth, flag = swing("growth")
    fitted = onset.fitted_growth_rate(time, growth, low, high, crossings[growth_code].f0)
    grid, magnitude = onset.envelope(time, growth, crossings[growth_code].f0)
    cycle = float(np.mean(magnitude[(grid > 0.95 * done) & (grid <= done)]))
    k3 = onset.k3_from_limit_cycle(cycle, replica_r[growth_code])
    edge = np.nonzero(flag > supply() / 2)[0]
    if len(edge) == 0:
        raise MeasureError("the detector's flag never rose in the growth run")
    after = time >= done + AFTER_DONE / 2
    quiet = magnitude[(grid >= done + AFTER_DONE / 2) & (grid <= done + 0.9 * AFTER_DONE)]

    time_below, noise_below, flag_below = swing("below")
    rms_below = onset.stationary_rms(time_below, noise_below, below_stop - WINDOW)

    figures = [("threshold_mv", 1e3 * detector), ("k3_carrier", k3), ("growth_code", growth_code),
               ("growth_r_minus_1_pct", 100 * (replica_r[growth_code] - 1)),
               ("growth_rate_ac_per_us", rate * 1e-6), ("growth_rate_fit_per_us", fitted * 1e-6),
               ("growth_error_pct", 100 * abs(fitted / rate - 1)), ("growth_fit_from_mv", 1e3 * low),
               ("growth_fit_to_mv", 1e3 * high), ("limit_cycle_growth_mv", 1e3 * cycle),
               ("flag_edge_ns", 1e9 * time[edge[0]]),
               ("flag_edge_predicted_ns", 1e9 * onset.flag_time(rate, start, detector)),
               ("swing_after_done_mv", 1e3 * float(np.max(quiet))),
               ("flag_after_done_v", float(np.max(flag[after]))),
               ("below_code", first - 1), ("below_rms_mv", 1e3 * rms_below),
               ("below_rms_over_noise", rms_below / (start / math.sqrt(2))),
               ("flag_below_v", float(np.max(flag_below)))]

    # limit cycle at the code the search holds, the onset code or the next where the onset is too slow to flag
    margins = []
    for bank, (code, time_to_flag, level, _) in held.items():
        first, values, _ = found[bank]
        cycle_held = onset.limit_cycle(values[code], k3)
        if first:
            margins.append(cycle_held / detector)
        suffix = suffixes[bank]
        figures += [(f"bank{suffix}", bank), (f"onset_code{suffix}", first or 15), (f"held_code{suffix}", code),
                    (f"onset_r_minus_1_pct{suffix}", 100 * (values[first or 15] - 1)),
                    (f"flag_time_ns{suffix}", 1e9 * min(time_to_flag, 1e3 * SETTLE)),
                    (f"start_uv{suffix}", 1e6 * level), (f"limit_cycle_mv{suffix}", 1e3 * cycle_held)]
    figures.append(("limit_over_threshold", min(margins)))
    cli.figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        cli.fail(f"replica: {error}")
