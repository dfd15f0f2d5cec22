import os
import subprocess

import lna
from measure import cli

RTL = lna.ROOT / "rtl" / "dorq_q_cal.sv"
OSDI = [lna.ROOT / "build" / "model" / f"{name}.osdi" for name in ("dorq_tank_lna", "dorq_replica_detector")]

# reset, then 16 codes of 256 clocks of 10 ns, the loop's own settle count
RESET_END = 20e-9
SEARCH_END = RESET_END + 16 * 256 * 10e-9 + 200e-9
STEP = 20e-12
SAVED = 1e-9

# seeded noise of about the tank's own thermal current, so that the replica can start
NOISE_SIGMA = 1.4e-6


def compile_loop():
    """The loop compiled for Icarus under d_cosim, with the timescale that d_cosim needs."""
    place = lna.folder().resolve()
    (place / "timescale.v").write_text("`timescale 1ns / 1ps\n")
    image = place / "dorq_q_cal"
    image.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(place / "timescale.v"), str(RTL)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not image.exists():
        cli.fail(f"iverilog failed on {RTL.name}: {done.stderr.strip()}")
    return image


def deck(name, card, bank, image):
    """Replica tank at `bank` with the loop in Icarus setting its q code over pins q0 to q3."""
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    bits = [f"Vbank{bit} bank{bit} 0 {{vdd*{bank >> bit & 1}}}" for bit in range(4)]
    lines = [f"* power-up loop against the model replica, bank code {bank}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             card,
             ".model detector dorq_replica_detector amplitude=50m tau=5n",
             "Vdd vdd 0 {vdd}",
             *bits,
             "Rrf_p rf_p 0 50",
             "Rrf_n rf_n 0 50",
             "Nreplica rf_p rf_n out_p out_n bank0 bank1 bank2 bank3 q0 q1 q2 q3 replica_en vdd 0 dorq_model",
             f"Inoise out_n out_p dc 0 trrandom(2 {STEP:g} 0 {NOISE_SIGMA:g} 0)",
             # without a DC path besides the model's coil branches the run stopped on a singular matrix
             # at out_n at the code step of 5.15 us; 1 Mohm is nothing against the tank's few hundred ohm
             "Rhold_p out_p vdd 1meg",
             "Rhold_n out_n vdd 1meg",
             "Ndetector out_p out_n flag vdd 0 detector",
             "",
             "* clock, reset and flag into the loop; its code bus and replica_en out to the replica's pins",
             "Aclock 0 clk clock",
             ".model clock d_osc cntl_array=[-1 1] freq_array=[100meg 100meg]",
             f"Vreset reset_level 0 pwl(0 0 {RESET_END:g} 0 {RESET_END + 100e-12:g} {{vdd}})",
             "Vcal_start cal_start_level 0 0",
             "Ainputs [reset_level cal_start_level flag] [rst_n cal_start osc] to_logic",
             ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
             "Aloop [clk rst_n cal_start osc] [code3 code2 code1 code0 done no_onset enable] loop",
             f'.model loop d_cosim simulation="ivlng" sim_args=["{image}"]',
             "Aoutputs [code3 code2 code1 code0 done no_onset enable] [q3 q2 q1 q0 done_level no_onset_level replica_en] to_level",
             ".model to_level dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)",
             # steps of 20 ps at most, saved every 1 ns
             f".options seed={seed} interp",
             ".control",
             *[f"pre_osdi {path}" for path in OSDI],
             f"tran {SAVED:g} {SEARCH_END:g} 0 {STEP:g}",
             f"write {name}.raw v(q0) v(q1) v(q2) v(q3) v(done_level) v(no_onset_level) v(flag)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def held_code(name):
    """Code on the replica's q pins at the end of the search, or a failure when the loop is not done."""
    plot = lna.read(f"{name}.raw")
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    level = {signal: plot.get(f"v({signal})")[-1] > supply / 2 for signal in ("q0", "q1", "q2", "q3", "done_level", "no_onset_level")}
    if not level["done_level"]:
        cli.fail(f"{name}: the loop was not done at {SEARCH_END:g} s")
    return sum(level[f"q{bit}"] << bit for bit in range(4)), int(level["no_onset_level"])
