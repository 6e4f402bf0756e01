import sys
from sch import Sheet

p = dict(BULK=1, LBIAS=4, WTAIL=16, WIN=32, LIN=2, WLOAD=16, LLOAD=4, CC=22)
for arg in sys.argv[2:]:
    k, v = arg.split("=")
    p[k] = float(v)

s = Sheet()
for port in ["INP", "INN", "OUT", "NBIAS", "EN", "VDD", "VSS"]:
    s.port(port)

s.comment("tail bias, about half of I_B through the long nbias copy")
s.nfet("Mbias", "pb", "NBIAS", "VSS", "VSS", 2, p["LBIAS"])
s.pfet("Mpdiode", "pb", "pb", "VDD", "VDD", p["WTAIL"], 1)
s.pfet("Mtail", "tail", "pb", "VDD", "VDD", p["WTAIL"], 1)
s.pfet("Moff", "pb", "EN", "VDD", "VDD", 1, 0.15)

s.comment("lvt pair with its well on VDD, whose body effect lifts the tail, so the input range reaches VSS")
s.pfet("Minp", "mirror", "INP", "tail", "VDD" if p["BULK"] else "tail", p["WIN"], p["LIN"], model="pfet_01v8_lvt")
s.pfet("Minn", "OUT", "INN", "tail", "VDD" if p["BULK"] else "tail", p["WIN"], p["LIN"], model="pfet_01v8_lvt")

s.comment("lvt load keeps the pair saturated with the input at 0.15 V")
s.nfet("Mloaddiode", "mirror", "mirror", "VSS", "VSS", p["WLOAD"], p["LLOAD"], model="nfet_01v8_lvt")
s.nfet("Mload", "OUT", "mirror", "VSS", "VSS", p["WLOAD"], p["LLOAD"], model="nfet_01v8_lvt")

s.comment("dominant pole")
s.cap("Ccomp", "OUT", "VSS", p["CC"], p["CC"])

open(sys.argv[1], "w").write(s.text())
