"""Electrical characteristics and cell areas for the datasheet, from one sign-off run of the amplifier."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NOT_MEASURED = "not measured"
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# label, rows or bench figures, form and format of each line
# a worst line keeps the one value at each corner that lies nearest the row's limit
LINES = [
    ("Gain at 2.4 GHz, wide (dB)", ["gain_wide"], "all", "{:.1f}"),
    ("Gain at 2.4 GHz, selective (dB)", ["ac.gain_sel_db"], "all", "{:.1f}"),
    ("Tone gain at -40 dBm, wide and selective (dB)", ["function"], "all", "{:.1f}"),
    ("Noise figure, selective (dB)", ["nf"], "all", "{:.2f}"),
    ("S11, wide (dB)", ["s11_wide"], "all", "{:.1f}"),
    ("S11, selective (dB)", ["s11_selective"], "all", "{:.1f}"),
    ("Lowest bank centre, worse mode (GHz)", ["tune_low"], "worst", "{:.3f}"),
    ("Highest bank centre, worse mode (GHz)", ["tune_high"], "worst", "{:.3f}"),
    ("Largest adjacent step, worse mode (MHz)", ["tune_step"], "worst", "{:.1f}"),
    ("Loaded Q ratio, selective over wide", ["q_ratio"], "all", "{:.2f}"),
    ("Kick decay at q 15, bank codes 0 and 15", ["stability"], "all", "{:.1e}"),
    ("Kick decay at q 15, worst mismatch sample", ["stability_mismatch"], "worst", "{:.1e}"),
    ("Supply power, selective at q 15 (mW)", ["power"], "all", "{:.1f}"),
    ("Trimmed bank code and Q code", ["ac.bank_code", "ac.q_code"], "all", "{:.0f}"),
    ("r at q 15, 2.4 GHz and bank code 0", ["ac.r_full", "ac.r_full_b0"], "all", "{:.2f}"),
    ("DAC full scale at q 15 (uA)", ["dac_full_scale"], "all", "{:.0f}"),
    ("Tail headroom at q 15, sink drain less its saturation voltage (V)", ["tail_headroom"], "all", "{:.2f}"),
    ("DAC steps, least and most (LSB)", ["dac_step_min", "dac_step_max"], "all", "{:.3f}"),
    ("Model agreement, selective peak gain (dB)", ["model_agreement"], "all", "{:.2f}"),
    ("IIP3, selective, model (dBm)", ["iip3"], "all", "{:.1f}"),
    ("Input 1 dB compression, selective, model (dBm)", ["model.p1db_dbm"], "all", "{:.1f}"),
    ("Power-up loop, failed checks and unknown outputs after reset", ["loop_bench", "loop_reset"], "all", "{:.0f}"),
    ("Power-up loop, worst slack (ns) and routing violations", ["loop_slack", "loop_violations"], "all", "{:.3g}"),
]

# benches of the logic, which simulate no analog netlist
LOGIC = {"loop": "RTL and gate-level netlist in Icarus", "flow": "routed by OpenROAD"}


def fail(message):
    sys.exit(f"datasheet_table: {message}")


def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"cannot read {path}: {error}")


def read_values(path):
    try:
        with open(path, newline="") as file:
            reader = csv.DictReader(file)
            columns = set(reader.fieldnames or [])
            rows = list(reader)
    except (OSError, csv.Error, UnicodeDecodeError) as error:
        fail(f"cannot read {path}: {error}")
    if not {"row", "where", "value", "netlist"} <= columns:
        fail(f"{path} has no row, where, value and netlist columns")
    for row in rows:
        try:
            row["value"] = float(row["value"])
        except (TypeError, ValueError):
            fail(f"{path}: {row['row']} at {row['where']} is not a number: {row['value']!r}")
    return rows


class Configuration:
    """Corners, rows and drawn cells of the amplifier's configuration, with the specification's rows marked."""

    def __init__(self, path):
        top = read_toml(path)
        included = top.get("include", [])
        root = Path(path).resolve().parent.parent
        parts = [read_toml(root / name) for name in ([included] if isinstance(included, str) else included)]
        self.corners = [corner["name"] for part in parts + [top] for corner in part.get("corner", [])]
        self.rows = {}
        for part, specified in [(part, True) for part in parts] + [(top, False)]:
            for row in part.get("spec", []):
                self.rows[row["name"]] = dict(row, specified=specified)
        self.cells = top.get("library", {}).get("cells", [])
        self.drawn = [cell["name"] for cell in top.get("cell", []) if "layout" in cell]

    def figure(self, source):
        return source if "." in source else self.rows.get(source, {}).get("figure", "")


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


class Run:
    """One sign-off run: its values file and the bench folders beside it."""

    def __init__(self, values_path, configuration):
        self.folder = values_path.parent
        self.configuration = configuration
        self.values = read_values(values_path)

    def row_values(self, name):
        """Values of a row by corner, mismatch samples under their corner, in the file's order."""
        found = {}
        for row in self.values:
            if row["row"] == name:
                found.setdefault(row["where"].split()[0], []).append(row)
        return found

    def printed(self, figure, corner):
        """Values a bench printed under one name at one corner, from its log in the run."""
        bench, name = figure.split(".", 1)
        for log in ("command.log", "run.log", "post.log"):
            path = self.folder / bench / corner / log
            if not path.exists():
                continue
            try:
                text = path.read_text()
            except (OSError, UnicodeDecodeError) as error:
                fail(f"cannot read {path}: {error}")
            values = []
            for line in text.splitlines():
                match = FIGURE_LINE.match(line)
                if match and match.group(1) == name:
                    try:
                        values.append(float(match.group(2)))
                    except ValueError:
                        fail(f"{path}: {name} is not a number: {match.group(2)!r}")
            if values:
                return values
        return []

    def netlist_cells(self, bench):
        """Cells a bench simulated extracted and from the schematic, from its cells.spice, or None."""
        for corner in self.configuration.corners:
            path = self.folder / bench / corner / "cells.spice"
            if path.exists():
                try:
                    text = path.read_text()
                except (OSError, UnicodeDecodeError) as error:
                    fail(f"cannot read {path}: {error}")
                extracted = re.findall(r"^\* (\w+), extracted by Magic$", text, re.M)
                defined = re.findall(r"^\.subckt (\w+)", text, re.M | re.I)
                plain = [cell for cell in self.configuration.cells if cell in defined and cell not in extracted]
                return extracted, plain
        return None


def source_of(run, sources):
    """model, extracted or schematic, with the cells behind it."""
    figures = [run.configuration.figure(source) for source in sources]
    if any(figure.startswith("model.") for figure in figures):
        return "model", None
    bench = figures[0].split(".")[0]
    if bench in LOGIC:
        return LOGIC[bench], None
    cells = run.netlist_cells(bench)
    if cells is None:
        netlists = {row["netlist"] for source in sources for values in run.row_values(source).values() for row in values}
        return ("schematic" if "schematic" in netlists else "extracted" if netlists else ""), None
    extracted, plain = cells
    if not extracted:
        return "schematic", cells
    undrawn = [cell for cell in plain if cell not in run.configuration.drawn]
    return ("extracted" if undrawn == plain else "schematic"), cells


def corner_values(run, source, corner):
    """Values at one corner, or None where the row is not run at that corner."""
    if "." in source:
        return run.printed(source, corner)
    row = run.configuration.rows.get(source, {})
    if row.get("corners") and corner not in row["corners"]:
        return None
    return [entry["value"] for entry in run.row_values(source).get(corner, [])]


def cell_text(run, sources, form, style, corner):
    parts = []
    for source in sources:
        values = corner_values(run, source, corner)
        if values is None:
            continue
        if not values:
            return NOT_MEASURED
        if form == "worst":
            row = run.configuration.rows.get(source, {})
            values = [max(values) if "max" in row else min(values)]
        parts += [style.format(value) for value in values]
    return ", ".join(parts)


def line_limit(configuration, sources):
    texts = []
    for source in sources:
        row = configuration.rows.get(source)
        if not row or not row["specified"]:
            continue
        text = limit_text(row) + (" (stretch)" if row.get("stretch") else "")
        stretch = [other for other in configuration.rows.values()
                   if other["specified"] and other.get("stretch") and other["figure"] == row["figure"] and other["name"] != source]
        texts.append(text + "".join(f", stretch {limit_text(other)}" for other in stretch))
    return ", ".join(dict.fromkeys(texts))


def lines(configuration):
    """The fixed lines, then any other row on a figure of the model."""
    chosen = list(LINES)
    named = {source for _, sources, _, _ in chosen for source in sources}
    for name, row in configuration.rows.items():
        if row.get("figure", "").startswith("model.") and name not in named:
            unit = f" ({row['unit']})" if row.get("unit") else ""
            chosen.append((row.get("about", name) + unit, [name], "all", "{:.3g}"))
    return chosen


def list_table(header, body):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return text + [""]


def electrical(run, description):
    configuration = run.configuration
    body, schematic_cells, extracted_cells = [], set(), set()
    for label, sources, form, style in lines(configuration):
        source, cells = source_of(run, sources)
        if cells:
            extracted_cells.update(cells[0])
            schematic_cells.update(cells[1])
        if "stability_mismatch" in sources:
            samples = max([len({entry["where"] for entry in values}) for values in run.row_values("stability_mismatch").values()] + [0])
            label = f"Kick decay at q 15, worst of {samples} mismatch samples"
        corners = [cell_text(run, sources, form, style, corner) for corner in configuration.corners]
        body.append([label, line_limit(configuration, sources), *corners, source])

    text = [f"The figures come from one sign-off run of the amplifier ({description}). "
            "Where a cell holds two values they are given in the order the line names. "
            "The bank centres and the step are the worse of the two modes. "
            "A blank cell is a corner at which the row is not run."]
    if extracted_cells:
        order = configuration.cells
        plain = sorted(schematic_cells, key=order.index)
        text.append(f"A figure marked extracted comes from the Magic extraction of {join(sorted(extracted_cells, key=order.index))}"
                    + (f", with {join(plain)} from the schematic." if plain else "."))
    text.append("A figure marked model comes from the Verilog-A model.")
    return [" ".join(text), ""] + list_table(["Characteristic", "Limit", *configuration.corners, "Source"], body)


def area(configuration, values_path, given, description):
    paths = dict(zip(configuration.drawn, given)) if given else {
        cell: values_path.parents[2] / cell / "spec" / "values.csv" for cell in configuration.drawn}
    body, total = [], 0.0
    for cell in configuration.drawn:
        value = cell_area(cell, paths[cell])
        total = None if value is None or total is None else total + value
        body.append([cell, NOT_MEASURED if value is None else f"{value:.0f}"])
    body.append(["Core, the drawn cells together", NOT_MEASURED if total is None else f"{total:.0f}"])
    text = f"The areas are signoff's figures from each drawn cell's own configuration ({description})."
    return [text, ""] + list_table(["Cell", "Area (um2)"], body)


def cell_area(cell, path):
    for row in read_values(path):
        if row["row"] in ("area", f"{cell}.area_um2"):
            return row["value"]
    report = path.parent.parent / "report.json"
    if not report.exists():
        return None
    try:
        figures = json.loads(report.read_text()).get("figures", {})
    except (OSError, ValueError) as error:
        fail(f"cannot read {report}: {error}")
    value = figures.get(f"{cell}.area_um2")
    return None if value is None else float(value)


def join(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's figure tables from one sign-off run.")
    parser.add_argument("values", type=Path, help="spec/values.csv of a sign-off run of the amplifier")
    parser.add_argument("--run", required=True, help="what run made the values, for the text")
    parser.add_argument("--cells", type=Path, nargs="+", help="values.csv of each drawn cell, in the configuration's order")
    parser.add_argument("--cells-run", help="what run made the cells' values, when not the amplifier's run")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "dorq_tank_lna.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet_figures.rst")
    arguments = parser.parse_args()

    configuration = Configuration(arguments.config)
    if arguments.cells and len(arguments.cells) != len(configuration.drawn):
        fail(f"--cells needs {len(configuration.drawn)} files, one for each of {', '.join(configuration.drawn)}")
    run = Run(arguments.values, configuration)

    text = [f".. generated by doc/datasheet_table.py from the values of one sign-off run ({arguments.run}), not edited by hand", ""]
    text += [".. electrical characteristics", ""] + electrical(run, arguments.run)
    text += [".. area of the drawn cells", ""] + area(configuration, arguments.values, arguments.cells, arguments.cells_run or arguments.run)
    arguments.out.write_text("\n".join(text))


if __name__ == "__main__":
    main()
