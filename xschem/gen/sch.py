"""Small writer for flat xschem leaf schematics: every pin tagged with a lab_pin."""

PDK = "sky130_fd_pr/"


def fmt(v):
    s = f"{v:.4f}".rstrip("0").rstrip(".")
    return s


class Sheet:
    def __init__(self):
        self.lines = []
        self.ports = []
        self.n = 0
        self.col = 0
        self.row = 0

    def spot(self):
        x = 200 * (self.col % 12)
        y = 200 * (self.col // 12)
        self.col += 1
        return x, y

    def label(self, x, y, net):
        self.n += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.n} lab={net}}}")

    def comment(self, text):
        self.notes = getattr(self, "notes", 0) + 1
        self.lines.append(f"T {{{text}}} -1400 {-400 + 40 * self.notes} 0 0 0.3 0.3 {{}}")

    def mos(self, kind, name, d, g, s, b, W, L, model=None, nf=1):
        x, y = self.spot()
        model = model or (kind + "_01v8")
        finger = W / nf
        ad = fmt((nf + 1) // 2 * finger * 0.29)
        as_ = fmt((nf + 2) // 2 * finger * 0.29)
        pd = fmt(2 * ((nf + 1) // 2) * (finger + 0.29))
        ps = fmt(2 * ((nf + 2) // 2) * (finger + 0.29))
        nr = fmt(0.29 / W)
        self.lines.append(
            f"C {{{PDK}{model}.sym}} {x} {y} 0 0 {{name={name} L={L if isinstance(L, str) else fmt(L)} W={fmt(W)} nf={nf} mult=1 "
            f"ad={ad} as={as_} pd={pd} ps={ps} nrd={nr} nrs={nr} sa=0 sb=0 sd=0 "
            f"model={model} spiceprefix=X}}")
        if kind == "nfet":
            self.label(x + 20, y - 30, d)
            self.label(x + 20, y + 30, s)
        else:
            self.label(x + 20, y + 30, d)
            self.label(x + 20, y - 30, s)
        self.label(x - 20, y, g)
        self.label(x + 20, y, b)

    def nfet(self, *a, **k):
        self.mos("nfet", *a, **k)

    def pfet(self, *a, **k):
        self.mos("pfet", *a, **k)

    def res(self, name, p, m, b, W, L):
        x, y = self.spot()
        self.lines.append(
            f"C {{{PDK}res_high_po.sym}} {x} {y} 0 0 {{name={name} W={fmt(W)} L={fmt(L)} "
            f"model=res_high_po spiceprefix=X mult=1}}")
        self.label(x, y - 30, p)
        self.label(x, y + 30, m)
        self.label(x - 20, y, b)

    def cap(self, name, top, bottom, W, L):
        x, y = self.spot()
        self.lines.append(
            f"C {{{PDK}cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
            f"W={fmt(W)} L={fmt(L)} MF=1 spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)

    def wire_load(self, net, value):
        x, y = self.spot()
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name=cw_{net} m=1 value={value}}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "VSS")

    def inst(self, sym, name, pins, offsets):
        x, y = self.spot()
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name}}}")
        for net, (dx, dy) in zip(pins, offsets):
            self.label(x + dx, y + dy, net)

    def port(self, net):
        self.ports.append(net)

    def text(self):
        out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        for i, p in enumerate(self.ports):
            out.append(f"C {{iopin.sym}} -400 {-400 + 20 * i} 0 0 {{name=p{i + 1} lab={p}}}")
        out += self.lines
        return "\n".join(out) + "\n"
