import sys
# device list of lintock_vco, written out as xschem (.sch) or plain SPICE
P = dict(wn=0.84, wp=1.68, wsn=1, lsn=0.5, wsp=2, lsp=0.5, wdn=4, ldn=0.5, wcn=2, wdp=4,
         rl=14, wf=8, lf=0.5, wg=8, lg=0.5, wfl=7.2, wfb=4, wgd=4, wgc=4, lgd=0.5,
         wb1n=0.42, wb1p=0.84, wb2n=1, wb2p=2, wb3n=3, wb3p=9, cw=2)
out = 'vco_cell.spice'
sch = None
for a in sys.argv[1:]:
    k, v = a.split('=')
    if k == 'sch': sch = v
    elif k == 'out': out = v
    else: P[k] = float(v)
LVT = 'pfet_01v8_lvt'
D = []
def m(name, d, g, s, b, model, w, l):
    D.append(('mos', name, model, dict(D=d, G=g, S=s, B=b), round(w, 3), l))
def r(name, p, mm, b, w, l):
    D.append(('res', name, 'res_high_po', dict(P=p, M=mm, B=b), w, l))
def c(name, p, value):
    D.append(('cap', name, None, dict(p=p, m='VSS'), value, None))

m('Mfloor', 'nb', 'PBIAS', 'VDD', 'VDD', LVT, P['wfl'], 1)
m('Mfollowbias', 'x', 'PBIAS', 'VDD', 'VDD', LVT, P['wfb'], 1)
m('Mfollow', 'VSS', 'VCTRL', 'x', 'x', LVT, P['wf'], P['lf'])
m('Mxoff', 'x', 'enb', 'VSS', 'VSS', 'nfet_01v8', 0.42, 0.15)
m('Mgm', 'pg', 'x', 'sg', 'VSS', 'nfet_01v8', P['wg'], P['lg'])
r('Rgm', 'sg', 'VSS', 'VSS', 0.35, P['rl'])
m('Mgmdiode', 'pg', 'pg', 'VDD', 'VDD', LVT, P['wgd'], P['lgd'])
m('Mgmcopy', 'nb', 'pg', 'VDD', 'VDD', LVT, P['wgc'], P['lgd'])
m('Mndiode', 'nb', 'nb', 'VSS', 'VSS', 'nfet_01v8', P['wdn'], P['ldn'])
m('Mncopy', 'pb', 'nb', 'VSS', 'VSS', 'nfet_01v8', P['wcn'], P['ldn'])
m('Mpdiode', 'pb', 'pb', 'VDD', 'VDD', LVT, P['wdp'], P['lsp'])
m('Menbp', 'enb', 'EN', 'VDD', 'VDD', 'pfet_01v8', 0.84, 0.15)
m('Menbn', 'enb', 'EN', 'VSS', 'VSS', 'nfet_01v8', 0.42, 0.15)
c('cw_nb', 'nb', '5f')
c('cw_pb', 'pb', '5f')
nodes = ['n1', 'n2', 'n3', 'n4', 'n5']
for i in range(5):
    k = i + 1; inp = nodes[i-1]; o = nodes[i]
    m(f'Mstarvep{k}', f'a{k}', 'pb', 'VDD', 'VDD', LVT, P['wsp'], P['lsp'])
    m(f'Mp{k}', o, inp, f'a{k}', 'VDD', 'pfet_01v8', P['wp'], 0.15)
    if k == 1:
        m('Mn1', o, inp, 'e1', 'VSS', 'nfet_01v8', P['wn'], 0.15)
        m('Menable', 'e1', 'EN', 'b1', 'VSS', 'nfet_01v8', 2*P['wn'], 0.15)
        m('Mstop1', o, 'EN', 'VDD', 'VDD', 'pfet_01v8', 0.42, 0.15)
    else:
        m(f'Mn{k}', o, inp, f'b{k}', 'VSS', 'nfet_01v8', P['wn'], 0.15)
        if k % 2 == 0:
            m(f'Mstop{k}', o, 'enb', 'VSS', 'VSS', 'nfet_01v8', 0.42, 0.15)
        else:
            m(f'Mstop{k}', o, 'EN', 'VDD', 'VDD', 'pfet_01v8', 0.42, 0.15)
    m(f'Mstarven{k}', f'b{k}', 'nb', 'VSS', 'VSS', 'nfet_01v8', P['wsn'], P['lsn'])
    c(f'cw_{o}', o, f"{P['cw']:g}f")
m('Mbuf1p', 'c1', 'n5', 'VDD', 'VDD', 'pfet_01v8', P['wb1p'], 0.15)
m('Mbuf1n', 'c1', 'n5', 'VSS', 'VSS', 'nfet_01v8', P['wb1n'], 0.15)
m('Mbuf2p', 'c2', 'c1', 'VDD', 'VDD', 'pfet_01v8', P['wb2p'], 0.15)
m('Mbuf2n', 'c2', 'c1', 'VSS', 'VSS', 'nfet_01v8', P['wb2n'], 0.15)
m('Mbuf3p', 'CLK', 'c2', 'VDD', 'VDD', 'pfet_01v8', P['wb3p'], 0.15)
m('Mbuf3n', 'CLK', 'c2', 'VSS', 'VSS', 'nfet_01v8', P['wb3n'], 0.15)

def junction(w):
    return f"ad={0.29*w:.4g} as={0.29*w:.4g} pd={2*(w+0.29):.4g} ps={2*(w+0.29):.4g}"

if sch is None:
    t = ".subckt lintock_vco VCTRL PBIAS EN CLK VDD VSS\n"
    for kind, name, model, p, w, l in D:
        if kind == 'mos':
            t += f"x{name} {p['D']} {p['G']} {p['S']} {p['B']} sky130_fd_pr__{model} W={w} L={l} nf=1 {junction(w)}\n"
        elif kind == 'res':
            t += f"x{name} {p['P']} {p['M']} {p['B']} sky130_fd_pr__res_high_po W={w} L={l}\n"
        else:
            t += f"{name} {p['p']} VSS {w}\n"
    open(out, 'w').write(t + ".ends\n")
    sys.exit()

OFF = {'nfet': dict(D=(20, -30), S=(20, 30), G=(-20, 0), B=(20, 0)),
       'pfet': dict(D=(20, 30), S=(20, -30), G=(-20, 0), B=(20, 0)),
       'res': dict(P=(0, -30), M=(0, 30), B=(-20, 0)),
       'cap': dict(p=(0, -30), m=(0, 30))}
t = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
label = 0
def lab(x, y, net):
    global label
    label += 1
    t.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{label} lab={net}}}")
for n, port in enumerate(['VCTRL', 'PBIAS', 'EN', 'CLK', 'VDD', 'VSS']):
    t.append(f"C {{iopin.sym}} -400 {-200 + 20*n} 0 0 {{name=p{n+1} lab={port}}}")
for n, (kind, name, model, p, w, l) in enumerate(D):
    x = (n % 8) * 200; y = (n // 8) * 160
    if kind == 'mos':
        sym = f"sky130_fd_pr/{model}.sym"
        off = OFF['nfet' if model.startswith('nfet') else 'pfet']
        attr = (f"name={name} L={l} W={w} nf=1 mult=1 {junction(w)} nrd={0.29/w:.4g} nrs={0.29/w:.4g} "
                f"sa=0 sb=0 sd=0 model={model} spiceprefix=X")
    elif kind == 'res':
        sym = "sky130_fd_pr/res_high_po.sym"; off = OFF['res']
        attr = f"name={name} W={w} L={l} model=res_high_po spiceprefix=X mult=1"
    else:
        sym = "capa.sym"; off = OFF['cap']
        attr = f"name={name} m=1 value={w}"
    t.append(f"C {{{sym}}} {x} {y} 0 0 {{{attr}}}")
    for pin, (dx, dy) in off.items():
        lab(x + dx, y + dy, p[pin])
notes = [
    "floor source: 0.9 of I_B sets the floor near 50 MHz at tt and under 80 MHz at ff",
    "lvt follower lifts VCTRL by about 0.65 V, so the transconductor conducts from VCTRL = 0",
    "resistor degeneration sets most of the gain, about 150 MHz/V at tt",
    "lvt diodes in the summing mirrors keep Mgm out of triode at the top of the range",
    "each stage starves at a quarter of the summed current on both sides, for a 50% duty cycle",
    "stage 1 gates the ring with EN, and the stop devices park every node so CLK ends low",
    "buffer tapers by three to drive the logic's clock pins and 50 fF",
]
for n, note in enumerate(notes):
    t.append(f"T {{{note}}} -1400 {-400 + 40 * n} 0 0 0.3 0.3 {{}}")
open(sch, 'w').write("\n".join(t) + "\n")
