import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import cli  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "dorq_q_cal"
CORNERS = ("slow", "fast")
AGREE_NS = 1e-3

# worst slack of each corner, on the final database with the final report's parasitics
SCENES = """\
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
foreach scene $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $scene -format full_clock_expanded -digits 4
  puts "scene_slack $scene [worst_slack -max -scene $scene] [worst_slack -min -scene $scene]"
}
"""
SCENE_LINE = re.compile(r"^scene_slack (\S+) (\S+) (\S+)$", re.M)


def folder():
    if os.environ.get("SIGNOFF_DIR"):
        place = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        place = ROOT / "build" / "work_flow" / "run"
    if place.exists():
        shutil.rmtree(place)
    place.mkdir(parents=True)
    return place


def make(place, log, *targets):
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", "NUM_CORES=2", *targets]
    with open(place / log, "w") as out:
        done = subprocess.run(command, cwd=place, stdout=out, stderr=subprocess.STDOUT)
    text = (place / log).read_text(errors="replace")
    if done.returncode:
        tail = "\n".join(text.splitlines()[-30:])
        cli.fail(f"{' '.join(command)} failed with status {done.returncode}, see {place / log}\n{tail}")
    return text


def number(metrics, key, source):
    if key not in metrics:
        cli.fail(f"{source} has no {key}")
    try:
        return float(metrics[key])
    except (TypeError, ValueError):
        cli.fail(f"{source}: {key} is not a number: {metrics[key]!r}")


def report(place, name):
    found = sorted(place.glob(f"logs/*/{DESIGN}/*/{name}"))
    if len(found) != 1:
        cli.fail(f"expected one {name} under {place / 'logs'}, found {len(found)}")
    try:
        return json.loads(found[0].read_text()), found[0]
    except json.JSONDecodeError as error:
        cli.fail(f"{found[0]}: {error}")


def timed(value, what):
    # OpenSTA gives a huge slack where nothing is constrained
    try:
        slack = float(value)
    except ValueError:
        cli.fail(f"{what}: not a number: {value!r}")
    if not abs(slack) < 1e3:
        cli.fail(f"{what}: no constrained path (slack {value})")
    return slack


def main():
    if not os.environ.get("FLOW_HOME"):
        cli.fail("FLOW_HOME is not set")
    place = folder()

    make(place, "flow.log", "finish")

    final, final_path = report(place, "6_report.json")
    route, route_path = report(place, "5_2_route.json")
    setup = number(final, "finish__timing__setup__ws", final_path)
    hold = number(final, "finish__timing__hold__ws", final_path)
    violations = number(route, "detailedroute__route__drc_errors", route_path)
    cells = number(final, "finish__design__instance__count__stdcell", final_path)
    cell_area = number(final, "finish__design__instance__area__stdcell", final_path)
    die_area = number(final, "finish__design__die__area", final_path)

    # per-corner slack
    script = place / "scenes.tcl"
    script.write_text(SCENES)
    text = make(place, "scenes.log", "run", f"RUN_SCRIPT={script}")
    scenes = {}
    for corner, late, early in SCENE_LINE.findall(text):
        if corner in scenes:
            cli.fail(f"corner {corner} reported twice in {place / 'scenes.log'}")
        scenes[corner] = (timed(late, f"setup at {corner}"), timed(early, f"hold at {corner}"))
    if sorted(scenes) != sorted(CORNERS):
        cli.fail(f"{place / 'scenes.log'} gives corners {sorted(scenes)}, not {list(CORNERS)}")

    # the final report's worst slack must be the worse of the two corners
    for what, total, side in (("setup", setup, 0), ("hold", hold, 1)):
        worst = min(scenes[corner][side] for corner in CORNERS)
        if abs(worst - total) > AGREE_NS:
            cli.fail(f"worst {what} slack {total} ns in {final_path} is not the worse corner's {worst} ns")

    figures = [("slack_ns", min(setup, hold, *(min(pair) for pair in scenes.values()))),
               ("violations", violations),
               ("setup_slack_ns", setup),
               ("hold_slack_ns", hold)]
    for corner in CORNERS:
        figures += [(f"setup_slack_{corner}_ns", scenes[corner][0]),
                    (f"hold_slack_{corner}_ns", scenes[corner][1])]
    figures += [("cells", cells), ("cell_area_um2", cell_area), ("die_area_um2", die_area)]
    cli.figures(figures)


if __name__ == "__main__":
    main()
