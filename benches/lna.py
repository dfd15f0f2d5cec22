import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, cli, raw, rf, tank, trim  # noqa: E402

# the trim finds each peak in the band, then sweeps a window about it
COARSE_SWEEP = "ac lin 101 1.6g 3.6g"
WINDOW_POINTS = 401
TARGET = 2.4e9
# noise temperature of the port's source, to which the noise figure is referred
SOURCE_KELVIN = 290.0
DRAWN = ("dorq_input_pair", "dorq_cross_pair", "dorq_tail_dac", "dorq_cap_bank", "dorq_bias", "dorq_tail_enable",
         "dorq_replica_bank", "dorq_osc_detect")
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"could not find a valid modelname|unable to open", re.I | re.M)


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def deck(title, params, control, options=None, fixture="fixture.spice"):
    lines = [f"* {title}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT / 'benches' / fixture}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    # the port's source at 290 K: ngspice puts a resistor at the circuit's temperature plus its dtemp
    lines.append(f".param source_dtemp={SOURCE_KELVIN - 273.15 - float(os.environ['SIGNOFF_TEMP']):.6g}")
    if options:
        lines.append(options)
    # a crossing's own value, which the fixture's default would otherwise hide
    if "SIGNOFF_IREF_SCALE" in os.environ:
        lines.append(f".param iref_scale={os.environ['SIGNOFF_IREF_SCALE']}")
    lines += [".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(name, text):
    """Run one deck in the bench's folder. Any ngspice error ends the bench with no figure."""
    place = folder()
    (place / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=place, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (place / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        found = ERRORS.search(log)
        cli.fail(f"ngspice failed on {name}.sp (exit {done.returncode}): {found.group(0).strip() if found else 'see its log'}")


def simulate_all(decks, jobs_variable):
    """Run (name, text) decks side by side, as many at a time as the environment variable says (default 1)."""
    with ThreadPoolExecutor(max_workers=int(os.environ.get(jobs_variable, "1"))) as pool:
        list(pool.map(lambda item: simulate(*item), decks))


def read(name):
    try:
        return raw.read_one(folder() / name)
    except MeasureError as error:
        cli.fail(str(error))


MAIN = ("v(out_p)", "v(out_n)")
REPLICA = ("v(xdut.rep_p)", "v(xdut.rep_n)")
# the replica fixture's own nodes, where it runs without the amplifier
REPLICA_ALONE = ("v(rep_p)", "v(rep_n)")


def tank_impedance(plot, nodes=MAIN):
    """Scale and differential tank voltage of one plot (an impedance under a 1 A test current)."""
    return plot.scale, plot.get(nodes[0]) - plot.get(nodes[1])


def sweep(start, stop, points=WINDOW_POINTS):
    return f"ac lin {points} {start:.10g} {stop:.10g}"


def sweep_like(name):
    """An ac sweep over the points of a written raw file, for a sweep to be set against it."""
    frequency = read(name).scale
    return sweep(frequency[0], frequency[-1], len(frequency))


DRIVERS = {"bank": [f"vbank{bit}" for bit in range(4)], "qcode": [f"vq{bit}" for bit in range(4)], "mode": ["vmode"],
           "replica_en": ["vreplica_en"]}


def code_lines(params):
    """Control lines that set the code drivers for an ac or noise run.

    The drivers' dc values are altered in place of alterparam and reset, because a reset parses the
    extracted netlist again and cost 0.7 s a sweep. A transient still needs alterparam, since it
    follows the drivers' pwl.
    """
    lines = ["let level_high = @vbench[dc]"]
    for name, value in params.items():
        for bit, source in enumerate(DRIVERS[name]):
            lines.append(f"alter {source} dc = " + ("$&level_high" if int(value) >> bit & 1 else "0"))
    return lines


def tank_sweeps(prefix, settings, nodes=MAIN):
    """Tank impedance for each (name, params, sweep) in settings, one ngspice run, one raw file each.

    nodes picks the tank, the main one, the replica or the replica alone in its own fixture, and the
    test current goes into that one alone.
    """
    control = []
    for name, params, analysis in settings:
        control += [*code_lines(params), analysis, f"write {prefix}_{name}.raw {' '.join(nodes)}", "destroy all"]
    current = {"emf_ac": 0, "itest_ac": int(nodes == MAIN), "itest_rep_ac": int(nodes != MAIN)}
    fixture = "replica_fixture.spice" if nodes == REPLICA_ALONE else "fixture.spice"
    simulate(prefix, deck(f"tank impedance, {prefix}", current, control, fixture=fixture))
    return {name: tank_impedance(read(f"{prefix}_{name}.raw"), nodes) for name, _, _ in settings}


def resonance(frequency, impedance, what):
    try:
        return tank.resonance(frequency, impedance)
    except MeasureError as error:
        cli.fail(f"{what}: {error}")


def window_sweep(frequency, impedance, what):
    try:
        return sweep(*tank.window(tank.resonance(frequency, impedance)))
    except MeasureError as error:
        cli.fail(f"{what}: {error}")


def wide_sweeps():
    """Windows, wide-mode tank sweeps and resonances of every bank code, which the trim starts from."""
    coarse = tank_sweeps("trim_coarse", [(code, {"mode": 0, "bank": code}, COARSE_SWEEP) for code in range(16)])
    windows = {code: window_sweep(*coarse[code], f"wide mode, bank code {code}, coarse sweep") for code in coarse}
    wide_tank = tank_sweeps("trim_bank", [(code, {"mode": 0, "bank": code}, windows[code]) for code in range(16)])
    wide = {code: resonance(*wide_tank[code], f"wide mode, bank code {code}") for code in wide_tank}
    return windows, wide_tank, wide


def channel_trim():
    """The trim's codes, with the sweeps that fed it.

    The selective sweeps run on the points of the trimmed bank code's wide sweep, so that the model
    can take the pair's admittance as a difference of the two.
    """
    windows, wide_tank, wide = wide_sweeps()
    selective_tank, selective = {}, {}

    def selective_at(bank):
        settings = [(code, {"mode": 1, "bank": bank, "qcode": code}, windows[bank]) for code in range(16)]
        selective_tank.update(tank_sweeps("trim_q", settings))
        selective.update({code: resonance(*selective_tank[code], f"selective mode, q code {code}") for code in selective_tank})
        return selective

    try:
        bank, q_code = trim.choose_codes(wide, selective_at, TARGET)
    except MeasureError as error:
        cli.fail(f"trim: {error}")
    return bank, q_code, wide_tank[bank], wide[bank], selective_tank, selective


def conductance_at(frequency, impedance, point):
    return (1 / rf.interpolate(frequency, impedance, point)).real


def commit():
    """The checkout's commit as git describes it, with -dirty for uncommitted changes."""
    return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def netlist_kind(log):
    """What signoff sim simulated, from its closing line: schematic while any drawn cell is, else extracted."""
    said = next(line for line in log.splitlines() if line.startswith("Not a sign-off")).split(";")[0]
    return "schematic" if any(cell in said for cell in DRAWN) else "extracted"
