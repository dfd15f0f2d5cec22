from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
PIN_SYMBOLS = {"in": "ipin", "out": "opin", "inout": "iopin"}

# junction expressions from the kit symbol template
MOS_JUNCTIONS = """ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""


class Sheet:
    """An xschem schematic typed out device by device, joined by wires.

    Pin offsets follow the kit's symbols: a MOS has its drain (nfet) or
    source (pfet) at (20, -30), gate at (-20, 0), body at (20, 0) and the
    other diffusion at (20, 30); resistors and MIMs have their ends at
    (0, -30) and (0, 30). xschem joins wires only at their ends, so every
    junction must end a segment.
    """

    def __init__(self, cell, notice):
        self.cell = cell
        self.lines = list(HEADER)
        self.names = 0
        self.text(0, -80, notice, 0.3)

    def text(self, x, y, body, size=0.2):
        body = body.replace("{", "\\{").replace("}", "\\}")
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, *points, net=""):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def bus(self, y, xs, net=""):
        """A horizontal wire at y, cut at every x in xs."""
        xs = sorted(set(xs))
        self.wire(*[(x, y) for x in xs], net=net)

    def pin(self, x, y, net, direction, turn=0):
        self.names += 1
        self.lines.append(f"C {{devices/{PIN_SYMBOLS[direction]}.sym}} {x} {y} {turn} 0 "
                          f"{{name=p{self.names} lab={net}}}")

    def label(self, x, y, net, right=True):
        self.names += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {'2' if right else '0'} 0 "
                          f"{{name=l{self.names} sig_type=std_logic lab={net}}}")

    def name(self, x, y, net):
        """Name a net where a wire ends."""
        self.names += 1
        self.lines.append(f"C {{devices/lab_wire.sym}} {x} {y} 0 0 "
                          f"{{name=l{self.names} sig_type=std_logic lab={net}}}")

    def mos(self, model, name, x, y, width, length, fingers, flip=False):
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 {int(flip)} {{name={name}\n"
                          f"W={width}\nL={length}\nnf={fingers}\nmult=1\n{MOS_JUNCTIONS}\n"
                          f"model={model}\nspiceprefix=X\n}}")

    def mim(self, name, x, y, width, length, turned=False):
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} {2 if turned else 0} 0 "
                          f"{{name={name} model=cap_mim_m3_1 W={width} L={length} MF=1 spiceprefix=X}}")

    def res(self, name, x, y, width, length):
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}\n"
                          f"W={width}\nL={length}\nmodel=res_high_po\nspiceprefix=X\nmult=1}}")

    def write(self):
        (HERE / f"{self.cell}.sch").write_text("\n".join(self.lines) + "\n")
