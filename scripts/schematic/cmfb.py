"""Device list of the switched-capacitor CMFB, typed out as an xschem schematic and symbol."""

from sheet import Sheet, symbol

ports = [('VDD', 'inout', 'l'), ('VSS', 'inout', 'l'), ('OUTP', 'in', 'l'), ('OUTN', 'in', 'l'),
         ('VCMFB', 'out', 'r'), ('VOCM', 'in', 'l'), ('VCMB', 'in', 'l'), ('RST', 'in', 'l'),
         ('SMP', 'in', 'l'), ('XFER', 'in', 'l'), ('INIT', 'in', 'l')]

s = Sheet()
s.header('cmfb.py', 'Switched-capacitor common-mode feedback', ports)
s.text('Cs is shared with Cc while RST is high and refreshed while XFER is high, so no CMFB switch moves during XFER', -1200, -300)
s.text('before the T/H samples. SMP is not used. In INIT the sense switches open, VCMFB goes to VCMB and the output plates', -1200, -280)
s.text('of Cc and Cs go to VOCM, so both start at their nominal charge and no OTA current flows into VOCM.', -1200, -260)
s.text('The sense switches close two inverter delays after the preset switches open.', -1200, -240)

count = [0]
def mname():
    count[0] += 1
    return f'M{count[0]}'

def inverter(x, y, inp, out, wp, wn, ngp=1, ngn=1, note=None):
    s.pmos(mname(), x, y, out, inp, 'VDD', 'VDD', wp, 0.13, ngp, note)
    s.nmos(mname(), x, y + 100, out, inp, 'VSS', 'VSS', wn, 0.13, ngn, 'half the pMOS width' if note else None)

def phase(x, label, port, stem):
    s.heading(f'{label} buffers', x, -200)
    inverter(x, -100, port, f'{stem}_b0', 1, 0.5, note='small load on the sequencer wire')
    first = f'M{count[0] + 1}'
    inverter(x, 140, f'{stem}_b0', stem, 2, 1, note='a few small switch gates')
    inverter(x, 380, stem, f'{stem}_b', 2, 1, note=f'same drive as {first}')

phase(-800, 'RST', 'RST', 'share')
phase(-400, 'XFER', 'XFER', 'refresh')
phase(0, 'INIT', 'INIT', 'preset')
inverter(0, 620, 'preset_b', 'preset_late', 2, 1, note='sense switches close two stages after the preset switches open')
inverter(0, 860, 'preset_late', 'preset_late_b', 2, 1, note='drives the sense switch nMOS')

positive_names = []

def side(x, out, plate, top, bottom, caps, first):
    names = []
    def note(text):
        if first:
            return text
        return f'matches {positive_names[len(names)]}'
    def nmos(y, d, g, src, w, l, text):
        text = note(text)
        name = mname()
        names.append(name)
        s.nmos(name, x, y, d, g, src, 'VSS', w, l, 1, text)
    def gate(y, a, b, on, on_b, wn, wp, ngp, text, ptext):
        text_n = note(text)
        name = mname()
        names.append(name)
        s.nmos(name, x, y, a, on, b, 'VSS', wn, 0.25, 1, text_n)
        text_p = note(ptext)
        name = mname()
        names.append(name)
        s.pmos(name, x, y + 140, b, on_b, a, 'VDD', wp, 0.25, ngp, text_p)
    def cap(kind, y, a, b, size, text):
        name = caps[len([n for n in names if n.startswith('C')])]
        text = text if first else f'matches {positive_names[len(names)]}'
        names.append(name)
        if kind == 'cmim':
            s.cmim(name, x, y, a, b, size, text)
        else:
            s.cpara(name, x, y, a, b, size, text)

    tag = 'positive' if first else 'negative'
    s.heading(f'{tag} output', x, 600)
    gate(700, out, plate, 'preset_late_b', 'preset_late', 4, 12, 2,
         'sense switch, open only in INIT, 0.8k at tt, 2.5k worst at ss 0C', 'three times the nMOS')
    gate(980, plate, 'VOCM', 'preset', 'preset_b', 1, 1, 1,
         'holds the Cc and Cs plates at VOCM in INIT', 'same as the nMOS')
    cap('cmim', 1260, 'VCMFB', plate, 12.9, 'Cc, 0.25 pF, senses the output')
    cap('cmim', 1400, top, bottom, 18.26,
        'Cs, 0.5 pF, twice Cc so that one share removes two thirds of the CM error left by the start count')
    gate(1540, top, plate, 'share', 'share_b', 1, 1, 1,
         'small L 0.25u transmission gate, 25k worst at ss 0C, Cs still settles in 12 ns', 'same as the nMOS')
    nmos(1820, bottom, 'share', 'VCMFB', 1, 0.13, 'VCMFB sits near 0.3 V, so nMOS alone conducts well there')
    nmos(1960, 'VCMFB', 'share_b', 'VCMFB', 0.5, 0.13, 'dummy, half of the share switch, takes back its charge on VCMFB')
    gate(2100, top, 'VOCM', 'refresh', 'refresh_b', 1, 1, 1, 'same size as the share switch', 'same as the nMOS')
    nmos(2380, bottom, 'refresh', 'VCMB', 1, 0.13, 'nMOS alone at the VCMB level')
    if first:
        positive_names.extend(names)

side(400, 'OUTP', 'plate_p', 'sense_p', 'hold_p', ('C1', 'C2', 'C3', 'C4'), True)
side(1000, 'OUTN', 'plate_n', 'sense_n', 'hold_n', ('C5', 'C6', 'C7', 'C8'), False)

s.heading('Preset', 1600, 600)
s.nmos(mname(), 1600, 700, 'VCMFB', 'preset', 'VCMB', 'VSS', 1, 0.13, 1, 'ties VCMFB to VCMB during the start count')
s.nmos(mname(), 1600, 840, 'VCMFB', 'preset_b', 'VCMFB', 'VSS', 0.5, 0.13, 1, 'dummy, half of the preset switch')


def write(outdir):
    s.save('%s/hubcap_cmfb.sch' % outdir)
    symbol('%s/hubcap_cmfb.sym' % outdir, ports)
