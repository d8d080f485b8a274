#!/usr/bin/env python3
# =============================================================================
# generate_cdac.py  writes the capacitive DAC schematic and symbol
# =============================================================================
"""Types out xschem/cdac.sch and xschem/cdac.sym.

Every capacitor of the array is built from unit devices, one instance each,
so each unit keeps its own mismatch draw and the kit's edge term (the MIM
model widens W and L by a dw that moves with the corner) scales with the
weight. With one device a weight the mid-scale step falls to -1.1 LSB at
cap high.

Run from the project root or from xschem/: python3 xschem/generate_cdac.py
"""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent

# -----------------------------------------------------------------------------
# Array
# -----------------------------------------------------------------------------
BITS         = 10
UNIT_UM      = 2.5
TOP_WIRE_FF  = 250
LINE_WIRE_FF = 40

# Pre-drivers between the gating cells and the driver gates, by bit. Bits
# absent here drive the gates straight from the nand3/nor3 outputs.
PREDRIVER = {
    9: ("buf_4", "buf_2"),
    8: ("buf_4", "buf_2"),
    7: ("buf_2", "buf_1"),
}

PORTS = (
    [("vdd", "iopin"), ("vss", "iopin"), ("vinp", "iopin"), ("vinn", "iopin"),
     ("vrefp", "iopin"), ("vrefn", "iopin"), ("topp", "iopin"), ("topn", "iopin"),
     ("sample", "ipin"), ("sampleb", "ipin")]
    + [(f"bit{i}", "ipin") for i in reversed(range(BITS))]
)

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Sheet:
    """Collects schematic objects and numbers the labels."""

    def __init__(self):
        self.lines = []
        self.labels = 0

    def add(self, text):
        self.lines.append(text)

    def text(self, body, x, y, size=0.2):
        self.add(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.add(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def cell(self, kind, name, x, y, pins):
        """A kit standard cell, pins mapping pin name to net."""
        offsets = {
            "A": (-60, -40), "B": (-60, 0), "C": (-60, 40), "Y": (60, 0),
        } if kind.startswith(("nand3", "nor3")) else {
            "A": (-40, 0), "X": (40, 0), "Y": (40, 0),
        }
        self.add(f"C {{sky130_stdcells/{kind}.sym}} {x} {y} 0 0 "
                 f"{{name={name} VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }}")
        for pin, net in pins.items():
            dx, dy = offsets[pin]
            self.label(x + dx, y + dy, net, flip=1 if dx > 0 else 0)

    def wire_load(self, name, x, y, net, value_ff, note):
        self.add(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} value={value_ff}f}}")
        self.label(x, y - 30, net, flip=1)
        self.label(x, y + 30, "vss", flip=1)
        self.text(note, x + 30, y + 40)


# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------
def schematic():
    sheet = Sheet()
    sheet.text("=====================================================================\n"
               "cdac.sch  binary MIM DAC with input gates and drivers\n"
               "=====================================================================\n"
               "Typed out by generate_cdac.py, which is the file to edit.",
               -40, -520, 0.3)

    # ports
    for index, (name, kind) in enumerate(PORTS):
        sheet.add(f"C {{{kind}.sym}} {-20 + 160 * (index // 10)} {-380 + 30 * (index % 10)} 0 0 "
                  f"{{name=p{index + 1} lab={name}}}")

    # sample and enable buffers
    sheet.text("Input gate and driver enables", 500, -420, 0.3)
    sheet.cell("buf_2", "x_sample", 560, -340, {"A": "sample", "X": "sample_buffered"})
    sheet.cell("buf_8", "x_pass", 700, -340, {"A": "sample_buffered", "X": "pass"})
    sheet.cell("inv_2", "x_sample_inverted", 560, -260, {"A": "sample_buffered", "Y": "sample_inverted"})
    sheet.cell("buf_16", "x_passb", 700, -260, {"A": "sample_inverted", "X": "passb"})
    sheet.text("pass drives 125 um of native gate,\n"
               "passb 247 um of lvt pfet gate", 800, -360)
    sheet.cell("buf_4", "x_enable", 560, -180, {"A": "sampleb", "X": "enable"})
    sheet.cell("inv_4", "x_enable_inverted", 700, -180, {"A": "enable", "Y": "enable_b"})
    sheet.text("enable and enable_b each drive\n20 gating inputs and a dummy driver", 800, -200)
    sheet.wire_load("cwire_pass", 1150, -300, "pass", LINE_WIRE_FF,
                    "gate line along both arrays,\n400 um at 0.1 fF/um")
    sheet.wire_load("cwire_passb", 1350, -300, "passb", LINE_WIRE_FF, "as pass")
    sheet.wire_load("cwire_enable", 1550, -300, "enable", LINE_WIRE_FF, "as pass")
    sheet.wire_load("cwire_enable_b", 1750, -300, "enable_b", LINE_WIRE_FF, "as pass")

    # top plates
    sheet.wire_load("cwire_topp", 1950, -300, "topp", TOP_WIRE_FF,
                    "capm grid over 1024 units\n(about 3 mm of metal4 at\n0.07 fF/um) and the feed\nto the comparator")
    sheet.wire_load("cwire_topn", 2150, -300, "topn", TOP_WIRE_FF, "as topp")

    # bit buffers and per-plate gating
    sheet.text("Bit buffers and plate gating. Each plate's drivers turn on from the\n"
               "delayed copy of its bit and off from the direct one, which keeps\n"
               "the pfet and nfet of a driver from conducting together.",
               500, -20, 0.25)
    for row, bit in enumerate(reversed(range(BITS))):
        y = 120 + 260 * row
        sheet.text(f"bit {bit}, {2 ** bit} units", 440, y - 80, 0.25)
        sheet.cell("inv_1", f"x_inverted{bit}", 520, y, {"A": f"bit{bit}", "Y": f"bit{bit}_inverted"})
        sheet.cell("inv_1", f"x_true{bit}", 640, y, {"A": f"bit{bit}_inverted", "Y": f"bit{bit}_true"})
        sheet.cell("inv_1", f"x_inverted_delayed{bit}", 520, y + 100,
                   {"A": f"bit{bit}_true", "Y": f"bit{bit}_inverted_delayed"})
        sheet.cell("inv_1", f"x_true_delayed{bit}", 640, y + 100,
                   {"A": f"bit{bit}_inverted_delayed", "Y": f"bit{bit}_true_delayed"})
        for column, (side, level) in enumerate((("p", "true"), ("n", "inverted"))):
            x = 880 + 900 * column
            first, second = f"bit{bit}_{level}", f"bit{bit}_{level}_delayed"
            pnet, nnet = f"pdrive_{side}{bit}", f"ndrive_{side}{bit}"
            pcore, ncore = (f"pgate_{side}{bit}", f"ngate_{side}{bit}") if bit in PREDRIVER else (pnet, nnet)
            sheet.cell("nand3_1", f"x_pgate_{side}{bit}", x, y, {"A": first, "B": second, "C": "enable", "Y": pcore})
            sheet.cell("nor3_1", f"x_ngate_{side}{bit}", x, y + 120, {"A": first, "B": second, "C": "enable_b", "Y": ncore})
            if bit in PREDRIVER:
                pbuf, nbuf = PREDRIVER[bit]
                sheet.cell(pbuf, f"x_pdrive_{side}{bit}", x + 160, y, {"A": pcore, "X": pnet})
                sheet.cell(nbuf, f"x_ndrive_{side}{bit}", x + 160, y + 120, {"A": ncore, "X": nnet})
                sheet.text(f"pre-drivers for the\n{0.25 * 2 ** bit:g} um pfet and\n{0.05 * 2 ** bit:g} um nfet gates",
                           x + 100, y + 170)
            place_slice(sheet, f"x_slice_{side}{bit}", x + 420, y + 60, side, f"plate_{side}{bit}", pnet, nnet, 2 ** bit)

    # dummy plates: p on vrefn, n on vrefp while the drivers are on
    y = 120 + 260 * BITS
    sheet.text("dummy units: p side held on vrefn, n side on vrefp, while enabled", 440, y - 80, 0.25)
    place_slice(sheet, "x_slice_pdummy", 1300, y + 60, "p", "plate_pdummy", "vdd", "enable", 1)
    place_slice(sheet, "x_slice_ndummy", 2200, y + 60, "n", "plate_ndummy", "enable_b", "vss", 1)

    # unit capacitor arrays
    capacitor_x = 2700
    sheet.text("Unit arrays: cap_mim_m3_1 2.5 x 2.5 um, 14.05 fF at tt, one device each.\n"
               "c0 (capm) on the top plate, c1 (metal3) on the driven plate.",
               capacitor_x, -120, 0.3)
    row = 0
    for side in ("p", "n"):
        for bit in list(reversed(range(BITS))) + ["dummy"]:
            count = 1 if bit == "dummy" else 2 ** bit
            plate = f"plate_{side}{bit}"
            sheet.text(f"{plate}, {count} units", capacitor_x, 40 + 120 * row - 70)
            for unit in range(count):
                x = capacitor_x + 40 * (unit % 64)
                y = 40 + 120 * (row + unit // 64)
                sheet.add(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                          f"{{name=C{side}{bit}_{unit} model=cap_mim_m3_1 W={UNIT_UM} L={UNIT_UM} MF=1 spiceprefix=X}}")
                sheet.label(x, y - 30, f"top{side}", flip=1)
                sheet.label(x, y + 30, plate, flip=1)
            row += (count + 63) // 64
    return HEADER + "\n".join(sheet.lines) + "\n"


def place_slice(sheet, name, x, y, side, plate, pdrive, ndrive, units):
    """One plate's input gate and driver, and its size note."""
    sheet.add(f"C {{cdac_slice.sym}} {x} {y} 0 0 {{name={name} units={units}}}")
    pins = {
        (0, -100): "vdd", (0, 100): "vss", (-80, -60): f"vin{side}", (80, 0): plate,
        (-80, -40): "vrefp", (-80, -20): "vrefn", (-80, 0): "pass", (-80, 20): "passb",
        (-80, 40): pdrive, (-80, 60): ndrive,
    }
    for (dx, dy), net in pins.items():
        sheet.label(x + dx, y + dy, net, flip=1 if dx > 0 else 0)


# -----------------------------------------------------------------------------
# Symbol
# -----------------------------------------------------------------------------
def symbol():
    left = [name for name, _ in PORTS if name not in ("vdd", "vss", "topp", "topn")]
    lines = ["v {xschem version=3.4.7 file_version=1.2}",
             "G {type=subcircuit",
             'format="@name @pinlist @symname"',
             'template="name=x1"',
             "}", "V {}", "S {}", "E {}"]
    height = 20 * len(left) + 20
    lines += [f"L 4 -80 -20 80 -20 {{}}", f"L 4 80 -20 80 {height} {{}}",
              f"L 4 80 {height} -80 {height} {{}}", f"L 4 -80 {height} -80 -20 {{}}"]
    places = {"vdd": (0, -40), "vss": (0, height + 20), "topp": (100, 40), "topn": (100, 80)}
    for index, name in enumerate(left):
        places[name] = (-100, 20 * index)
    for name, kind in PORTS:
        x, y = places[name]
        direction = "in" if kind == "ipin" else "inout"
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        if x == -100:
            lines.append(f"L 4 -100 {y} -80 {y} {{}}")
            lines.append(f"T {{{name}}} -75 {y - 5} 0 0 0.15 0.15 {{}}")
        elif x == 100:
            lines.append(f"L 4 80 {y} 100 {y} {{}}")
            lines.append(f"T {{{name}}} 45 {y - 5} 0 0 0.15 0.15 {{}}")
        else:
            lines.append(f"L 4 0 {y} 0 {y + (20 if y < 0 else -20)} {{}}")
    lines.append("T {@symname} -40 -15 0 0 0.25 0.25 {}")
    lines.append("T {@name} 5 -40 0 0 0.2 0.2 {}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "cdac.sch").write_text(schematic())
    (HERE / "cdac.sym").write_text(symbol())
