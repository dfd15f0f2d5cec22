import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import cli  # noqa: E402

RTL = ROOT / "rtl" / "dorq_q_cal.sv"
BENCH = ROOT / "tests" / "loop" / "dorq_q_cal_tb.sv"
RESET = ROOT / "tests" / "loop" / "dorq_q_cal_reset.sv"
TOOLS = ("iverilog", "vvp", "yosys", "yosys-config")

# checks and samples the benches make with their own seed and clock counts
CHECKS = 696448
RESET_SAMPLES = 7748


def run(command, log, work):
    done = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (work / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        cli.fail(f"{command[0]} failed (exit {done.returncode}), see {work / log}")
    return done.stdout


def simulate(name, sources, work):
    (work / f"{name}.vvp").unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", f"{name}.vvp", *map(str, sources)], f"{name}_compile.log", work)
    return run(["vvp", "-n", f"{name}.vvp"], f"{name}.log", work)


def count(text, name, finish, source):
    if finish not in text.splitlines():
        cli.fail(f"{source}: no '{finish}' line")
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(found) != 1:
        cli.fail(f"{source}: no single '{name} = N' line")
    return int(found[0])


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        cli.fail(f"missing tools: {', '.join(missing)}")
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # self-checking bench on the RTL
    text = simulate("loop_bench", [RTL, BENCH], work)
    failures = count(text, "failures", "loop bench finished", "loop bench")
    checks = count(text, "checks", "loop bench finished", "loop bench")
    passed_over = count(text, "passed_over", "loop bench finished", "loop bench")
    if checks < CHECKS:
        cli.fail(f"loop bench made {checks} checks, fewer than {CHECKS}")

    # generic gate-level netlist
    gates = work / "dorq_q_cal_gates.v"
    gates.unlink(missing_ok=True)
    run(["yosys", "-p", f"read_slang {RTL}; synth -top dorq_q_cal; write_verilog -noexpr -noattr {gates}"],
        "synth.log", work)
    library = Path(run(["yosys-config", "--datdir"], "datdir.log", work).strip())
    cells = [library / "simcells.v", library / "simlib.v"]

    # reset test on the RTL and on the netlist
    unknown = 0
    for name, sources in (("reset_rtl", [RTL]), ("reset_gates", [gates, *cells])):
        text = simulate(name, [*sources, RESET], work)
        samples = count(text, "reset_samples", "reset test finished", name)
        if samples != RESET_SAMPLES:
            cli.fail(f"{name}: {samples} samples, not {RESET_SAMPLES}")
        unknown += count(text, "reset_unknown", "reset test finished", name)

    cli.figures([("failures", failures), ("reset_unknown", unknown), ("checks", checks), ("passed_over", passed_over)])


if __name__ == "__main__":
    main()
