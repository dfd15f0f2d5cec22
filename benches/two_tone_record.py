import json
import sys
import tomllib
from pathlib import Path

import lna

MODES = {"sel": "selective", "wide": "wide"}


def stretch_limit():
    limits = tomllib.loads((lna.ROOT / "signoff" / "dorq_tank_lna.limits.toml").read_text())
    return next(row["min"] for row in limits["spec"] if row["name"] == "iip3")


def main(folder, log, documents, corner="tt"):
    result = json.loads((Path(folder) / "two_tone.json").read_text())
    figures = result["figures"]
    text = Path(log).read_text()
    source = next(line for line in text.splitlines() if line.startswith("Not a sign-off"))
    limit = stretch_limit()
    selective = figures["iip3_dbm_sel"]
    verdict = "pass" if selective >= limit else "fail"
    low, high = (value / 1e9 for value in result["tones_hz"])

    kind = lna.netlist_kind(text)
    title = {"schematic": "On the schematic", "extracted": "On the extracted netlists"}[kind]
    if corner != "tt":
        title += f", {corner}"
    lines = [title, "~" * len(title), "",
             f"Written by ``make two-tone``, whose run finished on {result['finished']} from commit "
             f"``{result['commit']}``: ``signoff sim signoff/dorq_tank_lna.toml two_tone --corner {corner}``. "
             f"The run said: {source.removeprefix('Not a sign-off. ').split(';')[0]}.", "",
             f"Tones at {low:g} and {high:g} GHz, equal available power each, at the trim's codes "
             f"(bank {figures['bank_code']:g}, q {figures['q_code']:g}), reltol 1e-4, vntol 10 nV and a 2 ps step. "
             "The IIP3 is the mean over the listed powers of the weaker fundamental against the stronger "
             "third-order product. The compression point comes from one tone at 2.40 GHz, at the default tolerances.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Mode", "     - Powers (dBm a tone)", "     - IIP3 (dBm)", "     - Spread over powers (dB)",
             "     - Fundamental slope", "     - IM3 slope", "     - Input 1 dB compression (dBm)",
             "     - Small-signal gain (dB)"]
    for mode, name in MODES.items():
        powers = ", ".join(f"{power:g}" for power in result["powers_dbm"][mode])
        lines += [f"   * - {name}", f"     - {powers}", f"     - {figures[f'iip3_dbm_{mode}']:.1f}",
                  f"     - {figures[f'iip3_spread_db_{mode}']:.2f}", f"     - {figures[f'slope_fund_{mode}']:.2f}",
                  f"     - {figures[f'slope_im3_{mode}']:.2f}", f"     - {figures[f'p1db_dbm_{mode}']:.1f}",
                  f"     - {figures[f'gain_small_db_{mode}']:.1f}"]
    lines += ["", f"Against the specification's stretch row of {limit:g} dBm in selective mode: **{verdict}** "
              f"({selective:.1f} dBm). The stretch row itself is judged on the model.", ""]
    name = f"two_tone_{kind}.rst" if corner == "tt" else f"two_tone_{kind}_{corner}.rst"
    (Path(documents) / name).write_text("\n".join(lines))


if __name__ == "__main__":
    main(*sys.argv[1:])
