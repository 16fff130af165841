# generate xschem/csa.sch and xschem/bias.sch from device tables (build helper, not committed)
import sys
PR = "sky130_fd_pr/"
HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

def mos_pins(kind, x, y):
    if kind.startswith("n"):
        return {"D": (x+20, y-30), "G": (x-20, y), "S": (x+20, y+30), "B": (x+20, y)}
    return {"S": (x+20, y-30), "G": (x-20, y), "D": (x+20, y+30), "B": (x+20, y)}

class Sheet:
    def __init__(self):
        self.lines = [HEAD.rstrip("\n")]
        self.n = 0
        self.slot = 0
    def lab(self, x, y, net):
        self.n += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 1 {{name=l{self.n} lab={net}}}")
    def place(self):
        x = 400 * (self.slot % 8); y = 400 * (self.slot // 8) + 400
        self.slot += 1
        return x, y
    def port(self, kind, net, k):
        self.lines.append(f"C {{{kind}.sym}} {-600} {-400 + 40*k} 0 0 {{name=p{k} lab={net}}}")
    def mos(self, name, model, W, L, D, G, S, B, note):
        x, y = self.place()
        ad = f'ad="\'W*0.29\'" as="\'W*0.29\'" pd="\'2*(W+0.29)\'" ps="\'2*(W+0.29)\'"'
        self.lines.append(f"C {{{PR}{model}.sym}} {x} {y} 0 0 {{name={name} W={W} L={L} nf=1 mult=1 {ad} nrd=0 nrs=0 sa=0 sb=0 sd=0 model={model} spiceprefix=X}}")
        self.lines.append(f"T {{{note}}} {x+40} {y-70} 0 0 0.2 0.2 {{}}")
        for pin, net in zip("DGSB", (D, G, S, B)):
            px, py = mos_pins(model, x, y)[pin]
            self.lab(px, py, net)
    def mim(self, name, W, L, top, bottom, note):
        x, y = self.place()
        self.lines.append(f"C {{{PR}cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X}}")
        self.lines.append(f"T {{{note}}} {x+20} {y-70} 0 0 0.2 0.2 {{}}")
        self.lab(x, y-30, top); self.lab(x, y+30, bottom)
    def wire(self, name, value, net, ground):
        x, y = self.place()
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} footprint=1206 device=\"ceramic capacitor\"}}")
        self.lines.append(f"T {{wire load estimate}} {x+20} {y-70} 0 0 0.2 0.2 {{}}")
        self.lab(x, y-30, net); self.lab(x, y+30, ground)
    def text(self):
        return "\n".join(self.lines) + "\n"

P = dict(
    pu_w=4, pu_l=2, pmodel="pfet_01v8",
    ni_w=10, ni_l=0.5, ni_n=10,
    nsrc=18, nfold=4,
    ns_w=4, ns_l=4,
    pc_w=8, pc_l=0.5, nc_w=4, nc_l=0.5,
    ncb_w=0.42, ncb_l=8, pcb_w=0.5, pcb_l=2,
    wd_w=10, wd_l=1, ww_w=0.42, ww_l=4, wr_w=3.6,
    rs_w=1,
)
for arg in sys.argv[1:]:
    k, v = arg.split("=")
    P[k] = type(P[k])(v) if not isinstance(P[k], str) else v

def csa():
    s = Sheet()
    for k, (kind, net) in enumerate([("iopin", "vdda"), ("iopin", "vssa"), ("iopin", "ib"), ("iopin", "in"),
                                     ("opin", "out"), ("ipin", "rst"), ("ipin", "soft"),
                                     ("ipin", "g0"), ("ipin", "g1"), ("ipin", "g2")]):
        s.port(kind, net, k)
    pm, pw, pl = P["pmodel"], P["pu_w"], P["pu_l"]
    half = round(pw / 2, 2)
    s.mos("MPR", pm, pw, pl, "ib", "ib", "vdda", "vdda", "reference diode, 1 uA from ib")
    n = P["nsrc"]
    s.mos(f"MPS[{n-1}:0]", pm, pw, pl, "fold", "ib", "vdda", "vdda", "unit sources, input plus fold")
    s.mos(f"MI[{P['ni_n']-1}:0]", "nfet_01v8_lvt", P["ni_w"], P["ni_l"], "fold", "in", "vssa", "vssa", "input device, weak inversion for gm")
    s.mos("MPC", pm, P["pc_w"], P["pc_l"], "out", "vcp", "fold", "vdda", "fold cascode, low Vov")
    s.mos("MNC", "nfet_01v8", P["nc_w"], P["nc_l"], "out", "vcn", "sink", "vssa", "sink cascode, low Vov")
    m = P["nfold"]
    s.mos(f"MNS[{m-1}:0]", "nfet_01v8", P["ns_w"], P["ns_l"], "sink", "vbn", "vssa", "vssa", "unit sinks, sets fold current")
    s.mos("MPA", pm, half, pl, "vbn", "ib", "vdda", "vdda", "half unit, 0.5 uA")
    s.mos("MNB", "nfet_01v8", round(P["ns_w"]/2, 2), P["ns_l"], "vbn", "vbn", "vssa", "vssa", "half sink unit, diode")
    s.mos("MPB", pm, half, pl, "vcn", "ib", "vdda", "vdda", "half unit, 0.5 uA")
    s.mos("MNCB", "nfet_01v8", P["ncb_w"], P["ncb_l"], "vcn", "vcn", "vssa", "vssa", "narrow diode sets sink headroom")
    s.mos("MNP", "nfet_01v8", round(P["ns_w"]/2, 2), P["ns_l"], "vcp", "vbn", "vssa", "vssa", "half sink unit, 0.5 uA")
    s.mos("MPCB", pm, P["pcb_w"], P["pcb_l"], "vcp", "vcp", "vdda", "vdda", "narrow diode sets source headroom")
    s.mos("MPW", pm, half, pl, "vgw", "ib", "vdda", "vdda", "half unit, 0.5 uA")
    s.mos("MWD", "nfet_01v8", P["wd_w"], P["wd_l"], "vgw", "vgw", "vrep", "vssa", "weak inversion, 95x weak path W/L")
    s.mos("MWR", "nfet_01v8_lvt", P["wr_w"], P["ni_l"], "vrep", "vrep", "vssa", "vssa", "input replica at equal density")
    s.mos("MW", "nfet_01v8", P["ww_w"], P["ww_l"], "out", "gw", "in", "vssa", "weak path, about 5 MOhm")
    s.mos("MWN", "nfet_01v8", 0.42, 0.15, "vgw", "soft", "gw", "vssa", "minimum pass device")
    s.mos("MWP", "pfet_01v8", 0.42, 0.15, "gw", "soft_b", "vgw", "vdda", "minimum pass device")
    s.mos("MWO", "nfet_01v8", 0.42, 0.15, "gw", "soft_b", "vssa", "vssa", "holds weak path off")
    s.mos("MR", "nfet_01v8", P["rs_w"], 0.15, "out", "rst", "in", "vssa", "wide switch, pole above loop crossover")
    s.mos("MIN", "nfet_01v8", 0.42, 0.15, "soft_b", "soft", "vssa", "vssa", "minimum inverter")
    s.mos("MIP", "pfet_01v8", 0.84, 0.15, "soft_b", "soft", "vdda", "vdda", "minimum inverter")
    s.mim("CF", 3.97, 3.97, "in", "out", "34 fF, bottom plate on out")
    bank = [("CB0", 1, 0), ("CB1[1:0]", 2, 1), ("CB2[3:0]", 4, 2)]
    for name, units, k in bank:
        s.mim(name, 1, 1, "in", f"x{k}", f"{units} unit of 2.65 fF")
        s.mos(f"MGN{k}", "nfet_01v8", 0.42, 0.15, "out", f"g{k}", f"x{k}", "vssa", "switch on output side")
        s.mos(f"MGP{k}", "pfet_01v8", 0.42, 0.15, f"x{k}", f"g{k}_b", "out", "vdda", "passes the upper swing")
        s.mos(f"MGO{k}", "nfet_01v8", 0.42, 0.15, f"x{k}", f"g{k}_b", "vssa", "vssa", "grounds an unused unit")
        s.mos(f"MGIN{k}", "nfet_01v8", 0.42, 0.15, f"g{k}_b", f"g{k}", "vssa", "vssa", "minimum inverter")
        s.mos(f"MGIP{k}", "pfet_01v8", 0.84, 0.15, f"g{k}_b", f"g{k}", "vdda", "vdda", "minimum inverter")
    s.wire("Cwin", "10f", "in", "vssa")
    s.wire("Cwout", "10f", "out", "vssa")
    s.wire("Cwfold", "5f", "fold", "vssa")
    return s.text()

def bias():
    s = Sheet()
    for k, (kind, net) in enumerate([("iopin", "vdda"), ("iopin", "vssa"), ("iopin", "iref"),
                                     ("iopin", "ib_csa"), ("iopin", "ib_disc"), ("iopin", "ib_trim")]):
        s.port(kind, net, k)
    s.mos("MD", "nfet_01v8", P["ns_w"], 8, "iref", "iref", "vssa", "vssa", "long channel for output resistance")
    for net in ("ib_csa", "ib_disc", "ib_trim"):
        s.mos(f"MO{net[3:].upper()}", "nfet_01v8", P["ns_w"], 8, net, "iref", "vssa", "vssa", "unit copy, holds to 0.3 V")
    s.wire("Cwiref", "10f", "iref", "vssa")
    return s.text()

open("/work/main/xschem/csa.sch", "w").write(csa())
open("/work/main/xschem/bias.sch", "w").write(bias())
