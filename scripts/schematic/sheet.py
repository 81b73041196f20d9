"""Text xschem schematics: devices with their pin labels and notes."""


class Sheet:
    def __init__(self):
        self.lines = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.nlab = 0
        self.npin = 0
    def lab(self, x, y, net, left=False):
        self.nlab += 1
        rot = '0 0' if left else '0 1'
        self.lines.append(f'C {{lab_pin.sym}} {x} {y} {rot} {{name=l{self.nlab} lab={net}}}')
    def text(self, s, x, y, size=0.2):
        self.lines.append(f'T {{{s}}} {x} {y} 0 0 {size} {size} {{}}')
    def heading(self, s, x, y):
        self.lines.append('')
        self.text(s, x, y, 0.3)
    def pin(self, kind, x, y, net):
        self.npin += 1
        self.lines.append(f'C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.npin} lab={net}}}')
    def nmos(self, name, x, y, d, g, s, b, w, l, ng=1, note=None):
        self.lines.append(f'C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng={ng} m=1 model=sg13_lv_nmos spiceprefix=X}}')
        self.lab(x+20, y-30, d); self.lab(x-20, y, g, True); self.lab(x+20, y+30, s); self.lab(x+20, y, b)
        if note: self.text(note, x+40, y-10)
    def pmos(self, name, x, y, d, g, s, b, w, l, ng=1, note=None):
        self.lines.append(f'C {{sg13g2_pr/sg13_lv_pmos.sym}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng={ng} m=1 model=sg13_lv_pmos spiceprefix=X}}')
        self.lab(x+20, y-30, s); self.lab(x-20, y, g, True); self.lab(x+20, y+30, d); self.lab(x+20, y, b)
        if note: self.text(note, x+40, y-10)
    def cmim(self, name, x, y, plus, minus, side, note=None):
        self.lines.append(f'C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={side}e-6 l={side}e-6 m=1 spiceprefix=X}}')
        self.lab(x, y-30, plus); self.lab(x, y+30, minus)
        if note: self.text(note, x+20, y-10)
    def cpara(self, name, x, y, a, b, c, note=None):
        self.lines.append(f'C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={c} spiceprefix=X}}')
        self.lab(x, y-30, a); self.lab(x, y+30, b)
        if note: self.text(note, x+20, y-10)
    def rppd(self, name, x, y, p, m, body, w, l, note=None):
        self.lines.append(f'C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w}e-6 l={l}e-6 model=rppd body={body} spiceprefix=X b=0 m=1}}')
        self.lab(x, y-30, p); self.lab(x, y+30, m)
        if note: self.text(note, x+20, y-10)
    def save(self, path):
        open(path, 'w').write('\n'.join(self.lines) + '\n')

def symbol(path, pins):
    # pins in port order: (name, dir, side), side 'l' or 'r'
    count = {'l': 0, 'r': 0}
    rows = max(sum(1 for p in pins if p[2] == 'l'), sum(1 for p in pins if p[2] == 'r'))
    half = 10 * rows + 20
    out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {type=subcircuit', 'format="@name @pinlist @symname"', 'template="name=x1"', '}', 'V {}', 'S {}', 'E {}']
    out.append(f'P 4 5 -80 -{half} 80 -{half} 80 {half} -80 {half} -80 -{half} {{}}')
    boxes, texts, lines = [], [], []
    for name, direction, side in pins:
        y = -half + 20 + 20 * count[side]
        count[side] += 1
        if side == 'l':
            lines.append(f'L 4 -100 {y} -80 {y} {{}}')
            boxes.append(f'B 5 -102.5 {y-2.5} -97.5 {y+2.5} {{name={name} dir={direction}}}')
            texts.append(f'T {{{name}}} -75 {y-6} 0 0 0.2 0.2 {{}}')
        else:
            lines.append(f'L 4 80 {y} 100 {y} {{}}')
            boxes.append(f'B 5 97.5 {y-2.5} 102.5 {y+2.5} {{name={name} dir={direction}}}')
            texts.append(f'T {{{name}}} 75 {y-6} 0 1 0.2 0.2 {{}}')
    out += lines + boxes + texts
    out.append(f'T {{@symname}} -40 -{half+20} 0 0 0.25 0.25 {{}}')
    out.append(f'T {{@name}} -40 {half+5} 0 0 0.25 0.25 {{}}')
    open(path, 'w').write('\n'.join(out) + '\n')
