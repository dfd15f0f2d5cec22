import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone

import lna

ROOT = lna.ROOT
CONFIG = "signoff/crossings/crossings.toml"
BENCHES = ["tune", "ac", "kick", "tone", "dac"]

# name, corner, signoff's --at settings
CROSSINGS = [
    ("ff, 85 C, 1.71 V", "ff_cold", ["temp=85", "vdd=1.71"]),
    ("ff, 85 C, 1.89 V", "ff_cold", ["temp=85", "vdd=1.89"]),
    ("ss, -40 C, 1.89 V", "ss_cold", ["vdd=1.89"]),
    ("tt, -40 C", "tt", ["temp=-40"]),
    ("tt, 85 C", "tt", ["temp=85"]),
    ("ss, low passives, -40 C", "ss_low_passives", ["temp=-40", "vdd=1.71"]),
    ("ss, low passives, 85 C", "ss_low_passives", ["temp=85", "vdd=1.71"]),
    ("ff, high passives, -40 C", "ff_high_passives", ["temp=-40", "vdd=1.89"]),
    ("ff, high passives, 85 C", "ff_high_passives", ["temp=85", "vdd=1.89"]),
    ("tt, iref 10% low", "tt", ["iref_scale=0.9"]),
    ("tt, iref 10% high", "tt", ["iref_scale=1.1"]),
    ("ss_hot, iref 10% low", "ss_hot", ["iref_scale=0.9"]),
    ("ss_hot, iref 10% high", "ss_hot", ["iref_scale=1.1"]),
    ("ff_cold, iref 10% low", "ff_cold", ["iref_scale=0.9"]),
    ("ff_cold, iref 10% high", "ff_cold", ["iref_scale=1.1"]),
]

# columns of the table: row name, heading
COLUMNS = [("tune_low", "Lowest centre (GHz)"), ("tune_high", "Highest centre (GHz)"),
           ("tune_step", "Step (MHz)"), ("q_ratio", "Q ratio"), ("stability", "Decay"),
           ("gain_wide", "Wide gain (dB)"), ("s11_wide", "S11 wide (dB)"), ("nf", "NF (dB)"),
           ("dac_step_min", "Least DAC step (LSB)")]


def run(index, corner, settings, out):
    folder = out / f"crossing_{index:02d}"
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "--samples", "0", "--out", str(folder)]
    for setting in settings:
        command += ["--at", setting]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"crossing_{index:02d}.log").write_text(done.stdout + done.stderr)
    return folder, done


def read(folder):
    """Worst value and status of each row, as signoff's table gives them."""
    names = {}
    for line in (folder / "spec" / "table.md").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        names[cells[0]] = (cells[2], cells[7])
    return names


def main(out):
    out = ROOT / out
    out.mkdir(parents=True, exist_ok=True)
    workers = int(os.environ.get("CROSSING_JOBS", os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda item: run(item[0], item[1][1], item[1][2], out), enumerate(CROSSINGS)))

    abouts = {}
    for name in ("dorq_tank_lna.limits.toml", "dorq_tank_lna.toml"):
        for row in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", []):
            abouts[row["name"]] = row["about"]

    table, misses, netlists, failures = [], [], set(), []
    for (name, _, _), (folder, done) in zip(CROSSINGS, results):
        if not (folder / "spec" / "table.md").exists():
            failures.append(f"{name}: no table ({done.stdout.strip().splitlines()[-1:]})")
            continue
        rows = read(folder)
        netlists.add(lna.netlist_kind(done.stdout))
        cells = [name]
        for row, _ in COLUMNS:
            cells.append(rows.get(abouts[row], ("not run", ""))[0])
        table.append(cells)
        for about, (worst, status) in rows.items():
            if not status.startswith("met") and "stretch" not in status:
                misses.append(f"{name}: {about}, {worst} ({status})")

    kind = " and ".join(sorted(netlists)) or "no"
    lines = [f"Written by ``make crossings`` on {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC from commit ``{lna.commit()}``, "
             f"on the {kind} netlists of the drawn cells, with dorq_bias from its schematic: ``signoff sim {CONFIG} {' '.join(BENCHES)}`` at each crossing, "
             "mismatch left out. Each figure is the worst of the row over its modes and bank codes, as signoff's table gives it.",
             "", ".. list-table::", "   :header-rows: 1", "", "   * - Crossing"]
    lines += [f"     - {heading}" for _, heading in COLUMNS]
    for cells in table:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    lines.append("")
    if misses:
        lines += ["Rows missed at a crossing:", ""] + [f"* {miss}" for miss in misses] + [""]
    else:
        lines += ["Every row of the five benches was met at every crossing.", ""]
    if failures:
        lines += ["Crossings that gave no figures:", ""] + [f"* {failure}" for failure in failures] + [""]
    record = ROOT / "doc" / f"crossings_{'_and_'.join(sorted(netlists)) or 'none'}.rst"
    record.write_text("\n".join(lines))
    print("\n".join(lines))
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1])
