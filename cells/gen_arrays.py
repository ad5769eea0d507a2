#!/usr/bin/env python3
import sys
from pathlib import Path

from junctions import junctions

OUT = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
HEAD = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
NOTE = "T {typed out by cells/gen_arrays.py, which holds the sizes: edit it, not this file} -900 -620 0 0 0.25 0.25 {}\n"


def num(x):
    return f"{x:.6g}"


class Sheet:
    def __init__(self):
        self.lines = []

    def label(self, x, y, net, right=False):
        flip = 1 if right else 0
        self.lines.append(f"C {{devices/lab_pin.sym}} {num(x)} {num(y)} 0 {flip} {{name=p{len(self.lines)} lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {num(x)} {num(y)} 0 0 0.3 0.3 {{}}")

    def port(self, kind, x, y, net):
        self.lines.append(f"C {{devices/{kind}.sym}} {num(x)} {num(y)} 0 0 {{name=p{len(self.lines)} lab={net}}}")

    def mos(self, kind, name, x, y, w, ng, d, g, s, b, length=0.13):
        area_s, area_d, per_s, per_d = junctions(w, ng)
        self.lines.append(
            f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {num(x)} {num(y)} 0 0 {{name={name} l={num(length)}u w={num(w)}u "
            f"ng={ng} m=1 model=sg13_lv_{kind} spiceprefix=X\n"
            f"as={num(area_s)}p ad={num(area_d)}p ps={num(per_s)}u pd={num(per_d)}u\n"
            f'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}}')
        top, bottom = (d, s) if kind == "nmos" else (s, d)
        self.label(x + 20, y - 30, top, right=True)
        self.label(x - 20, y, g)
        self.label(x + 20, y + 30, bottom, right=True)
        self.label(x + 20, y, b, right=True)

    def cmim(self, name, x, y, side, plus, minus):
        self.lines.append(
            f"C {{sg13g2_pr/cap_cmim.sym}} {num(x)} {num(y)} 0 0 {{name={name} model=cap_cmim "
            f"w={num(side)}e-6 l={num(side)}e-6 m=1 spiceprefix=X}}")
        self.label(x, y - 30, plus, right=True)
        self.label(x, y + 30, minus, right=True)

    def wire_load(self, x, y, net, farad):
        self.lines.append(
            f"C {{sg13g2_pr/cap_cpara.sym}} {num(x)} {num(y)} 0 0 {{name=Cwire_{net} model=cparasitic "
            f"C={farad} spiceprefix=X}}")
        self.label(x, y - 30, net, right=True)
        self.label(x, y + 30, "vss", right=True)

    def write(self, path):
        path.write_text(HEAD + NOTE + "\n".join(self.lines) + "\n")


def symbol(path, name, left, right):
    height = 20 * max(len(left), len(right)) + 20
    out = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}", "S {}", "E {}",
        f"L 4 -130 -20 130 -20 {{}}", f"L 4 -130 {height} 130 {height} {{}}",
        f"L 4 -130 -20 -130 {height} {{}}", f"L 4 130 -20 130 {height} {{}}",
    ]
    pins = [(pin, -150, 20 * i, direction) for i, (pin, direction) in enumerate(left)]
    pins += [(pin, 150, 20 * i, direction) for i, (pin, direction) in enumerate(right)]
    order = {pin: i for i, pin in enumerate(PORTS[name])}
    for pin, x, y, direction in sorted(pins, key=lambda p: order[p[0]]):
        edge = -130 if x < 0 else 130
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir={direction}}}")
        out.append(f"L 4 {x} {y} {edge} {y} {{}}")
        if x < 0:
            out.append(f"T {{{pin}}} -125 {y - 4} 0 0 0.2 0.2 {{}}")
        else:
            out.append(f"T {{{pin}}} 125 {y - 4} 0 1 0.2 0.2 {{}}")
    out.append(f"T {{@symname}} -60 {height + 5} 0 0 0.3 0.3 {{}}")
    out.append("T {@name} -130 -40 0 0 0.3 0.3 {}")
    path.write_text("\n".join(out) + "\n")


PORTS = {
    "meaqf_capbank": ["p", "n"] + [f"f{k}" for k in range(7, -1, -1)] + ["vdd", "vss"],
    "meaqf_ccarray": ["sp", "sn"] + [f"q{k}" for k in range(4, -1, -1)] + ["vdd", "vss"],
}

# f0 bank
CAPBANK_UNIT = 5.175        # 1.5 fF/um2 x 26.78 um2 + 0.04 fF/um x 20.7 um = 41.0 fF
CAPBANK_FIXED = 170
CAPBANK_SWITCH = {7: (24, 4), 6: (12, 2), 5: (6, 1), 4: (3, 1), 3: (1.5, 1), 2: (0.75, 1), 1: (0.5, 1), 0: (0.5, 1)}
# ron times capacitance of each bit from ac at 10 MHz, ss_cold (ss, cap_wcs, 1.08 V, 0 C)
CAPBANK_TAU = {7: 0.35, 6: 0.35, 5: 0.35, 4: 0.38, 3: 0.40, 2: 0.44, 1: 0.35, 0: 0.18}
# cc bits: the first cut's ss_cold figures scaled by switch width and unit capacitance, not simulated again
CCARRAY_TAU = {4: 0.40, 3: 0.43, 2: 0.43, 1: 0.44, 0: 0.42}


def port_column(sheet, x, y, nets, code, bits):
    for i, net in enumerate(nets):
        sheet.port("iopin", x, y + 40 * i, net)
    for i in range(bits):
        sheet.port("ipin", x, y + 200 + 40 * i, f"{code}{bits - 1 - i}")


def capbank():
    sheet = Sheet()
    port_column(sheet, -1200, -400, ["p", "n", "vdd", "vss"], "f", 8)

    sheet.text(-1000, -520, "fixed part, 170 units a side")
    sheet.cmim(f"Cfixed_p[{CAPBANK_FIXED - 1}:0]", -900, -400, CAPBANK_UNIT, "p", "vss")
    sheet.cmim(f"Cfixed_n[{CAPBANK_FIXED - 1}:0]", -900, -100, CAPBANK_UNIT, "n", "vss")
    sheet.text(-1000, -480, "41.0 ff a unit at cap_typ, area and edge terms")

    for row, side in enumerate("pn"):
        y0 = -400 + 700 * row
        sheet.text(-700, y0 - 120, f"binary array, side {side}")
        for column, k in enumerate(range(7, -1, -1)):
            x = -600 + 300 * column
            bottom, middle = f"b{side}{k}", f"m{side}{k}"
            units = 2 ** k
            name = f"C{side}{k}[{units - 1}:0]" if units > 1 else f"C{side}{k}"
            sheet.cmim(name, x, y0, CAPBANK_UNIT, side, bottom)
            w, ng = CAPBANK_SWITCH[k]
            sheet.mos("nmos", f"M{side}{k}_top", x, y0 + 130, w, ng, bottom, f"f{k}", middle, "vss")
            sheet.mos("nmos", f"M{side}{k}_bottom", x, y0 + 250, w, ng, middle, f"f{k}", "vss", "vss")
            sheet.mos("pmos", f"M{side}{k}_pull", x + 120, y0 + 190, 0.3, 1, middle, f"f{k}", "vdd", "vdd")
            if side == "p":
                tau = CAPBANK_TAU[k]
                sheet.text(x - 90, y0 + 320, f"{units} unit" + ("s" if units > 1 else ""))
                sheet.text(x - 90, y0 + 350, f"tau {tau:.2f} ns at ss_cold")
    sheet.text(-600, 1010, "switch widths halve with the bit, so every bit settles alike (887 ohm um a device")
    sheet.text(-600, 1040, "at ss_cold, two in series). bits 1 and 0 stay at 0.5u, narrower gains nothing")
    sheet.text(-600, 1070, "against a unit's own plate load. an off bit has its middle node at vdd, so the top")
    sheet.text(-600, 1100, "device sits at negative vgs. one off switch at vds 0 would leak into the bit at ff_hot")

    loads = [("p", "20f"), ("n", "20f"), ("vdd", "5f")]
    loads += [(f"f{k}", "4f") for k in range(7, -1, -1)]
    for side in "pn":
        loads += [(f"b{side}{k}", "6f" if k == 7 else "4f" if k >= 5 else "2f") for k in range(7, -1, -1)]
        loads += [(f"m{side}{k}", "1f") for k in range(7, -1, -1)]
    sheet.text(-1200, 1180, "wire loads")
    for i, (net, farad) in enumerate(loads):
        sheet.wire_load(-1200 + 90 * (i % 21), 1260 + 120 * (i // 21), net, farad)

    sheet.write(OUT / "meaqf_capbank.sch")
    symbol(OUT / "meaqf_capbank.sym", "meaqf_capbank",
           [("p", "inout"), ("n", "inout"), ("vdd", "inout"), ("vss", "inout")],
           [(f"f{k}", "in") for k in range(7, -1, -1)])


# Cc array
CCARRAY_UNIT = 14.25        # 1.5 fF/um2 x 203.1 um2 + 0.04 fF/um x 57.0 um = 307 fF
CCARRAY_FIXED = 5
CCARRAY_SWITCH = {4: 6.0, 3: 3.0, 2: 1.5, 1: 0.75, 0: 0.4}


def ccarray():
    sheet = Sheet()
    port_column(sheet, -900, -300, ["sp", "sn", "vdd", "vss"], "q", 5)

    sheet.text(-700, -460, f"fixed part, {2 * CCARRAY_FIXED * 0.307:.2f} pf in two halves")
    sheet.text(-700, -420, "307 ff a unit at cap_typ, area and edge terms")
    sheet.cmim(f"Cfixed_a[{CCARRAY_FIXED - 1}:0]", -600, -300, CCARRAY_UNIT, "sp", "sn")
    sheet.cmim(f"Cfixed_b[{CCARRAY_FIXED - 1}:0]", -450, -300, CCARRAY_UNIT, "sn", "sp")
    sheet.text(-700, -380, "halves in anti-parallel, so sp and sn carry equal bottom-plate load")

    for column, k in enumerate(range(4, -1, -1)):
        x = -300 + 250 * column
        units = 2 ** k
        near = f"C{k}_sp[{units - 1}:0]" if units > 1 else f"C{k}_sp"
        far = f"C{k}_sn[{units - 1}:0]" if units > 1 else f"C{k}_sn"
        sheet.cmim(near, x, 100, CCARRAY_UNIT, "sp", f"x{k}")
        w = CCARRAY_SWITCH[k]
        sheet.mos("nmos", f"M{k}", x, 230, w, 1, f"x{k}", f"q{k}", f"y{k}", "vss")
        sheet.mos("nmos", f"M{k}_hold_x", x + 120, 170, 0.15, 1, f"x{k}", f"q{k}", "vss", "vss", length=20)
        sheet.mos("nmos", f"M{k}_hold_y", x + 120, 290, 0.15, 1, f"y{k}", f"q{k}", "vss", "vss", length=20)
        sheet.cmim(far, x, 360, CCARRAY_UNIT, "sn", f"y{k}")
        tau = CCARRAY_TAU[k]
        sheet.text(x - 80, 430, f"{units} + {units} units")
        sheet.text(x - 80, 460, f"tau about {tau:.2f} ns at ss_cold, scaled")
    sheet.text(-300, 520, "bottom plates face the switch, so x and y carry the plate load")
    sheet.text(-300, 550, "and sp and sn stay alike")
    sheet.text(-300, 590, "the hold devices (about 420k each when on) tie x and y to vss while the bit is on.")
    sheet.text(-300, 620, "left floating, gate leakage lifts them to a threshold below q and the switch never closes.")
    sheet.text(-300, 650, "x and y carry no differential signal then, so only the common mode sees the hold devices,")
    sheet.text(-300, 680, "and 420k is far above the 10k under sp and sn")

    sheet.write(OUT / "meaqf_ccarray.sch")
    symbol(OUT / "meaqf_ccarray.sym", "meaqf_ccarray",
           [("sp", "inout"), ("sn", "inout"), ("vdd", "inout"), ("vss", "inout")],
           [(f"q{k}", "in") for k in range(4, -1, -1)])


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    capbank()
    ccarray()
