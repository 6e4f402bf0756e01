import sys
from sch import Sheet

p = dict(WM=10, LM=4, WC=20, LC=1, WEN=20, WCB=2, LCB=4, CB=32)
for arg in sys.argv[2:]:
    k, v = arg.split("=")
    p[k] = float(v)

s = Sheet()
for port in ["VREF", "IRAMP", "NBIAS", "PBIAS", "EN", "VDD", "VSS"]:
    s.port(port)

s.comment("mirror halves of two units each, for a common-centroid layout")
for name, drain, source in (("Mdiode", "xdiode", "sdiode"), ("Mout", "xout", "sout")):
    for k in (1, 2):
        s.nfet(f"{name}{k}", drain, "VREF", source, "VSS", p["WM"], p["LM"])
s.nfet("Mcasdiode", "VREF", "VCAS", "xdiode", "VSS", p["WC"], p["LC"])
s.nfet("Mcasout", "IRAMP", "VCAS", "xout", "VSS", p["WC"], p["LC"])

s.comment("matched enable switches")
s.nfet("Mendiode", "sdiode", "EN", "VSS", "VSS", p["WEN"], 0.15)
s.nfet("Menout", "sout", "EN", "VSS", "VSS", p["WEN"], 0.15)

s.comment("uncascoded copy feeds PBIAS, so the cascode bias cannot hold the reference off")
for k in (1, 2):
    s.nfet(f"Mcopy{k}", "PBIAS", "VREF", "scopy", "VSS", p["WM"], p["LM"])
s.nfet("Mencopy", "scopy", "EN", "VSS", "VSS", p["WEN"], 0.15)
s.comment("pbias and nbias units: lvt W=8 L=1 and W=4 L=1 keep both diodes 0.6 V or more from the rails")
s.pfet("Mpbias", "PBIAS", "PBIAS", "VDD", "VDD", 8, 1, model="pfet_01v8_lvt")

s.comment("nbias diode")
s.pfet("Mpnbias", "NBIAS", "PBIAS", "VDD", "VDD", 8, 1, model="pfet_01v8_lvt")
s.nfet("Mnbias", "NBIAS", "NBIAS", "VSS", "VSS", 4, 1)

s.comment("cascode bias at half current")
s.pfet("Mpcas", "VCAS", "PBIAS", "VDD", "VDD", 4, 1, model="pfet_01v8_lvt")
s.nfet("Mcasbias", "VCAS", "VCAS", "VSS", "VSS", p["WCB"], p["LCB"])

s.comment("bias filters, over 20 ns with the diode conductances")
s.cap("Cpbias", "VDD", "PBIAS", p["CB"], p["CB"])
s.cap("Cnbias", "NBIAS", "VSS", p["CB"], p["CB"])

s.comment("off state")
s.pfet("Menbp", "ENB", "EN", "VDD", "VDD", 1, 0.15)
s.nfet("Menbn", "ENB", "EN", "VSS", "VSS", 0.5, 0.15)
s.pfet("Mpboff", "PBIAS", "EN", "VDD", "VDD", 1, 0.15)
s.nfet("Mnboff", "NBIAS", "ENB", "VSS", "VSS", 1, 0.15)
s.nfet("Mcasoff", "VCAS", "ENB", "VSS", "VSS", 1, 0.15)

open(sys.argv[1], "w").write(s.text())
