from schlib import Sheet

s = Sheet()
s.text(-400, -760, "SAR capacitor DAC")
ports = ["vdda", "vssa", "vin", "top", "vcm", "vrefh", "vped", "trk", "smpt",
         "d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0"]
for index, port in enumerate(ports):
    kind = "iopin" if port in ("vdda", "vssa", "top") else "ipin"
    s.pin(kind, -400, -700 + 30 * index, port)

N, P = "nfet_01v8", "pfet_01v8"
VDD, VSS = "vdda", "vssa"
D = "d7,d6,d5,d4,d3,d2,d1,d0"
B = "[7:0]"

# phase complements
s.mos(P, "MTP", 0, -700, 2, 0.15, "trkb", "trk", VDD, VDD, "drives nine switch gates")
s.mos(N, "MTN", 0, -600, 1, 0.15, "trkb", "trk", VSS, VSS, "drives nine switch gates")
s.mos(P, "MSP", 300, -700, 0.84, 0.15, "smptb", "smpt", VDD, VDD, "one top switch gate")
s.mos(N, "MSN", 300, -600, 0.42, 0.15, "smptb", "smpt", VSS, VSS, "one top switch gate")
s.mos(P, f"MDP{B}", 600, -700, 0.84, 0.15, f"db{B}", D, VDD, VDD, "minimum logic inverter")
s.mos(N, f"MDN{B}", 600, -600, 0.42, 0.15, f"db{B}", D, VSS, VSS, "minimum logic inverter")

# high-reference enable, not trk and d
s.mos(P, f"MHP1{B}", 0, -400, 1.68, 0.15, f"hs{B}", "trk", VDD, VDD, "series pair, twice the width")
s.mos(P, f"MHP2{B}", 0, -300, 1.68, 0.15, f"enh{B}", f"db{B}", f"hs{B}", VDD, "series pair, twice the width")
s.mos(N, f"MHN1{B}", 0, -200, 0.42, 0.15, f"enh{B}", "trk", VSS, VSS, "minimum pull-down")
s.mos(N, f"MHN2{B}", 0, -100, 0.42, 0.15, f"enh{B}", f"db{B}", VSS, VSS, "minimum pull-down")
s.mos(P, f"MHBP{B}", 300, -400, 0.84, 0.15, f"enhb{B}", f"enh{B}", VDD, VDD, "minimum logic inverter")
s.mos(N, f"MHBN{B}", 300, -300, 0.42, 0.15, f"enhb{B}", f"enh{B}", VSS, VSS, "minimum logic inverter")

# pedestal enable, not trk and not d
s.mos(P, f"MLP1{B}", 600, -400, 1.68, 0.15, f"ls{B}", "trk", VDD, VDD, "series pair, twice the width")
s.mos(P, f"MLP2{B}", 600, -300, 1.68, 0.15, f"enl{B}", D, f"ls{B}", VDD, "series pair, twice the width")
s.mos(N, f"MLN1{B}", 600, -200, 0.42, 0.15, f"enl{B}", "trk", VSS, VSS, "minimum pull-down")
s.mos(N, f"MLN2{B}", 600, -100, 0.42, 0.15, f"enl{B}", D, VSS, VSS, "minimum pull-down")

# bottom-plate switches
s.mos(N, f"MIN{B}", 0, 100, 1, 0.15, f"bot{B}", "trk", "vin", VSS, "tracks vin to 0.8 V")
s.mos(P, f"MIP{B}", 0, 200, 2, 0.15, f"bot{B}", "trkb", "vin", VDD, "tracks vin above 0.6 V")
s.mos(N, f"MRN{B}", 300, 100, 1, 0.15, f"bot{B}", f"enh{B}", "vrefh", VSS, "helps low vrefh at 1.98 V")
s.mos(P, f"MRP{B}", 300, 200, 2, 0.15, f"bot{B}", f"enhb{B}", "vrefh", VDD, "passes vrefh up to 1.13 V")
s.mos(N, f"MPN{B}", 600, 100, 1, 0.15, f"bot{B}", f"enl{B}", "vped", VSS, "vped at most 0.62 V")

# dummy bottom plate
s.mos(N, "MIND", 900, 100, 1, 0.15, "botd", "trk", "vin", VSS, "same as a bit switch")
s.mos(P, "MIPD", 900, 200, 2, 0.15, "botd", "trkb", "vin", VDD, "same as a bit switch")
s.mos(N, "MPND", 900, 300, 1, 0.15, "botd", "trkb", "vped", VSS, "same as a bit switch")

# top-plate reset
s.mos(N, "MCN", 1200, 100, 0.5, 0.15, "top", "smpt", "vcm", VSS, "small for low injection")
s.mos(P, "MCP", 1200, 200, 1, 0.15, "top", "smptb", "vcm", VDD, "cancels the nfet charge")

# unit array
y = 450
for bit in range(7, -1, -1):
    count = 2 ** bit
    name = f"C{bit}[{count - 1}:0]" if count > 1 else f"C{bit}"
    s.mim(name, 150 * (7 - bit), y, "top", f"bot[{bit}]", f"{count} units, bit {bit}")
s.mim("CD", 1200, y, "top", "botd", "dummy LSB unit")

# wire loads
s.wire_load("Cw1", 1500, 100, "top", VSS, "20f")
s.wire_load("Cw2", 1500, 300, "vin", VSS, "30f")

s.write("/work/main/xschem/sar_dac.sch")
