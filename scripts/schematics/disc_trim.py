"""Write disc.sch and trim_dac.sch from compact device lists (helper, build only)."""
import sys

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

SYM = {"n": ("nfet_01v8", False), "p": ("pfet_01v8", True), "pl": ("pfet_01v8_lvt", True)}


class Sheet:
    def __init__(self):
        self.lines = []
        self.label = 0

    def pin(self, kind, x, y, net, index):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}")

    def lab(self, x, y, net, right):
        self.label += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.label} lab={net}}}")

    def mos(self, kind, x, y, name, d, g, s, b, w, l, why):
        model, is_p = SYM[kind]
        area = round(w * 0.29, 4)
        perim = round(2 * (w + 0.29), 4)
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} nf=1 mult=1 "
            f"ad={area} as={area} pd={perim} ps={perim} nrd=0 nrs=0 sa=0 sb=0 sd=0 "
            f"model={model} spiceprefix=X}}")
        top, bottom = (s, d) if is_p else (d, s)
        self.lab(x + 20, y - 30, top, True)
        self.lab(x - 20, y, g, False)
        self.lab(x + 20, y + 30, bottom, True)
        self.lab(x + 20, y, b, True)
        self.lines.append(f"T {{{why}}} {x + 60} {y - 20} 0 0 0.2 0.2 {{}}")

    def cap(self, x, y, name, net, value):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} footprint=1206 device=\"wire load\"}}")
        self.lab(x, y - 30, net, True)
        self.lab(x, y + 30, "vssa", True)
        self.lines.append(f"T {{wire load estimate}} {x + 30} {y - 10} 0 0 0.2 0.2 {{}}")

    def text(self):
        return HEADER + "\n".join(self.lines) + "\n"


def build(ports, devices, caps):
    sheet = Sheet()
    for index, (kind, net) in enumerate(ports):
        sheet.pin(kind, -600 if kind == "ipin" else -400, -1000 + 40 * index, net, index + 1)
    for index, device in enumerate(devices):
        column, row = index % 6, index // 6
        sheet.mos(*device[:1], 400 * column, 250 * row, *device[1:])
    for index, (name, net, value) in enumerate(caps):
        sheet.cap(2600, 250 * index, name, net, value)
    return sheet.text()
