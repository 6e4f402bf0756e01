import sys
from sch import Sheet

W = 1.41
UNIT_L = 5.9
BASE_L = 47.82
BASE_PIECES = 5

s = Sheet()
for p in ["VDD", "VREF", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "VSS"]:
    s.port(p)

s.comment("binary sections, smallest at VDD so every closed switch keeps its gate drive")
s.comment("hvt switches, W = 200 um: about 19 ohm on, and little leakage at ff and 105 C")
ends = ["VDD", "t0", "t1", "t2", "t3", "t4"]
for bit in range(5):
    top, bottom = ends[bit], ends[bit + 1]
    units = 1 << bit
    nets = [top] + [f"s{bit}_{i}" for i in range(1, units)] + [bottom]
    for i in range(units):
        s.res(f"Rtrim{bit}_{i}", nets[i], nets[i + 1], "VSS", W, UNIT_L)
    s.pfet(f"Mswitch{bit}", bottom, f"trimb{bit}", top, "VDD", 200, 0.15, model="pfet_01v8_hvt", nf=20)
    s.pfet(f"Minvp{bit}", f"trimb{bit}", f"TRIM{bit}", "VDD", "VDD", 1, 0.5)
    s.nfet(f"Minvn{bit}", f"trimb{bit}", f"TRIM{bit}", "VSS", "VSS", 0.5, 0.5)

s.comment("base section")
nets = ["t4"] + [f"b{i}" for i in range(1, BASE_PIECES)] + ["VREF"]
for i in range(BASE_PIECES):
    s.res(f"Rbase{i}", nets[i], nets[i + 1], "VSS", W, BASE_L)

open(sys.argv[1] if len(sys.argv) > 1 else "/work/main/xschem/lintock_trim.sch", "w").write(s.text())
