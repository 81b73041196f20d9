"""Device lists of the OTA and the bias generator, with the reason for each size."""

from sheet import Sheet, symbol


# Each device is a function that places it on a sheet at (x, y), so the sheet writer alone types
# out devices, labels and notes for every block.
def nmos(name, d, g, s, w, l, ng=1, comment=None, b="VSS"):
    return lambda sheet, x, y: sheet.nmos(name, x, y, d, g, s, b, w, l, ng, comment)


def pmos(name, d, g, s, w, l, ng=1, comment=None, b="VDD"):
    return lambda sheet, x, y: sheet.pmos(name, x, y, d, g, s, b, w, l, ng, comment)


def cmim(name, top, bottom, side, comment=None):
    return lambda sheet, x, y: sheet.cmim(name, x, y, top, bottom, side, comment)


def rppd(name, a, b, w, l, comment=None):
    return lambda sheet, x, y: sheet.rppd(name, x, y, a, b, "VSS", w, l, comment)


def cpara(name, net, c, comment=None, ground="VSS"):
    """An estimated wire load, the kit's cparasitic from net to ground."""
    return lambda sheet, x, y: sheet.cpara(name, x, y, net, ground, c, comment)


def ota(s):
    pins = [("VDD", "inout"), ("VSS", "inout"), ("INP", "in"), ("INN", "in"), ("OUTP", "out"), ("OUTN", "out"),
            ("VCMFB", "in"), ("VBP", "in"), ("VBPC", "in"), ("VBNC", "in"), ("PD_B", "in")]
    inputs = [
        pmos("M11", "tail", "VBP", "VDD", *s["m11"], comment=s["c_m11"]),
        pmos("M1", "fold_n", "INP", "tail", *s["in"], b="tail", comment=s["c_in"]),
        pmos("M1a", "diode_p", "INP", "tail", *s["in_a"], b="tail", comment=s["c_in_a"]),
        pmos("M2", "fold_p", "INN", "tail", *s["in"], b="tail", comment="matches M1"),
        pmos("M2a", "diode_n", "INN", "tail", *s["in_a"], b="tail", comment="matches M1a"),
    ]
    a = s["m3a"]
    sinks = [
        nmos("M3a", "src_3a", "diode_n", "VSS", *a, comment=s["c_m3a"]),
        nmos("M3b", "src_3b", "diode_p", "VSS", *s["m3b"], comment="n = 0.3 of M3a, cross-coupled"),
        nmos("M3", "fold_n", "diode_n", "VSS", *s["m3"], comment="m = 2"),
        nmos("M3c", "src_3c", "diode_n", "VSS", *s["m3c"], comment="p = 1"),
        nmos("M3d", "fold_n", "VCMFB", "VSS", *s["m3d"], comment=s["c_m3d"]),
        nmos("M4a", "src_4a", "diode_p", "VSS", *a, comment="matches M3a"),
        nmos("M4b", "src_4b", "diode_n", "VSS", *s["m3b"], comment="matches M3b"),
        nmos("M4", "fold_p", "diode_p", "VSS", *s["m3"], comment="matches M3"),
        nmos("M4c", "src_4c", "diode_p", "VSS", *s["m3c"], comment="matches M3c"),
        nmos("M4d", "fold_p", "VCMFB", "VSS", *s["m3d"], comment="matches M3d"),
    ]
    cascodes = [
        nmos("M5", "OUTN", "VBNC", "fold_n", *s["m5"], comment=s["c_m5"]),
        nmos("M5a", "diode_n", "VBNC", "src_3a", *s["m5a"], comment="wide-swing diode, gate of M3a on its drain"),
        nmos("M5b", "diode_n", "VBNC", "src_3b", *s["m5b"], comment="wider than its current needs, so that M3b and not its cascode sets n"),
        nmos("M5c", "mirror_p", "VBNC", "src_3c", *s["m5c"], comment="same density as M5"),
        nmos("M6", "OUTP", "VBNC", "fold_p", *s["m5"], comment="matches M5"),
        nmos("M6a", "diode_p", "VBNC", "src_4a", *s["m5a"], comment="matches M5a"),
        nmos("M6b", "diode_p", "VBNC", "src_4b", *s["m5b"], comment="matches M5b"),
        nmos("M6c", "mirror_n", "VBNC", "src_4c", *s["m5c"], comment="matches M5c"),
    ]
    sources = [
        pmos("M9", "casc_n", "mirror_n", "VDD", *s["m9"], comment=s["c_m9"]),
        pmos("M7", "OUTN", "VBPC", "casc_n", *s["m7"], comment=s["c_m7"]),
        pmos("M9b", "casc_9b", "mirror_n", "VDD", *s["m9b"], comment=s["c_m9b"]),
        pmos("M7b", "mirror_n", "VBPC", "casc_9b", *s["m7b"], comment="wide-swing diode, gate of M9 on its drain"),
        pmos("M10", "casc_p", "mirror_p", "VDD", *s["m9"], comment="matches M9"),
        pmos("M8", "OUTP", "VBPC", "casc_p", *s["m7"], comment="matches M7"),
        pmos("M10b", "casc_10b", "mirror_p", "VDD", *s["m9b"], comment="matches M9b"),
        pmos("M8b", "mirror_p", "VBPC", "casc_10b", *s["m7b"], comment="matches M7b"),
    ]
    power = [
        pmos("M12", "VBP", "PD_B", "VDD", 1, 0.13, comment="power-down, tail off"),
        pmos("M13", "mirror_n", "PD_B", "VDD", 1, 0.13, comment="power-down, M9 and M9b off"),
        pmos("M14", "mirror_p", "PD_B", "VDD", 1, 0.13, comment="power-down, M10 and M10b off"),
    ]
    groups = [("input pairs and tail", inputs), ("nMOS sinks", sinks), ("nMOS cascodes", cascodes),
              ("pMOS sources and cascodes", sources), ("power-down", power)]
    return pins, groups


def bias(s):
    pins = [("VDD", "inout"), ("VSS", "inout"), ("PD_B", "in"), ("VBP", "out"), ("VBPC", "out"), ("VBNC", "out"),
            ("VCMB", "out"), ("VICM", "out"), ("VOCM", "out")]
    core = [
        pmos("MP1", "reference", "VBP", "VDD", *s["mp1"], comment=s["c_mp1"]),
        rppd("R1", "reference", "VSS", *s["r1"], comment=s["c_r1"]),
        nmos("MN1", "loop", "reference", "VSS", *s["mn1"], comment=s["c_mn1"]),
        pmos("MP3", "cascode", "VBP", "VDD", *s["mp3"], comment=s["c_mp3"]),
        pmos("MP4", "loop", "reference", "cascode", *s["mp4"], comment=s["c_mp4"]),
        nmos("MN2", "VBP", "loop", "VSS", *s["mn2"], comment=s["c_mn2"]),
        pmos("MP2", "VBP", "VBP", "VDD", *s["mp2"], comment=s["c_mp2"]),
        cmim("C1", "loop", "VSS", s["c1"], comment=s["c_c1"]),
    ]
    branches = [
        nmos("MN3", "VBPC", "loop", "VSS", *s["mn2"], comment="10 uA, copy of MN2"),
        pmos("MP5", "VBPC", "VBPC", "VDD", *s["mp5"], comment=s["c_mp5"]),
        pmos("MP6", "VBNC", "VBP", "VDD", *s["mp2"], comment="10 uA, copy of MP2"),
        nmos("MN4", "VBNC", "VBNC", "VSS", *s["mn4"], comment=s["c_mn4"]),
        pmos("MP7", "VCMB", "VBP", "VDD", *s["mp2"], comment="10 uA, copy of MP2"),
        nmos("MN5", "VCMB", "VBNC", "replica", *s["mn5"], comment="replica of M5 at 10 uA, same L as M5"),
        nmos("MN6", "replica", "VCMB", "VSS", *s["mn6"], comment="replica of M3d at 10 uA, gate is VCMB"),
    ]
    startup = [
        pmos("MP8", "kick", "pd", "VDD", *s["mp8"], comment=s["c_mp8"]),
        nmos("MN7", "kick", "reference", "VSS", *s["mn7"], comment="pulls kick low once R1 carries current"),
        nmos("MN8", "VDD", "kick", "loop", *s["mn8"], comment=s["c_mn8"]),
        nmos("MN9", "kick", "pd", "VSS", 0.5, 0.13, comment="holds kick low in power-down"),
    ]
    power = [
        pmos("MP9", "pd", "PD_B", "VDD", 1, 0.13),
        nmos("MN10", "pd", "PD_B", "VSS", 0.5, 0.13),
        pmos("MP10", "VBP", "PD_B", "VDD", 1, 0.13, comment="pMOS gates to VDD"),
        pmos("MP11", "VBPC", "PD_B", "VDD", 1, 0.13),
        nmos("MN11", "loop", "pd", "VSS", 0.5, 0.13, comment="nMOS gates to VSS"),
        nmos("MN12", "VBNC", "pd", "VSS", 0.5, 0.13),
        nmos("MN13", "VCMB", "pd", "VSS", 0.5, 0.13),
    ]
    divider = [
        pmos("MP12", "divider_top", "pd", "VDD", *s["mp12"], comment=s["c_mp12"]),
        nmos("MN14", "divider_top", "pd", "VSS", 1, 0.13, comment="divider and its capacitors to VSS in power-down"),
        rppd("R2", "divider_top", "divider_mid", *s["rdiv"], comment=s["c_rdiv"]),
        rppd("R3", "divider_mid", "VOCM", *s["rdiv"]),
        rppd("R4", "VOCM", "VICM", *s["rdiv"]),
        rppd("R5", "VICM", "VSS", *s["rdiv"]),
        cmim("C2", "divider_top", "VOCM", s["c2"], comment=s["c_c2"]),
        cmim("C3", "VOCM", "VICM", s["c3"], comment="twice C2"),
        cmim("C4", "VICM", "VSS", s["c3"], comment="twice C2"),
    ]
    boost = [
        pmos("MP13", "timer", "VBP", "VDD", *s["mp3"], comment="1 uA into C11"),
        cmim("C11", "timer", "VSS", s["c11"], comment=s["c_c11"]),
        nmos("MN15", "timer", "pd", "VSS", 0.5, 0.13, comment="empties C11 in power-down"),
        pmos("MP14", "boost", "timer", "VDD", 1, 0.13),
        nmos("MN16", "boost", "timer", "VSS", 0.5, 0.13),
        pmos("MP15", "boost_b", "boost", "VDD", 1, 0.13),
        nmos("MN17", "boost_b", "boost", "VSS", 0.5, 0.13),
        pmos("MP16", "boost_supply", "pd", "VDD", *s["mp16"], comment=s["c_mp16"]),
        pmos("MP17", "boost_top", "boost_b", "boost_supply", *s["mp16"], comment="open once C11 has charged"),
        rppd("R6", "boost_top", "VICM", *s["r6"], comment=s["c_r6"]),
        rppd("R7", "VICM", "boost_bottom", *s["r7"], comment="a quarter of the string, as R5"),
        nmos("MN18", "boost_bottom", "boost", "boost_ground", *s["mn18"], comment="opens with MP17"),
        nmos("MN19", "boost_ground", "PD_B", "VSS", *s["mn18"], comment="open in power-down"),
    ]
    wires = [
        cpara("C5", "VBP", "30f", comment="bias line to the OTA, CMFB and CDS loop", ground="VDD"),
        cpara("C6", "VBPC", "30f", comment="cascode bias line", ground="VDD"),
        cpara("C7", "VBNC", "30f", comment="cascode bias line"),
        cpara("C8", "VCMB", "20f", comment="CMFB reference line"),
        cpara("C9", "VICM", "40f", comment="VICM line to every CDS switch"),
        cpara("C10", "VOCM", "30f", comment="VOCM line to the CMFB"),
    ]
    groups = [("reference core", core), ("cascode and common-mode bias", branches), ("start-up", startup),
              ("power-down", power), ("VICM and VOCM", divider), ("VICM start boost", boost),
              ("estimated wire loads", wires)]
    return pins, groups


def write(cell, build, sizes, outdir):
    pins, groups = build(sizes)
    ports = [(name, direction, "r" if direction == "out" else "l") for name, direction in pins]
    sheet = Sheet()
    sheet.header("write.py from sizes.py", sizes["title"], ports)
    sheet.columns(groups)
    sheet.save("%s/%s.sch" % (outdir, cell))
    symbol("%s/%s.sym" % (outdir, cell), ports)
