import sys
from sch import Sheet

p = dict(LPUMP=3.75, WSW=0.42, WDN=64, LDN=8, WSH=8, LSH=1)
for arg in sys.argv[2:]:
    k, v = arg.split("=")
    p[k] = float(v)

s = Sheet()
for port in ["UP", "DN", "VCTRL", "NBIAS", "PBIAS", "EN", "VDD", "VSS"]:
    s.port(port)

s.comment("pump_length (um) sets the pump current near I_B / (4 pump_length): 3.75 gives a step near 0.07% of f")
x, y = s.spot()
s.lines.append(f"C {{code_shown.sym}} {x} {y} 0 0 {{name=s1 only_toplevel=false value=\".param pump_length={p['LPUMP']:g}\"}}")

s.comment("up source and its replica for the sink")
s.pfet("Mup", "nup", "PBIAS", "VDD", "VDD", 2, "pump_length", model="pfet_01v8_lvt")
s.pfet("Mreplica", "ndiode", "PBIAS", "VDD", "VDD", 2, "pump_length", model="pfet_01v8_lvt")
s.nfet("Msinkdiode", "nshift", "ndiode", "VSS", "VSS", p["WDN"], p["LDN"])
s.comment("self-cascoded sink, both halves at the same drain voltage, so it works down to VCTRL = 0.15 V")
s.nfet("Mshift", "ndiode", "ndiode", "nshift", "VSS", p["WSH"], p["LSH"], model="nfet_01v8_lvt")
s.nfet("Msink", "nsink", "ndiode", "VSS", "VSS", p["WDN"], p["LDN"])
s.nfet("Msinkcascode", "ndn", "ndiode", "nsink", "VSS", p["WSH"], p["LSH"], model="nfet_01v8_lvt")

s.comment("steering switches")
s.nfet("Mupctrl", "VCTRL", "UP", "nup", "VSS", p["WSW"], 0.15, model="nfet_01v8_lvt")
s.nfet("Mupdump", "dump", "upb", "nup", "VSS", p["WSW"], 0.15, model="nfet_01v8_lvt")
s.nfet("Mdnctrl", "VCTRL", "DN", "ndn", "VSS", p["WSW"], 0.15, model="nfet_01v8_lvt")
s.nfet("Mdndump", "dump", "dnb", "ndn", "VSS", p["WSW"], 0.15, model="nfet_01v8_lvt")

s.comment("complements")
for net, inp in (("upb", "UP"), ("dnb", "DN"), ("enb", "EN")):
    s.pfet(f"Minvp_{net}", net, inp, "VDD", "VDD", 0.84, 0.15)
    s.nfet(f"Minvn_{net}", net, inp, "VSS", "VSS", 0.42, 0.15)

s.comment("dump follower")
s.inst("lintock_pumpbuf.sym", "Xbuffer", ["VCTRL", "dump", "dump", "NBIAS", "EN", "VDD", "VSS"],
       [(-80, -20), (-80, 20), (80, 0), (-80, 40), (-80, -40), (0, -60), (0, 60)])

s.comment("long L on the clamp keeps its leakage off Cp at 105 C")
s.nfet("Mclamp", "VCTRL", "enb", "VSS", "VSS", 1, 1)

s.comment("Cp, four 5 pF plates")
for k in range(4):
    s.cap(f"Cpump{k}", "VCTRL", "VSS", 50, 50)
s.wire_load("VCTRL", "20f")
s.wire_load("dump", "10f")

open(sys.argv[1], "w").write(s.text())
