import sys
from gen_sch import mos, res, cap, wire, write

N, NL, P, PL = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"


def nor(prefix, a, b, out, wp=2, wn=0.5):
    return [
        mos(f"M{prefix}pa", P, wp, 0.15, f"{prefix}_mid", a, "VDD", "VDD"),
        mos(f"M{prefix}pb", P, wp, 0.15, out, b, f"{prefix}_mid", "VDD"),
        mos(f"M{prefix}na", N, wn, 0.15, out, a, "VSS", "VSS"),
        mos(f"M{prefix}nb", N, wn, 0.15, out, b, "VSS", "VSS"),
    ]


def ramp(path, unit=15.6, wreset=5, wswitch=2, rdump_l=80):
    devices = []
    devices += [cap(f"Cramp{i}", unit, unit, "VRAMP", "VSS") for i in range(1, 5)]
    devices += [cap(f"Cref{i}", unit, unit, "VREFS", "VSS") for i in range(1, 5)]
    devices.append(mos("Mreset", P, wreset, 0.15, "VRAMP", "RSTB", "VDD", "VDD"))
    devices.append(mos("Mramp", NL, wswitch, 0.15, "VRAMP", "SAMPLE", "IRAMP", "VSS"))
    devices.append(mos("Mdump", NL, wswitch, 0.15, "DUMP", "DUMPON", "IRAMP", "VSS"))
    devices.append(mos("Msample", NL, wswitch, 0.15, "VREFS", "SAMPLE", "VREF", "VSS"))
    devices.append(res("Rdump", 0.35, rdump_l, "VDD", "DUMP", "VSS"))
    devices.append(mos("Mholdp", P, 1, 0.15, "HOLDB", "HOLD", "VDD", "VDD"))
    devices.append(mos("Mholdn", N, 0.5, 0.15, "HOLDB", "HOLD", "VSS", "VSS"))
    devices += nor("sample", "HOLD", "DUMPON", "SAMPLE")
    devices += nor("dump", "HOLDB", "SAMPLE", "DUMPON")
    devices.append(wire("cw_vramp", "3f", "VRAMP", "VSS"))
    devices.append(wire("cw_vrefs", "3f", "VREFS", "VSS"))
    devices.append(wire("cw_iramp", "5f", "IRAMP", "VSS"))
    notes = {
        "Cramp1": "ramp capacitor, four units",
        "Cref1": "reference sample, four units",
        "Mreset": "settles the ramp within 0.1% in 20 ns at ss",
        "Mramp": "lvt, so the switch conducts at VREF with 1.62 V on its gate",
        "Msample": "drawn like Mramp, so the hold steps match",
        "Rdump": "about R at code 19, so the dump node sits near VREF",
        "Msamplepa": "break before make",
    }
    write(path, "IRAMP VREF VRAMP VREFS RSTB HOLD VDD VSS".split(), devices, notes)


def comp(path, win=18, lin=2, wtail=2, wlp=6, wln=3, llatch=0.15):
    devices = []
    devices.append(mos("Mclockp", P, 2, 0.15, "CMPB", "CMP", "VDD", "VDD"))
    devices.append(mos("Mclockn", N, 1, 0.15, "CMPB", "CMP", "VSS", "VSS"))
    devices.append(mos("Mtail", P, wtail, 0.15, "TAIL", "CMPB", "VDD", "VDD"))
    devices.append(mos("Minramp", PL, win, lin, "RAMPMID", "VRAMP", "TAIL", "VDD"))
    devices.append(mos("Minref", PL, win, lin, "REFMID", "VREFS", "TAIL", "VDD"))
    devices.append(mos("Mlatchpramp", P, wlp, llatch, "RAMPOUT", "REFOUT", "RAMPMID", "VDD"))
    devices.append(mos("Mlatchpref", P, wlp, llatch, "REFOUT", "RAMPOUT", "REFMID", "VDD"))
    devices.append(mos("Mlatchnramp", N, wln, llatch, "RAMPOUT", "REFOUT", "VSS", "VSS"))
    devices.append(mos("Mlatchnref", N, wln, llatch, "REFOUT", "RAMPOUT", "VSS", "VSS"))
    for node in ("RAMPMID", "REFMID", "RAMPOUT", "REFOUT"):
        devices.append(mos(f"Mclear{node.lower()}", N, 0.5, 0.15, node, "CMPB", "VSS", "VSS"))
    devices += nor("set", "REFOUT", "DECB", "DEC")
    devices += nor("clear", "RAMPOUT", "DEC", "DECB")
    notes = {
        "Minramp": "36 um2 keeps the offset sigma near 2 mV",
        "Mtail": "resolves 0.1 mV within 6.4 ns at ss, 1.62 V and -40 C; 0.5 um took over a period",
        "Mlatchpramp": "wide latch devices for offset",
        "Msetpa": "holds DEC until the next compare",
    }
    write(path, "VRAMP VREFS CMP DEC VDD VSS".split(), devices, notes)


if __name__ == "__main__":
    ramp(sys.argv[1] + "/lintock_ramp.sch")
    comp(sys.argv[1] + "/lintock_comp.sch")
