#!/usr/bin/env python3
from sheet import Sheet

UNIT_FINGERS = 23
UNIT_FINGER = 2
UNIT_LENGTH = 1
SWITCH_FINGER = 9
SWITCH_LENGTH = 0.15
LOGIC_WIDTH = 0.35
RES_LENGTH = 250
INVERT_WIDTH = 1
GATE_LENGTH = 0.5
PASS_WIDTH = 4
PULLDOWN_WIDTH = 1
HOLD_SIDE = 25
PITCH = 160
BITS = 4


def array(sheet):
    unit_width = UNIT_FINGER * UNIT_FINGERS
    gates, grounds = [], []
    x = 0
    for bit in range(BITS):
        units = 2 ** bit
        sheet.mos("nfet_01v8", f"Mswitch{bit}", x, -250, SWITCH_FINGER * units, SWITCH_LENGTH, units)
        sheet.pin(x - 80, -250, f"q{bit}", "in")
        sheet.wire((x - 80, -250), (x - 20, -250), net=f"q{bit}")
        sheet.label(x + 20, -250, "vss")
        sheet.wire((x + 20, -280), (x + 20, -340), net=f"tail{bit}")
        sheet.pin(x + 20, -340, f"tail{bit}", "inout", turn=3)
        sheet.wire((x + 20, -220), (x + 20, -80), net=f"sink{bit}")
        drains = []
        for unit in range(units):
            xs = x + PITCH * unit
            sheet.mos("nfet_01v8", f"Msink{bit}_{unit}", xs, 0, unit_width, UNIT_LENGTH, UNIT_FINGERS)
            sheet.label(xs + 20, 0, "vss")
            sheet.wire((xs + 20, -30), (xs + 20, -80), net=f"sink{bit}")
            sheet.wire((xs - 20, 0), (xs - 20, 60), net="sink_gate")
            sheet.wire((xs + 20, 30), (xs + 20, 100), net="vss")
            drains.append(xs + 20)
            gates.append(xs - 20)
            grounds.append(xs + 20)
        sheet.bus(-80, drains, net=f"sink{bit}")
        sheet.name(x + 20, -80, f"sink{bit}")
        sheet.text(x - 40, -400, f"bit {bit}", 0.3)
        x += PITCH * units + 120

    right = x
    sheet.bus(60, gates + [right], net="sink_gate")
    sheet.label(right, 60, "sink_gate")
    sheet.bus(100, grounds + [right], net="vss")
    sheet.pin(right, 100, "vss", "inout")

    sheet.text(0, -480, f"switch {SWITCH_FINGER} um per unit, L {SWITCH_LENGTH} um: the same drop in every bit")
    sheet.text(0, 150, f"unit {UNIT_FINGERS} x {UNIT_FINGER} um, L {UNIT_LENGTH} um: {UNIT_FINGERS}/5 of the "
               f"reference diode, 230 uA at 27 C, saturated with its switch down to a 0.45 V tail")


def mode_logic(sheet):
    y = 500
    sheet.text(0, y - 180, "mode", 0.3)
    sheet.pin(-200, y - 60, "mode", "in")
    sheet.wire((-200, y - 60), (0, y - 60), (0, y - 30), net="mode")
    sheet.res("Rmode", 0, y, LOGIC_WIDTH, RES_LENGTH)
    sheet.label(0, y + 30, "vss")
    sheet.label(-20, y, "vss", right=False)
    sheet.text(40, y + 40, "about 250 kohm: an open pin reads as wide")

    sheet.mos("nfet_01v8", "Minvert", 600, y, INVERT_WIDTH, GATE_LENGTH, 1)
    sheet.label(580, y, "mode", right=False)
    sheet.label(620, y, "vss")
    sheet.label(620, y + 30, "vss")
    sheet.res("Rinvert", 620, y - 250, LOGIC_WIDTH, RES_LENGTH)
    sheet.pin(620, y - 340, "vdd", "inout", turn=3)
    sheet.wire((620, y - 340), (620, y - 280), net="vdd")
    sheet.label(600, y - 250, "vss", right=False)
    sheet.wire((620, y - 220), (620, y - 120), (620, y - 30), net="mode_b")
    sheet.wire((620, y - 120), (860, y - 120), (860, y), (880, y), net="mode_b")
    sheet.name(620, y - 120, "mode_b")
    sheet.text(660, y + 40, f"W {INVERT_WIDTH} um, L {GATE_LENGTH} um with a resistor load, so the DAC\n"
               "has no pfet. It draws about 7 uA while mode is high.")

    sheet.mos("nfet_01v8", "Mpulldown", 900, y, PULLDOWN_WIDTH, GATE_LENGTH, 1)
    sheet.label(920, y - 30, "sink_gate")
    sheet.label(920, y, "vss")
    sheet.label(920, y + 30, "vss")
    sheet.text(940, y + 80, f"W {PULLDOWN_WIDTH} um, L {GATE_LENGTH} um: grounds the sink gate line\n"
               "in wide mode, with little leakage")

    sheet.mos("nfet_01v8", "Mpass", 1300, y, PASS_WIDTH, SWITCH_LENGTH, 1)
    sheet.pin(1320, y - 120, "dac_ref", "in", turn=1)
    sheet.wire((1320, y - 120), (1320, y - 30), net="dac_ref")
    sheet.label(1280, y, "mode", right=False)
    sheet.label(1320, y, "vss")
    sheet.label(1320, y + 30, "sink_gate")
    sheet.text(1360, y - 80, f"W {PASS_WIDTH} um, L {SWITCH_LENGTH} um: about 4 kohm at ss, -40 C, 1.71 V,\n"
               "where dac_ref leaves it little overdrive")

    sheet.mim("Cgate", 1800, y, HOLD_SIDE, HOLD_SIDE)
    sheet.label(1800, y - 30, "sink_gate")
    sheet.label(1800, y + 30, "vss")
    sheet.text(1840, y + 40, f"{HOLD_SIDE} x {HOLD_SIDE} um: holds the sink gate line\nagainst the tail swing at 4.8 GHz")


if __name__ == "__main__":
    sheet = Sheet("dorq_tail_dac", "typed out by xschem/dorq_tail_dac.py, not to be edited by hand")
    array(sheet)
    mode_logic(sheet)
    sheet.write()
