from pathlib import Path

from disc_trim import build

ROOT = Path(__file__).resolve().parents[2]

def enable_bias(off_note):
    return [
        ("p", "MEP", "enb", "en", "vdda", "vdda", 0.42, 0.15, "enable inverter"),
        ("n", "MEN", "enb", "en", "vssa", "vssa", 0.42, 0.15, "enable inverter"),
        ("n", "MBS", "pb", "en", "ib", "vssa", 1, 0.15, "bias switch, NMOS for headroom"),
        ("p", "MBU", "pb", "en", "vdda", "vdda", 0.42, 0.15, off_note),
    ]

P = dict(pair_w=4, pair_l=1, bias_w=4, bias_l=2, load_w=2, load_l=1, mir_w=2, mir_l=1,
         unit_w=1, unit_l=8, dio_w=5)

def disc(p=P):
    ports = [("iopin", "vdda"), ("iopin", "vssa"), ("iopin", "ib"), ("ipin", "en"), ("ipin", "arm"),
             ("ipin", "inp"), ("ipin", "vthr"), ("iopin", "tp"), ("iopin", "tn"), ("opin", "hit")]
    dev = enable_bias("turns mirrors off") + [
        ("pl", "MB", "pb", "pb", "vdda", "vdda", p["bias_w"], p["bias_l"], "bias diode, 1 uA"),
        ("pl", "MT[2:0]", "tail", "pb", "vdda", "vdda", p["bias_w"], p["bias_l"], "tail 3 uA, three units"),
        ("pl", "MIP", "tp", "inp", "tail", "tail", p["pair_w"], p["pair_l"], "input pair, sets trim step"),
        ("pl", "MIN", "tn", "vthr", "tail", "tail", p["pair_w"], p["pair_l"], "input pair, sets trim step"),
        ("n", "MLA[2:0]", "tp", "tp", "vssa", "vssa", p["load_w"], p["load_l"], "diode load, low swing"),
        ("n", "MLB[2:0]", "tn", "tn", "vssa", "vssa", p["load_w"], p["load_l"], "diode load, low swing"),
        ("n", "MO[1:0]", "o1", "tp", "vssa", "vssa", p["load_w"], p["load_l"], "2:3 mirror, 3 uA stage two"),
        ("n", "MC[1:0]", "pc", "tn", "vssa", "vssa", p["load_w"], p["load_l"], "2:3 mirror, 3 uA stage two"),
        ("pl", "MPC", "pc", "pc", "vdda", "vdda", p["mir_w"], p["mir_l"], "pull-up mirror diode"),
        ("pl", "MPO", "o1", "pc", "vdda", "vdda", p["mir_w"], p["mir_l"], "pull-up mirror output"),
        ("n", "MOE", "o1", "enb", "vssa", "vssa", 0.42, 0.15, "holds o1 low when off"),
        ("p", "MIP1", "hb", "o1", "vdda", "vdda", 0.42, 0.15, "minimum inverter"),
        ("n", "MIN1", "hb", "o1", "vssa", "vssa", 0.42, 0.15, "minimum inverter"),
        ("p", "MAP", "armb", "arm", "vdda", "vdda", 0.42, 0.15, "arm inverter"),
        ("n", "MAN", "armb", "arm", "vssa", "vssa", 0.42, 0.15, "arm inverter"),
        ("p", "MNP1", "nx", "hb", "vdda", "vdda", 1, 0.15, "series pull-up, doubled"),
        ("p", "MNP2", "hit", "armb", "nx", "vdda", 1, 0.15, "series pull-up, doubled"),
        ("n", "MNN1", "hit", "hb", "vssa", "vssa", 0.42, 0.15, "output pull-down"),
        ("n", "MNN2", "hit", "armb", "vssa", "vssa", 0.42, 0.15, "arm low forces hit low"),
    ]
    caps = [("Cwa", "tp", "2f"), ("Cwb", "tn", "2f"), ("Cwo", "o1", "2f"), ("Cwh", "hit", "3f")]
    return build(ports, dev, caps)

def trim_dac(p=P):
    ports = [("iopin", "vdda"), ("iopin", "vssa"), ("iopin", "ib"), ("ipin", "en")] + \
            [("ipin", f"t{i}") for i in range(5)] + [("iopin", "tp"), ("iopin", "tn")]
    dev = enable_bias("turns units off") + [
        ("pl", "MD[3:0]", "pb", "pb", "vdda", "vdda", p["dio_w"], p["unit_l"], "diode, 20 units wide"),
    ]
    for bit in range(5):
        count = 1 << bit
        name = f"MU{bit}" if count == 1 else f"MU{bit}[{count - 1}:0]"
        dev.append(("pl", name, f"n{bit}", "pb", "vdda", "vdda", p["unit_w"], p["unit_l"], "unit source, long for matching"))
    dev.append(("pl", "MUD", "vdda", "vdda", "vdda", "vdda", p["unit_w"], p["unit_l"], "dummy unit, off"))
    for bit in range(5):
        dev.append(("p", f"MBP{bit}", f"tb{bit}", f"t{bit}", "vdda", "vdda", 0.42, 0.15, "bit inverter"))
        dev.append(("n", f"MBN{bit}", f"tb{bit}", f"t{bit}", "vssa", "vssa", 0.42, 0.15, "bit inverter"))
        dev.append(("pl", f"MSP{bit}", "tp", f"tb{bit}", f"n{bit}", "vdda", 1, 0.35, "steers to tp when set"))
        dev.append(("pl", f"MSN{bit}", "tn", f"t{bit}", f"n{bit}", "vdda", 1, 0.35, "steers to tn when clear"))
    return build(ports, dev, [])

if __name__ == "__main__":
    (ROOT / "xschem" / "disc.sch").write_text(disc())
    (ROOT / "xschem" / "trim_dac.sch").write_text(trim_dac())
