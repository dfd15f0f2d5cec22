import json
import math
import os
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

import lna
import loop_model
import replica
from measure import MeasureError, cli, onset, trim

TOP_BANK = 0

# reset, then at most 16 codes of 256 clocks of 10 ns; the run stops AFTER_DONE past done
RESET_END = loop_model.RESET_END
SEARCH_END = loop_model.SEARCH_END
AFTER_DONE = 100e-9

# trapezoidal at the tank's coarsest step
STEP = 20e-12

# The noise current is a gaussian sample every NOISE_HOLD, hashed from its index and the seed and
# interpolated linearly in a B source, so it sets no breakpoints. In ngspice 45 trrandom stops for good once
# another breakpoint, such as a bridge edge, falls between its samples, and each of its samples costs a
# backward-Euler step that damps the tank.
NOISE_HOLD = 50e-12
NOISE = [".func noise_uniform_a(n) {sin(12.9898*n + 78.233*noise_seed)*43758.5453"
         " - floor(sin(12.9898*n + 78.233*noise_seed)*43758.5453)}",
         ".func noise_uniform_b(n) {sin(39.3468*n + 11.135*noise_seed)*24634.6345"
         " - floor(sin(39.3468*n + 11.135*noise_seed)*24634.6345)}",
         ".func noise_sample(n) {sqrt(-2*ln(max(noise_uniform_a(n), 1e-12)))*cos(2*pi*noise_uniform_b(n))}",
         "Bnoise_rep rep_n rep_p I={noise_sigma}*(noise_sample(floor(time/{noise_hold}))"
         "*(1 - time/{noise_hold} + floor(time/{noise_hold}))"
         " + noise_sample(floor(time/{noise_hold}) + 1)*(time/{noise_hold} - floor(time/{noise_hold})))"]

# stationary noise one code below the onset, over the end of that code's window
BELOW_WINDOW = 1e-6

SAVED = ("v(rep_p)", "v(rep_n)", "v(osc_flag)", "v(q0)", "v(q1)", "v(q2)", "v(q3)", "v(done_level)",
         "v(no_onset_level)", "v(replica_en)")


def top_trim_code():
    """The trim's q code at bank code 0, from the main tank's selective sweeps there."""
    points = lna.sweep_like(f"trim_bank_{TOP_BANK}.raw")
    tanks = lna.tank_sweeps("main_top", [(code, {"mode": 1, "bank": TOP_BANK, "qcode": code}, points) for code in range(16)])
    selective = {code: lna.resonance(*tanks[code], f"selective mode, bank code {TOP_BANK}, q code {code}") for code in tanks}
    wide = lna.resonance(*lna.tank_impedance(lna.read(f"trim_bank_{TOP_BANK}.raw")), f"wide mode, bank code {TOP_BANK}")
    return trim.pick_q(wide.q, selective)


def noise_current(density, g, f0):
    """Sample sigma that gives the tank's own noise current density at f0.

    Samples interpolated linearly over NOISE_HOLD have a one-sided density of
    2 sigma^2 NOISE_HOLD sinc^4(f NOISE_HOLD).
    """
    return density * abs(g) / math.sqrt(2 * NOISE_HOLD) / np.sinc(f0 * NOISE_HOLD) ** 2


def deck(name, bank, sigma, image):
    """The transistor replica at `bank` with the loop in Icarus on its q and replica_en pins, from reset to done."""
    level = replica.supply() / 2
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    # klu takes about a tenth off this transient; the .noise runs keep the default solver, since klu breaks them
    lines = [f".param noise_sigma={sigma:.6g} noise_hold={NOISE_HOLD:g} noise_seed={seed}", *NOISE,
             ".options klu",
             "",
             "* clock, reset and flag into the loop; its code bus and replica_en onto the replica's pins",
             "* the fixture's own drivers stay at 0 V behind 1 kohm, so the bridges set the pins",
             "Aclock 0 clk clock",
             ".model clock d_osc cntl_array=[-1 1] freq_array=[100meg 100meg]",
             f"Vreset reset_level 0 pwl(0 0 {RESET_END:g} 0 {RESET_END + 100e-12:g} {{vdd}})",
             "Vcal_start cal_start_level 0 0",
             "Ainputs [reset_level cal_start_level osc_flag] [rst_n cal_start osc] to_logic",
             ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
             "Aloop [clk rst_n cal_start osc] [code3 code2 code1 code0 done no_onset enable] loop",
             f'.model loop d_cosim simulation="ivlng" sim_args=["{image}"]',
             "Aoutputs [code3 code2 code1 code0 done no_onset enable] [q3 q2 q1 q0 done_level no_onset_level replica_en] to_level",
             ".model to_level dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)"]

    # the run pauses at done, then goes on for AFTER_DONE
    control = [f"save {' '.join(SAVED)}",
               f"stop when v(done_level) > {level:g}",
               f"tran {STEP:g} {SEARCH_END:g} 0 {STEP:g}",
               f"if v(done_level)[length(time) - 1] > {level:g}",
               f"  let finish = time[length(time) - 1] + {AFTER_DONE:g}",
               "  delete all",
               "  stop when time > $&finish",
               "  resume",
               "end",
               f"write {name}.raw {' '.join(SAVED)}",
               "rusage trantime tranpoints traniter"]
    params = {"bank": bank, "qcode": 0, "mode": 1, "replica_en": 0}
    return lna.deck(f"power-up search on the transistor replica, bank code {bank}", params, control,
                    "\n".join(lines), fixture="replica_fixture.spice")


def edges(times, level):
    """Times at which a logic level record rises through half the supply."""
    high = level > replica.supply() / 2
    return times[1:][high[1:] & ~high[:-1]]


def codes_over(plot):
    """q code on the replica's pins at every saved point."""
    bits = [plot.get(f"v(q{bit})") > replica.supply() / 2 for bit in range(4)]
    return sum(bit.astype(int) << index for index, bit in enumerate(bits))


def stationary_rms(current, point):
    """RMS of the tank's swing under a white noise current density at a code whose tank is stable."""
    return current / math.sqrt(4 * point.g * point.c)


def result(name, bank, crossings, below, current):
    """Figures of one search from its raw file."""
    plot = lna.read(f"{name}.raw")
    times = plot.scale
    swing = plot.get("v(rep_p)") - plot.get("v(rep_n)")
    flag = plot.get("v(osc_flag)")
    code = codes_over(plot)
    done = edges(times, plot.get("v(done_level)"))
    if len(done) == 0:
        cli.fail(f"{name}: the loop was not done at {times[-1]:g} s")
    finish = done[0]
    at_done = int(np.searchsorted(times, finish))
    held = int(code[at_done])
    no_onset = int(plot.get("v(no_onset_level)")[-1] > replica.supply() / 2)

    # window of the held code, and the first flag edge in it
    others = np.nonzero(code[:at_done] != held)[0]
    started = times[others[-1] + 1] if len(others) else RESET_END
    rising = edges(times, flag)
    flagged = rising[(rising >= started) & (rising <= finish)]
    before = flag[times < started]

    # replica_en is low after done, so the tank is as at q code 0
    after = times >= finish + AFTER_DONE / 2
    grid, magnitude = onset.envelope(times[after], swing[after], crossings[held].f0)
    quiet = magnitude[grid <= finish + 0.9 * AFTER_DONE]

    figures = {"bank": bank, "held_code": held, "no_onset": no_onset, "search_us": 1e6 * (finish - RESET_END),
               "flag_before_v": float(np.max(before)) if len(before) else 0.0,
               "swing_after_done_mv": 1e3 * float(np.max(quiet)),
               "flag_after_done_v": float(np.max(flag[after])),
               "after_rms_over_noise": float(np.std(swing[after])) / stationary_rms(current, crossings[0])}
    if len(flagged):
        figures["flag_delay_ns"] = 1e9 * (flagged[0] - started)

    # the seeded noise, stationary at the end of the window one code below the AC onset
    if below < held:
        window = times[code == below]
        inside = (times >= max(window[0], window[-1] - BELOW_WINDOW)) & (times <= window[-1])
        figures["below_rms_over_noise"] = float(np.std(swing[inside])) / stationary_rms(current, crossings[below])
    return figures


def prepare():
    """The trim's codes, the replica's onset and noise at each bank code, and the two search decks."""
    bank, trim_code, _, _, _, _ = lna.channel_trim()
    cases = [("", bank, trim_code)]
    if bank != TOP_BANK:
        cases.append((f"_b{TOP_BANK}", TOP_BANK, top_trim_code()))

    # onset and noise of the replica alone, as the replica bench takes them
    found = {}
    for suffix, case_bank, _ in cases:
        _, values, crossings = replica.codes(case_bank, lna.REPLICA_ALONE)
        first = onset.onset_code(values)
        if first == 0:
            cli.fail(f"the replica oscillates at q code 0 at bank code {case_bank}")
        found[suffix] = (first, 15 if first is None else first - 1, crossings)
    densities = replica.noise_densities([(case_bank, found[suffix][1], found[suffix][2][found[suffix][1]].f0)
                                         for suffix, case_bank, _ in cases])

    image = loop_model.compile_loop()
    decks, noise = [], {}
    for (suffix, case_bank, _), density in zip(cases, densities):
        _, below, crossings = found[suffix]
        point = crossings[below]
        noise[suffix] = (noise_current(density, point.g, point.f0), density * abs(point.g))
        decks.append((f"search{suffix}", deck(f"search{suffix}", case_bank, noise[suffix][0], image)))
    return cases, found, noise, decks


def main():
    cases, found, noise, decks = prepare()
    started = time.monotonic()
    lna.simulate_all(decks, "SEARCH_JOBS")
    wall = time.monotonic() - started

    figures = {}
    for suffix, case_bank, case_trim in cases:
        first, below, crossings = found[suffix]
        values = result(f"search{suffix}", case_bank, crossings, below, noise[suffix][1])
        # an AC onset code of 16 says that no code reaches onset
        values.update({"trim_code": case_trim, "onset_code_ac": 16 if first is None else first,
                       "noise_sigma_ua": 1e6 * noise[suffix][0]})
        figures.update({f"{key}{suffix}": value for key, value in values.items()})
    figures["code_gap"] = max(abs(figures[f"held_code{suffix}"] - figures[f"trim_code{suffix}"]) for suffix, _, _ in cases)
    figures["wall_min"] = wall / 60

    (lna.folder() / "search.json").write_text(json.dumps(
        {"figures": figures, "suffixes": [suffix for suffix, _, _ in cases], "commit": lna.commit(),
         "finished": f"{datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC"}, indent=1))
    cli.figures(figures)


def netlist_kind(log):
    """Schematic while any cell is simulated from its schematic, else extracted, from signoff's closing line.

    The bench simulates every cell of the configuration, so any cell that the line names counts.
    """
    said = next(line for line in log.splitlines() if line.startswith("Not a sign-off")).split(";")[0]
    return "schematic" if "Schematic of" in said else "extracted"


def record(folder, log, documents):
    """doc/search_KIND.rst from a run's search.json and its log."""
    result = json.loads((Path(folder) / "search.json").read_text())
    figures = result["figures"]
    text = Path(log).read_text()
    source = next(line for line in text.splitlines() if line.startswith("Not a sign-off"))
    kind = netlist_kind(text)
    corner = Path(folder).name
    title = {"schematic": "On the schematic", "extracted": "On the extracted netlists"}[kind]

    lines = [title, "~" * len(title), "",
             f"Written by ``make search``, whose run finished on {result['finished']}: "
             f"``signoff sim signoff/dorq_tank_lna.toml search --corner {corner}``. "
             f"The run said: {source.removeprefix('Not a sign-off. ').split(';')[0]}.", "",
             "The loop (``rtl/dorq_q_cal.sv`` in Icarus under ``d_cosim``, 100 MHz clock, cal_start low, rst_n "
             f"released at {RESET_END * 1e9:g} ns) drives the q and replica_en pins of the transistor replica in "
             "``benches/replica_fixture.spice``, and the detector's flag reaches its osc input through an adc_bridge. "
             "The replica is seeded with its own thermal noise current from ``.noise`` one code below its onset "
             f"(a seeded gaussian sample every {NOISE_HOLD * 1e12:g} ps, interpolated linearly), "
             f"trapezoidal at {STEP * 1e12:g} ps at most. "
             "The search time runs from reset release to done. The swing is the replica's peak differential "
             f"envelope from {AFTER_DONE / 2 * 1e9:g} to {0.9 * AFTER_DONE * 1e9:g} ns after done, and the flag "
             f"its highest level from {AFTER_DONE / 2 * 1e9:g} ns after done to the end of the run. "
             f"The two runs took {figures['wall_min']:.0f} minutes side by side on two cores.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Bank code", "     - Held code", "     - no_onset", "     - Trim's code",
             "     - Search time (us)", "     - Swing after done (mV)", "     - Flag after done (V)",
             "     - Commit", "     - Netlists"]
    for suffix in result["suffixes"]:
        lines += [f"   * - {corner}", f"     - {figures[f'bank{suffix}']:g}", f"     - {figures[f'held_code{suffix}']:g}",
                  f"     - {figures[f'no_onset{suffix}']:g}", f"     - {figures[f'trim_code{suffix}']:g}",
                  f"     - {figures[f'search_us{suffix}']:.2f}", f"     - {figures[f'swing_after_done_mv{suffix}']:.3f}",
                  f"     - {figures[f'flag_after_done_v{suffix}']:.3f}", f"     - ``{result['commit']}``", f"     - {kind}"]
    lines.append("")
    (Path(documents) / f"search_{kind}.rst").write_text("\n".join(lines))


if __name__ == "__main__":
    if sys.argv[1:2] == ["record"]:
        record(*sys.argv[2:])
    else:
        try:
            main()
        except MeasureError as error:
            cli.fail(f"search: {error}")
