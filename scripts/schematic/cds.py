"""Device list of the CDS network, typed out as an xschem schematic and symbol."""

from sheet import Sheet, symbol

ports = [('VDD', 'inout', 'l'), ('VSS', 'inout', 'l'), ('SENP', 'inout', 'l'), ('SENN', 'inout', 'l'),
         ('ROT', 'out', 'r'), ('SP', 'inout', 'r'), ('SN', 'inout', 'r'), ('OUTP', 'inout', 'r'), ('OUTN', 'inout', 'r'),
         ('VICM', 'in', 'l'), ('VOCM', 'in', 'l'), ('RST', 'in', 'l'), ('SMP', 'in', 'l'), ('CFV', 'in', 'l'),
         ('XFER', 'in', 'l'), ('EXC', 'in', 'l'), ('VBP', 'in', 'l')]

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

def side(x, sum_node, stator, far, free, out_own, out_far, rname, first):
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
    s.cmim(f'C{12 if first else 22}', x, 1440, sum_node, 'cref_drive', 26.2,
           'Cref, 1.03 pF, 3 % above the sensor rest capacitance so that the trim node stays in range' if first else 'matches C12')
    s.cpara(f'C{13 if first else 23}', x, 1580, sum_node, 'VSS', '50f', 'summing node wire' if first else 'matches C13')
    s.cpara(f'C{14 if first else 24}', x, 1700, free, 'VSS', '20f', 'C_LS free plate wire' if first else 'matches C14')

    s.heading(f'{tag} far plate', x + 600, 360)
    s.nmos(device(), x + 600, 460, far, 'transfer', out_far, 'VSS', 10, 0.25, 2,
           note('L 0.25u for low threshold, with the pMOS 1.0k worst at ss 0C, pole with 0.76 pF above 200 MHz'))
    s.pmos(device(), x + 600, 600, out_far, 'transfer_b', far, 'VDD', 30, 0.25, 6,
           note('three times the nMOS because the pMOS limits below VOCM'))
    s.nmos(device(), x + 600, 740, far, 'park', 'VOCM', 'VSS', 5, 0.25, 1,
           note('far plate to VOCM, 2.0k worst at ss 0C, only sees VOCM'))
    s.pmos(device(), x + 600, 880, 'VOCM', 'park_b', far, 'VDD', 15, 0.25, 3, note('three times the nMOS, as in the XFER switch'))
    s.cpara(f'C{15 if first else 25}', x + 600, 1020, far, 'VSS', '20f', 'far plate wire' if first else 'matches C15')
    s.cmim(f'C{16 if first else 26}', x + 600, 1160, out_far, 'VSS', 31.62,
           'C_O, 1.5 pF, keeps the OTA load nearly the same in every phase' if first else 'matches C16')
    s.cpara(f'C{17 if first else 27}', x + 600, 1300, out_far, 'VSS', '50f', 'output wire' if first else 'matches C17')

    if first:
        positive_names.extend(names)

# The Cf and C_LS on SP cross to OUTN, those on SN to OUTP.
side(-800, 'SP', 'SENP', 'far_p', 'free_p', 'OUTP', 'OUTN', 'R1', True)
side(400, 'SN', 'SENN', 'far_n', 'free_n', 'OUTN', 'OUTP', 'R2', False)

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
# parks the trim node near 0.45 V and keeps the amplifier out of saturation while S is tied to VICM.
s.heading('Input common-mode loop', 2200, -500)
s.pmos(mname(), 2200, -400, 'loop_tail', 'VBP', 'VDD', 'VDD', 10, 0.5, 2, '20 uA, twice MP2 of the bias')
s.pmos(mname(), 2200, -260, 'loop_mirror', 'SP', 'loop_tail', 'loop_tail', 4, 1, 1,
       'senses SP, gate load only')
s.pmos(mname(), 2200, -120, 'loop_mirror', 'SN', 'loop_tail', 'loop_tail', 4, 1, 1, 'senses SN, same device')
s.pmos(mname(), 2600, -260, 'loop_first', 'hold', 'loop_tail', 'loop_tail', 4, 1, 1, 'reference half, 2 mV offset sigma')
s.pmos(mname(), 2600, -120, 'loop_first', 'hold', 'loop_tail', 'loop_tail', 4, 1, 1, 'reference half')
s.nmos(mname(), 2200, 20, 'loop_mirror', 'loop_mirror', 'VSS', 'VSS', 2, 2, 1, 'mirror, 10 uA, long L for gain')
s.nmos(mname(), 2600, 20, 'loop_first', 'loop_mirror', 'VSS', 'VSS', 2, 2, 1, 'matches the diode')
s.pmos(mname(), 3000, -400, 'trim', 'VBP', 'VDD', 'VDD', 24, 1, 4,
       'about 30 uA, L 1u for gain with the trim node up to 0.8 V at 1.08 V')
s.nmos(mname(), 3000, 20, 'trim', 'loop_first', 'VSS', 'VSS', 6, 2, 2,
       'three times the mirror at the same density, L 2u raises the park level')
s.cmim('C30', 3000, 160, 'loop_first', 'trim', 12.91, 'Miller, 0.25 pF, loop settles with a 20 ns time constant')
s.nmos(mname(), 3000, 300, 'trim', 'reset', 'loop_first', 'VSS', 1, 0.13, 1,
       'diode-connects the second stage in RST')
s.pmos(mname(), 3000, 440, 'loop_first', 'reset_b', 'trim', 'VDD', 2, 0.13, 1,
       'the nMOS alone hardly conducts near 0.5 V at ss 0C')
s.nmos(mname(), 2600, 300, 'hold', 'reset', 'VICM', 'VSS', 0.5, 0.13, 1, 'samples VICM in RST')
s.nmos(mname(), 2600, 440, 'hold', 'reset_b', 'hold', 'VSS', 0.25, 0.13, 1, 'dummy, half of the sampling switch')
s.cmim('C31', 2600, 580, 'hold', 'VSS', 18.26, 'holds the reference, 0.5 pF against the gate coupling of the pair')
s.cmim('C32', 2200, 300, 'SP', 'trim', 18.26, 'trim, 0.5 pF, the smallest for which the trim swing stays within 0.24 to 0.80 V at every corner')
s.cmim('C33', 2200, 440, 'SN', 'trim', 18.26, 'matches C32')
s.cpara('C34', 3000, 580, 'trim', 'VSS', '20f', 'trim node wire')


def write(outdir):
    s.save('%s/hubcap_cds.sch' % outdir)
    symbol('%s/hubcap_cds.sym' % outdir, ports)
