"""Helpers for writing xschem schematics by hand."""

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Sheet:
    def __init__(self):
        self.lines = [HEADER.rstrip("\n")]
        self.count = 0

    def label(self, x, y, net, right=False):
        self.count += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.count} lab={net}}}")

    def pin(self, kind, x, y, net):
        self.count += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.count} lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def mos(self, model, name, x, y, w, l, d, g, s, b, note):
        pmos = model.startswith("pfet")
        area = f"{w * 0.29:.4g}"
        perim = f"{2 * (w + 0.29):.4g}"
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} nf=1 mult=1 "
            f"ad={area} as={area} pd={perim} ps={perim} nrd=0 nrs=0 sa=0 sb=0 sd=0 "
            f"model={model} spiceprefix=X}}")
        top, bottom = (s, d) if pmos else (d, s)
        self.label(x + 20, y - 30, top, right=True)
        self.label(x - 20, y, g)
        self.label(x + 20, y + 30, bottom, right=True)
        self.label(x + 20, y, b, right=True)
        self.text(x + 60, y - 20, note)

    def mim(self, name, x, y, top, bottom, note):
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} W=1 L=1 MF=1 "
            f"model=cap_mim_m3_1 spiceprefix=X}}")
        self.label(x, y - 30, top, right=True)
        self.label(x, y + 30, bottom, right=True)
        self.text(x + 30, y - 20, note)

    def wire_load(self, name, x, y, net, ground, value):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self.label(x, y - 30, net, right=True)
        self.label(x, y + 30, ground, right=True)
        self.text(x + 30, y - 20, "wire load estimate")

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")
