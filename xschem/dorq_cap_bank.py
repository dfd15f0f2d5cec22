#!/usr/bin/env python3
from sheet import Sheet

UNIT_MIM = 8.8
SWITCH_WIDTH = 45
SWITCH_FINGERS = 9
FIXED_WIDTH = 20.0
FIXED_LENGTH = 10.6
MOS_WIDTH = 190
MOS_LENGTH = 0.5
MOS_FINGERS = 38
HOLD_P_WIDTH = 1
HOLD_N_WIDTH = 0.5
LOGIC_LENGTH = 0.15
BIAS_WIDTH = 0.35
BIAS_LENGTH = 50
BITS = 4
PITCH = 160
ROW = 500
FIRST = 520


def fixed(sheet):
    sheet.text(-880, -160, "code-0 capacitance, re-centred on the extracted tank", 0.3)
    sheet.text(-880, -130, f"two {FIXED_WIDTH:g} x {FIXED_LENGTH:g} um halves, 0.87 pF at tt, "
               "plates alternated for symmetry")
    for name, x, nets in (("Cfix_a", -840, ("out_p", "out_n")), ("Cfix_b", -700, ("out_n", "out_p"))):
        sheet.mim(name, x, 0, FIXED_WIDTH, FIXED_LENGTH)
        sheet.label(x, -30, nets[0])
        sheet.label(x, 30, nets[1])

    sheet.text(-880, 120, "MOS share of the code-0 capacitance", 0.3)
    sheet.text(-880, 145, f"{MOS_WIDTH} x {MOS_LENGTH} um per side, 0.8 pF each in inversion: "
               "it does not follow the MIM corner, so the band edges spread less")
    for column, side in enumerate("pn"):
        x = -820 + 160 * column
        sheet.mos("nfet_01v8", f"Mcap_{side}", x, 240, MOS_WIDTH, MOS_LENGTH, MOS_FINGERS)
        sheet.label(x - 20, 240, f"out_{side}", right=False)
        sheet.wire((x + 20, 210), (x + 20, 240), (x + 20, 270), net="vss")
        sheet.label(x + 20, 270, "vss")


def bit_slices(sheet, bit):
    y = ROW * bit
    units = 2 ** bit
    xs = [FIRST + PITCH * unit for unit in range(units)]
    last = xs[-1]
    sheet.text(60, y - 160, f"bit {bit}", 0.4)
    sheet.text(160, y - 155, f"{units} x {UNIT_MIM} x {UNIT_MIM} um per side, "
               f"{units} x {SWITCH_WIDTH} um switch ({units * SWITCH_WIDTH} um)", 0.3)

    # hold inverter
    sheet.pin(-40, y + 110, f"bank{bit}", "in")
    sheet.wire((-40, y + 110), (60, y + 110), net=f"bank{bit}")
    sheet.wire((60, y + 110), (60, y + 30), (80, y + 30), net=f"bank{bit}")
    sheet.wire((60, y + 110), (60, y + 190), (80, y + 190), net=f"bank{bit}")
    sheet.mos("pfet_01v8", f"Mpinv{bit}", 100, y + 30, HOLD_P_WIDTH, LOGIC_LENGTH, 1)
    sheet.label(120, y, "vdd")
    sheet.label(120, y + 30, "vdd")
    sheet.mos("nfet_01v8", f"Mninv{bit}", 100, y + 190, HOLD_N_WIDTH, LOGIC_LENGTH, 1)
    sheet.label(120, y + 190, "vss")
    sheet.label(120, y + 220, "vss")
    sheet.wire((120, y + 60), (120, y + 110), (120, y + 160), net=f"bias{bit}")
    sheet.wire((120, y + 110), (250, y + 110), net=f"bias{bit}")
    sheet.name(250, y + 110, f"bias{bit}")
    sheet.wire((250, y + 110), (250, y + 60), (300, y + 60), net=f"bias{bit}")
    sheet.wire((250, y + 110), (250, y + 220), (300, y + 220), net=f"bias{bit}")

    # bias resistors to the switch nodes
    sheet.res(f"Ra{bit}", 300, y + 30, BIAS_WIDTH, BIAS_LENGTH)
    sheet.label(280, y + 30, "vss", right=False)
    sheet.res(f"Rb{bit}", 300, y + 190, BIAS_WIDTH, BIAS_LENGTH)
    sheet.label(280, y + 190, "vss", right=False)
    sheet.wire((300, y), (300, y - 15), (450, y - 15), (450, y + 55), net=f"a{bit}")
    sheet.wire((300, y + 160), (300, y + 140), (450, y + 140), (450, y + 165), net=f"b{bit}")

    # unit slices: MIM, switch, MIM
    for unit, x in enumerate(xs):
        sheet.mim(f"Cp{bit}_{unit}", x, y, UNIT_MIM, UNIT_MIM, turned=True)
        sheet.mos("nfet_01v8", f"Msw{bit}_{unit}", x - 20, y + 110, SWITCH_WIDTH, LOGIC_LENGTH, SWITCH_FINGERS)
        sheet.mim(f"Cn{bit}_{unit}", x, y + 220, UNIT_MIM, UNIT_MIM)
        sheet.label(x, y + 110, "vss")
        sheet.wire((x, y - 30), (x, y - 60), net="out_p")
        sheet.wire((x, y + 30), (x, y + 55), (x, y + 80), net=f"a{bit}")
        sheet.wire((x, y + 140), (x, y + 165), (x, y + 190), net=f"b{bit}")
        sheet.wire((x, y + 250), (x, y + 280), net="out_n")
        sheet.wire((x - 40, y + 110), (x - 40, y + 125), net=f"bank{bit}")
    sheet.bus(y + 55, [450] + xs, net=f"a{bit}")
    sheet.name(450, y + 55, f"a{bit}")
    sheet.bus(y + 165, [450] + xs, net=f"b{bit}")
    sheet.name(450, y + 165, f"b{bit}")
    sheet.bus(y + 125, [x - 40 for x in xs], net=f"bank{bit}")
    sheet.label(FIRST - 40, y + 125, f"bank{bit}", right=False)
    sheet.bus(y - 60, xs + [last + 80], net="out_p")
    sheet.label(last + 80, y - 60, "out_p")
    sheet.bus(y + 280, xs + [last + 80], net="out_n")
    sheet.label(last + 80, y + 280, "out_n")


def notes(sheet):
    sheet.text(60, 295, f"inverters {HOLD_P_WIDTH:g} um / {HOLD_N_WIDTH:g} um: they only hold a and b", 0.3)
    sheet.text(60, 325, f"res_high_po {BIAS_WIDTH} x {BIAS_LENGTH} um, about 50 kohm: "
               "bank Q at code 0 stays near 600", 0.3)
    top = BITS - 1
    lines = [
        f"{UNIT_MIM} um unit MIM: 71 fF differential step at tt with the schematic's off-capacitance, "
        "less once extracted",
        "every bit repeats the same unit MIM and switch, so the edge terms scale with the weight too",
        f"{SWITCH_WIDTH} um unit switch, nf {SWITCH_FINGERS}: {2 ** top * SWITCH_WIDTH} um in bit {top} "
        "gives Q about 29 at ss_hot (Ron*W 1.15 kohm um there)",
        "odd nf gives a and b the same junction area",
        "met3 plates (c1) face out_p/out_n to keep plate parasitics off a and b",
    ]
    for index, line in enumerate(lines):
        sheet.text(FIRST, ROW * top + 330 + 30 * index, line, 0.3)


if __name__ == "__main__":
    sheet = Sheet("dorq_cap_bank", "typed out by xschem/dorq_cap_bank.py, not to be edited by hand")
    for net, direction, y in (("out_p", "inout", -260), ("out_n", "inout", -230),
                              ("vdd", "inout", -200), ("vss", "inout", -170)):
        sheet.pin(-860, y, net, direction)
    fixed(sheet)
    for bit in range(BITS):
        bit_slices(sheet, bit)
    notes(sheet)
    sheet.write()
