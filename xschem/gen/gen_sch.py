"""Write an xschem leaf schematic from a device list: every pin tagged by a lab_pin."""
import sys

PINS = {
    "nfet": {"D": (20, -30), "S": (20, 30), "G": (-20, 0), "B": (20, 0)},
    "pfet": {"D": (20, 30), "S": (20, -30), "G": (-20, 0), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}
SYMBOL = {
    "nfet_01v8": ("sky130_fd_pr/nfet_01v8.sym", "nfet"),
    "nfet_01v8_lvt": ("sky130_fd_pr/nfet_01v8_lvt.sym", "nfet"),
    "pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", "pfet"),
    "pfet_01v8_lvt": ("sky130_fd_pr/pfet_01v8_lvt.sym", "pfet"),
    "res_high_po": ("sky130_fd_pr/res_high_po.sym", "res"),
    "cap_mim_m3_1": ("sky130_fd_pr/cap_mim_m3_1.sym", "cap"),
    "capa": ("capa.sym", "capa"),
}


def mos(name, model, w, l, d, g, s, b):
    ad = round(0.29 * w, 4)
    pd = round(2 * (w + 0.29), 4)
    nr = round(0.29 / w, 4)
    attrs = (f"name={name} L={l} W={w} nf=1 mult=1 ad={ad} as={ad} pd={pd} ps={pd} "
             f"nrd={nr} nrs={nr} sa=0 sb=0 sd=0 model={model} spiceprefix=X")
    return (model, attrs, {"D": d, "G": g, "S": s, "B": b})


def res(name, w, l, p, m, b):
    return ("res_high_po", f"name={name} W={w} L={l} model=res_high_po spiceprefix=X mult=1",
            {"P": p, "M": m, "B": b})


def cap(name, w, l, top, bottom):
    return ("cap_mim_m3_1", f"name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X",
            {"c0": top, "c1": bottom})


def wire(name, value, net, ground):
    return ("capa", f"name={name} m=1 value={value} footprint=1206 device=\"wire load\"",
            {"p": net, "m": ground})


def write(path, ports, devices, notes=None):
    notes = notes or {}
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    label = 0
    for index, (kind, attrs, nets) in enumerate(devices):
        symbol, pinset = SYMBOL[kind]
        x = 200 * (index % 8)
        y = 200 * (index // 8)
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attrs}}}")
        name = attrs.split()[0][5:]
        if name in notes:
            lines.append(f"T {{{notes[name]}}} {x - 60} {y - 80} 0 0 0.2 0.2 {{}}")
        for pin, net in nets.items():
            dx, dy = PINS[pinset][pin]
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{label} sig_type=std_logic lab={net}}}")
    for index, port in enumerate(ports):
        lines.append(f"C {{iopin.sym}} -300 {-400 + 20 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
