"""Device list of the CDS network, typed out as an xschem schematic and symbol."""

from sheet import Sheet, symbol

ports = [('VDD', 'inout', 'l'), ('VSS', 'inout', 'l'), ('SENP', 'inout', 'l'), ('SENN', 'inout', 'l'),
         ('ROT', 'out', 'r'), ('SP', 'inout', 'r'), ('SN', 'inout', 'r'), ('OUTP', 'inout', 'r'), ('OUTN', 'inout', 'r'),
         ('LOADP', 'inout', 'r'), ('LOADN', 'inout', 'r'), ('VICM', 'in', 'l'), ('VOCM', 'in', 'l'), ('VBP', 'in', 'l'),
         ('RST', 'in', 'l'), ('SMP', 'in', 'l'), ('CFV', 'in', 'l'), ('XFER', 'in', 'l'), ('LSH', 'in', 'l'),
         ('EXC', 'in', 'l')]

s = Sheet()
s.header('cds.py', 'CDS network with sensor drive', ports)

def inverter(names, x, y, inp, out, wp, wn, ngp=1, ngn=1, note=None):
    s.pmos(names[0], x, y, out, inp, 'VDD', 'VDD', wp, 0.13, ngp, note)
    s.nmos(names[1], x, y + 100, out, inp, 'VSS', 'VSS', wn, 0.13, ngn, 'half the pMOS width' if note else None)

count = [0]
def mname():
    count[0] += 1
    return f'M{count[0]}'

# phase buffers
def phase(x, label, port, stem, wp, wn, ngp, ngn, note):
    s.heading(f'{label} buffers', x, -500)
    inverter((mname(), mname()), x, -400, port, f'{stem}_b0', 1, 0.5, note='small load on the sequencer wire')
    first = mname()
    inverter((first, mname()), x, -160, f'{stem}_b0', stem, wp, wn, ngp, ngn, note)
    inverter((mname(), mname()), x, 80, stem, f'{stem}_b', wp, wn, ngp, ngn, f'same drive as {first}')

phase(-800, 'RST', 'RST', 'reset', 4, 2, 2, 1, 'about 0.15 pF of switch gates')
phase(-400, 'SMP', 'SMP', 'sample', 2, 1, 1, 1, 'small switches and dummies')
phase(0, 'CFV', 'CFV', 'park', 4, 2, 2, 1, 'far-plate switches to VOCM')
phase(400, 'XFER', 'XFER', 'transfer', 8, 4, 2, 1, 'about 0.2 pF of switch gates')

# rotor and Cref drive
s.heading('Rotor and Cref drivers', 800, -500)
inverter((mname(), mname()), 800, -400, 'EXC', 'excite_b0', 1, 0.5, note='small load on the sequencer wire')
inverter((mname(), mname()), 800, -160, 'excite_b0', 'excite', 4, 2, 2, 1, 'drives the Cref driver and the next stage')
inverter((mname(), mname()), 800, 80, 'excite', 'excite_b', 4, 2, 2, 1, 'drives the rotor driver')
inverter((mname(), mname()), 1200, -400, 'excite_b', 'ROT', 6, 3, 1, 1,
         'kept weak so that its own resistance, not the 100 ohm rotor line, sets the 4 ns edge')
inverter((mname(), mname()), 1200, -160, 'excite', 'cref_drive', 2.5, 1.2, 1, 1,
         'weaker than the rotor driver by the ratio of their loads, so S moves under 50 mV at either edge')
s.cpara('C1', 1200, 80, 'ROT', 'VSS', '50f', 'rotor wire to the pad')
s.cpara('C2', 1200, 200, 'cref_drive', 'VSS', '30f', 'Cref drive wire')

# summing nodes
positive_names = []

def side(x, sum_node, stator, far, free, out_far, load_far, output_cap, rname, first):
    names = []
    def device():
        name = mname()
        names.append(name)
        return name
    def note(text):
        if first:
            return text
        return f'matches {positive_names[len(names) - 1]}'
    tag = 'positive' if first else 'negative'
    s.heading(f'{tag} summing node', x, 360)
    s.rppd(rname, x, 460, stator, sum_node, 'VSS', 4, 0.5,
           'stator entry, about 50 ohm, because a port cannot be shorted to another in xschem' if first else 'matches R1')
    s.nmos(device(), x, 600, sum_node, 'reset', 'VICM', 'VSS', 2, 0.13, 1,
           note('S to VICM, 1.5k at ss 0C, about 5 ns with the summing node load'))
    s.nmos(device(), x, 740, free, 'sample', sum_node, 'VSS', 2, 0.13, 1,
           note('C_LS to S, 1.5k at ss 0C, keeps the SMP loop pole near 200 MHz'))
    s.nmos(device(), x, 880, sum_node, 'sample_b', sum_node, 'VSS', 1, 0.13, 1,
           note('dummy, half of the SMP switch, takes back its charge on S'))
    s.nmos(device(), x, 1020, free, 'reset', 'VICM', 'VSS', 1, 0.13, 1,
           note('C_LS free plate to VICM'))
    s.cmim(f'C{10 if first else 20}', x, 1160, sum_node, far, 25.8,
           'Cf, 1.0 pF' if first else 'matches C10')
    s.cmim(f'C{11 if first else 21}', x, 1300, free, out_far, 18.26,
           'C_LS, 0.5 pF, feedback capacitor of the SMP loop' if first else 'matches C11')
    s.cmim(f'C{12 if first else 22}', x, 1440, sum_node, 'cref_drive', 25.8,
           'Cref, 1.0 pF, the sensor rest capacitance, so the trim node moves as far either way over the cap corners' if first else 'matches C12')
    s.cpara(f'C{13 if first else 23}', x, 1580, sum_node, 'VSS', '50f', 'summing node wire' if first else 'matches C13')
    s.cpara(f'C{14 if first else 24}', x, 1700, free, 'VSS', '20f', 'C_LS free plate wire' if first else 'matches C14')

    s.heading(f'{tag} far plate', x + 600, 360)
    s.nmos(device(), x + 600, 460, far, 'transfer', load_far, 'VSS', 10, 0.25, 2,
           note('L 0.25u for low threshold, with the pMOS 1.0k worst at ss 0C, pole with 0.76 pF above 200 MHz'))
    s.pmos(device(), x + 600, 600, load_far, 'transfer_b', far, 'VDD', 30, 0.25, 6,
           note('three times the nMOS because the pMOS limits below VOCM'))
    s.nmos(device(), x + 600, 740, far, 'park', 'VOCM', 'VSS', 5, 0.25, 1,
           note('far plate to VOCM, 2.0k worst at ss 0C, only sees VOCM'))
    s.pmos(device(), x + 600, 880, 'VOCM', 'park_b', far, 'VDD', 15, 0.25, 3, note('three times the nMOS, as in the XFER switch'))
    s.cpara(f'C{15 if first else 25}', x + 600, 1020, far, 'VSS', '20f', 'far plate wire' if first else 'matches C15')
    s.cmim(f'C{16 if first else 26}', x + 600, 1160, output_cap, 'VSS', 31.62,
           'C_O, 1.5 pF, loads the output outside XFER, for the SMP loop and its noise' if first else 'matches C16')
    s.cpara(f'C{17 if first else 27}', x + 600, 1300, out_far, 'VSS', '50f', 'output wire' if first else 'matches C17')

    if first:
        positive_names.extend(names)

# The Cf and C_LS on SP cross to OUTN, those on SN to OUTP.
side(-800, 'SP', 'SENP', 'far_p', 'free_p', 'OUTN', 'LOADN', 'output_cap_n', 'R1', True)
side(400, 'SN', 'SENN', 'far_n', 'free_n', 'OUTP', 'LOADP', 'output_cap_p', 'R2', False)

s.heading('Output short', 1600, 360)
s.nmos(mname(), 1600, 460, 'OUTP', 'reset', 'OUTN', 'VSS', 12, 0.25, 2,
       'below 1k over VOCM +- 0.37 V at ss 0C')
s.pmos(mname(), 1600, 600, 'OUTN', 'reset_b', 'OUTP', 'VDD', 36, 0.25, 6, 'three times the nMOS, as in the XFER switch')


# Input common-mode loop
# Cref follows the cap corner while the sensor's rest capacitance does not, so up to 10 % of the rest charge is
# left over at XFER. It would move the summing-node common mode and scale the output by the same fraction. A
# two-stage amplifier compares the mean of SP and SN with a copy of VICM taken in RST and drives the trim node,
# which reaches both sides through equal capacitors, through SMP and XFER. Its own offset only shifts the level
# it settles to during SMP, so it drops out of the transfer. In RST the second stage is diode-connected, which
# keeps the amplifier out of saturation while S is tied to VICM, and the trim node waits at VOCM apart from it.
s.heading('Input common-mode loop', 2200, -500)
s.pmos(mname(), 2200, -400, 'loop_tail', 'VBP', 'VDD', 'VDD', 10, 0.5, 2, '20 uA, twice MP2 of the bias')
s.pmos(mname(), 2200, -260, 'loop_mirror', 'SP', 'loop_tail', 'loop_tail', 4, 1, 1,
       'senses SP, gate load only')
s.pmos(mname(), 2200, -120, 'loop_mirror', 'SN', 'loop_tail', 'loop_tail', 4, 1, 1, 'senses SN, same device')
s.pmos(mname(), 2600, -260, 'loop_first', 'hold', 'loop_tail', 'loop_tail', 4, 1, 1, 'reference half, 2 mV offset sigma')
s.pmos(mname(), 2600, -120, 'loop_first', 'hold', 'loop_tail', 'loop_tail', 4, 1, 1, 'reference half')
s.nmos(mname(), 2200, 20, 'loop_mirror', 'loop_mirror', 'VSS', 'VSS', 2, 2, 1, 'mirror, 10 uA, long L for gain')
s.nmos(mname(), 2600, 20, 'loop_first', 'loop_mirror', 'VSS', 'VSS', 2, 2, 1, 'matches the diode')
s.pmos(mname(), 3000, -400, 'trim_drive', 'VBP', 'VDD', 'VDD', 24, 1, 4,
       'about 30 uA, L 1u for gain with the trim node up to 0.8 V at 1.08 V')
s.nmos(mname(), 3000, 20, 'trim_drive', 'loop_first', 'VSS', 'VSS', 6, 2, 2,
       'three times the mirror at the same density, L 2u for gain')
s.cmim('C30', 3000, 160, 'loop_first', 'trim', 12.91,
       'Miller, 0.25 pF, loop settles with a 20 ns time constant, on the trim side so the RST release does not kick it')
s.nmos(mname(), 3000, 300, 'trim_drive', 'reset', 'loop_first', 'VSS', 1, 0.13, 1,
       'diode-connects the second stage in RST')
s.pmos(mname(), 3000, 440, 'loop_first', 'reset_b', 'trim_drive', 'VDD', 2, 0.13, 1,
       'the nMOS alone hardly conducts near 0.5 V at ss 0C')
s.nmos(mname(), 2600, 300, 'hold', 'reset', 'VICM', 'VSS', 0.5, 0.13, 1, 'samples VICM in RST')
s.nmos(mname(), 2600, 440, 'hold', 'reset_b', 'hold', 'VSS', 0.25, 0.13, 1, 'dummy, half of the sampling switch')
s.cmim('C31', 2600, 580, 'hold', 'VSS', 18.26, 'holds the reference, 0.5 pF against the gate coupling of the pair')
s.cmim('C32', 2200, 300, 'SP', 'trim', 18.26, 'trim, 0.5 pF, keeps the trim node between 0.24 V and VDD - 0.28 V at every corner and crossing')
s.cmim('C33', 2200, 440, 'SN', 'trim', 18.26, 'matches C32')
s.cpara('C34', 3000, 580, 'trim', 'VSS', '20f', 'trim node wire')


# Level shift phases
# The estimate phase is the complement of LSH. A four-inverter delay and a NOR and NAND pair make it
# break before make at both edges, about three gate delays apart, so O, Y and VOCM never meet.
def nand(x, y, a, b, out, w):
    middle = f'{out}_stack'
    s.pmos(mname(), x, y, out, a, 'VDD', 'VDD', w, 0.13)
    s.pmos(mname(), x, y + 100, out, b, 'VDD', 'VDD', w, 0.13)
    s.nmos(mname(), x, y + 200, out, a, middle, 'VSS', w, 0.13)
    s.nmos(mname(), x, y + 300, middle, b, 'VSS', 'VSS', w, 0.13)

def nor(x, y, a, b, out, w):
    middle = f'{out}_stack'
    s.pmos(mname(), x, y, middle, a, 'VDD', 'VDD', 2 * w, 0.13)
    s.pmos(mname(), x, y + 100, out, b, middle, 'VDD', 2 * w, 0.13)
    s.nmos(mname(), x, y + 200, out, a, 'VSS', 'VSS', w / 2, 0.13)
    s.nmos(mname(), x, y + 300, out, b, 'VSS', 'VSS', w / 2, 0.13)

s.heading('LSH buffers and non-overlap', 3600, -500)
inverter((mname(), mname()), 3600, -400, 'LSH', 'shift_b0', 1, 0.5, note='small load on the sequencer wire')
inverter((mname(), mname()), 3600, -160, 'shift_b0', 'shift_early', 2, 1, note='drives the gates and the delay line')
delay = ['shift_early', 'shift_d1', 'shift_d2', 'shift_d3', 'shift_late']
for index in range(4):
    inverter((mname(), mname()), 4000, -400 + 240 * index, delay[index], delay[index + 1], 1, 0.5,
             note='delay line, the break-before-make gap' if index == 0 else None)
nor(4400, -400, 'shift_early', 'shift_late', 'estimate_raw', 2)
inverter((mname(), mname()), 4400, 80, 'estimate_raw', 'estimate_raw_b', 4, 2, 2, 1, 'predriver')
inverter((mname(), mname()), 4400, 320, 'estimate_raw_b', 'estimate', 24, 12, 6, 3,
         'about 0.7 pF of join, dummy and VOCM switch gates')
inverter((mname(), mname()), 4400, 560, 'estimate', 'estimate_b', 24, 12, 6, 3, 'same drive as the estimate buffer')
nand(4800, -400, 'shift_early', 'shift_late', 'shift_raw_b', 2)
inverter((mname(), mname()), 4800, 80, 'shift_raw_b', 'shift', 8, 4, 2, 1, 'about 0.2 pF of plate switch gates')
inverter((mname(), mname()), 4800, 320, 'shift', 'shift_b', 8, 4, 2, 1, 'same drive as the shift buffer')

# Correlated level shifting
# Outside LSH each load node Y is joined to its OTA output O and C_CLS holds Y - VOCM. In LSH the
# bottom plate moves from VOCM to O, so the loop drives O back near VOCM while Y keeps the estimate.
def level_shift(x, out, load, plate, first):
    tag = 'positive' if first else 'negative'
    same = None if first else 'matches the positive side'
    s.heading(f'{tag} level shift', x, 360)
    s.nmos(mname(), x, 460, out, 'estimate', load, 'VSS', 40, 0.25, 8,
           'Y-O join, 250 ohm worst at ss 0C against about 5 pF on Y' if first else same)
    s.pmos(mname(), x, 600, load, 'estimate_b', out, 'VDD', 120, 0.25, 24,
           'three times the nMOS, as every output-level gate' if first else same)
    s.nmos(mname(), x, 740, load, 'estimate_b', load, 'VSS', 20, 0.25, 4,
           'dummy, half of the join, takes back its charge on Y' if first else same)
    s.pmos(mname(), x, 880, load, 'estimate', load, 'VDD', 60, 0.25, 12, same)
    s.cmim(f'C{40 if first else 50}', x, 1020, load, plate, 18.26,
           'C_CLS, 0.5 pF, k = 0.1 against about 4.5 pF on Y, small for slew' if first else same)
    s.nmos(mname(), x + 400, 460, plate, 'estimate', 'VOCM', 'VSS', 10, 0.25, 2,
           'bottom plate to VOCM, 1.0k worst, pole with C_CLS above 150 MHz' if first else same)
    s.pmos(mname(), x + 400, 600, 'VOCM', 'estimate_b', plate, 'VDD', 30, 0.25, 6, same)
    s.nmos(mname(), x + 400, 740, plate, 'shift', out, 'VSS', 10, 0.25, 2,
           'bottom plate to O in LSH, same size' if first else same)
    s.pmos(mname(), x + 400, 880, out, 'shift_b', plate, 'VDD', 30, 0.25, 6, same)
    s.cpara(f'C{41 if first else 51}', x, 1160, load, 'VSS', '60f', 'Y wire to Cf, T/H and the next stage' if first else same)
    s.cpara(f'C{42 if first else 52}', x + 400, 1020, plate, 'VSS', '20f', 'C_CLS plate wire' if first else same)

level_shift(5200, 'OUTP', 'LOADP', 'plate_p', True)
level_shift(6000, 'OUTN', 'LOADN', 'plate_n', False)

# Switched C_O
# Transmission gates take C_O's top plate off O for the transfer, and its bottom plate stays at VSS.
# A switch on the bottom plate would let that plate follow O below VSS in the estimate and forward-bias
# its junction. The gates stay closed outside XFER, so no plate floats in power-down.
s.heading('C_O switches', 6800, 360)
s.nmos(mname(), 6800, 460, 'OUTP', 'output_connect', 'output_cap_p', 'VSS', 10, 0.25, 2,
       'L 0.25u for low threshold, with the pMOS 1.0k worst at ss 0C near VOCM')
s.pmos(mname(), 6800, 600, 'output_cap_p', 'output_connect_b', 'OUTP', 'VDD', 30, 0.25, 6,
       'three times the nMOS, as every output-level gate')
s.nmos(mname(), 7200, 460, 'OUTN', 'output_connect', 'output_cap_n', 'VSS', 10, 0.25, 2, 'matches the positive side')
s.pmos(mname(), 7200, 600, 'output_cap_n', 'output_connect_b', 'OUTN', 'VDD', 30, 0.25, 6, 'matches the positive side')
s.cpara('C60', 6800, 740, 'output_cap_p', 'VSS', '20f', 'C_O plate wire')
s.cpara('C61', 7200, 740, 'output_cap_n', 'VSS', '20f', 'matches C60')

s.heading('C_O buffers', 6800, -500)
inverter((mname(), mname()), 6800, -400, 'transfer', 'output_connect', 4, 2, 2, 1,
         'high outside XFER, a buffer of its own keeps the transfer edge as it was')
inverter((mname(), mname()), 6800, -160, 'output_connect', 'output_connect_b', 8, 4, 2, 1, 'pMOS gates of both C_O switches')

# Trim node park
# Through RST the trim node waits at VOCM, cut off from the diode-connected second stage so that no
# current flows into VOCM. The trim node's move at XFER scales with the supply as VOCM does, and with
# Cref at the sensor's rest capacitance it goes as far down at the fast capacitor corner as up at the
# slow one.
s.heading('Trim node park', 7600, 360)
s.nmos(mname(), 7600, 460, 'trim_drive', 'reset_b', 'trim', 'VSS', 10, 0.25, 2,
       'joins the second stage to the trim node outside RST, 1k worst, pole with C_trim near 150 MHz')
s.pmos(mname(), 7600, 600, 'trim', 'reset', 'trim_drive', 'VDD', 30, 0.25, 6, 'three times the nMOS')
s.nmos(mname(), 8000, 460, 'trim', 'reset', 'VOCM', 'VSS', 2, 0.25, 1, 'holds the trim node at VOCM in RST')
s.pmos(mname(), 8000, 600, 'VOCM', 'reset_b', 'trim', 'VDD', 6, 0.25, 1, 'three times the nMOS')
s.cpara('C62', 7600, 740, 'trim_drive', 'VSS', '10f', 'second stage output wire')


def write(outdir):
    s.save('%s/hubcap_cds.sch' % outdir)
    symbol('%s/hubcap_cds.sym' % outdir, ports)
