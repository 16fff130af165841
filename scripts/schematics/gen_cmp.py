from schlib import Sheet

s = Sheet()
s.text(-400, -560, "StrongARM comparator")
ports = [("iopin", "vdda"), ("iopin", "vssa"), ("ipin", "inp"), ("ipin", "inn"),
         ("ipin", "clk"), ("opin", "q")]
for index, (kind, port) in enumerate(ports):
    s.pin(kind, -400, -500 + 30 * index, port)

N, P = "nfet_01v8", "pfet_01v8"
VDD, VSS = "vdda", "vssa"

# tail and input pair
s.mos(N, "MT", 0, 300, 4, 0.15, "tail", "clk", VSS, VSS, "fast start of evaluation")
s.mos(N, "M1", 0, 150, 8, 0.5, "xn", "inp", "tail", VSS, "area for offset under 5 mV")
s.mos(N, "M2", 300, 150, 8, 0.5, "xp", "inn", "tail", VSS, "area for offset under 5 mV")

# regenerative latch
s.mos(N, "M3", 0, 0, 2, 0.15, "outn", "outp", "xn", VSS, "latch nfet, short channel")
s.mos(N, "M4", 300, 0, 2, 0.15, "outp", "outn", "xp", VSS, "latch nfet, short channel")
s.mos(P, "M5", 0, -150, 2, 0.15, "outn", "outp", VDD, VDD, "latch pfet, short channel")
s.mos(P, "M6", 300, -150, 2, 0.15, "outp", "outn", VDD, VDD, "latch pfet, short channel")

# precharge
s.mos(P, "MR1", 600, -150, 1, 0.15, "outn", "clk", VDD, VDD, "precharge within 10 ns")
s.mos(P, "MR2", 900, -150, 1, 0.15, "outp", "clk", VDD, VDD, "precharge within 10 ns")
s.mos(P, "MR3", 600, 0, 1, 0.15, "xn", "clk", VDD, VDD, "clears the pair's memory")
s.mos(P, "MR4", 900, 0, 1, 0.15, "xp", "clk", VDD, VDD, "clears the pair's memory")

# NAND set-reset latch
s.mos(P, "MQP1", 1200, -150, 0.84, 0.15, "q", "outn", VDD, VDD, "minimum NAND pull-up")
s.mos(P, "MQP2", 1200, 0, 0.84, 0.15, "q", "qb", VDD, VDD, "minimum NAND pull-up")
s.mos(N, "MQN1", 1200, 150, 0.84, 0.15, "q", "outn", "sq", VSS, "series pair, twice the width")
s.mos(N, "MQN2", 1200, 300, 0.84, 0.15, "sq", "qb", VSS, VSS, "series pair, twice the width")
s.mos(P, "MBP1", 1500, -150, 0.84, 0.15, "qb", "outp", VDD, VDD, "minimum NAND pull-up")
s.mos(P, "MBP2", 1500, 0, 0.84, 0.15, "qb", "q", VDD, VDD, "minimum NAND pull-up")
s.mos(N, "MBN1", 1500, 150, 0.84, 0.15, "qb", "outp", "sb", VSS, "series pair, twice the width")
s.mos(N, "MBN2", 1500, 300, 0.84, 0.15, "sb", "q", VSS, VSS, "series pair, twice the width")

# wire loads
s.wire_load("Cw1", 1800, -150, "outn", VSS, "2f")
s.wire_load("Cw2", 1800, 0, "outp", VSS, "2f")
s.wire_load("Cw3", 1800, 150, "q", VSS, "3f")

s.write("/work/main/xschem/sar_comparator.sch")
