* HUBCAP readout, levels above the leaf cells

* estimated wires between the blocks, until the core is drawn
.subckt hubcap_wires VDD VSS AOUTP AOUTN LOADP LOADN VBP VICM VOCM RST SMP XFER LSH
x_outp AOUTP VSS cparasitic C=40f
x_outn AOUTN VSS cparasitic C=40f
x_loadp LOADP VSS cparasitic C=40f
x_loadn LOADN VSS cparasitic C=40f
x_vbp VBP VDD cparasitic C=40f
x_vicm VICM VSS cparasitic C=30f
x_vocm VOCM VSS cparasitic C=30f
x_rst RST VSS cparasitic C=30f
x_smp SMP VSS cparasitic C=30f
x_xfer XFER VSS cparasitic C=30f
x_lsh LSH VSS cparasitic C=30f
.ends hubcap_wires

* analog chain, phases as ports
* O (aoutp, aoutn) is the OTA output and Y (loadp, loadn) the load node that C_CLS shifts.
.subckt hubcap_core VDD VSS SENP SENN ROT OUTP OUTN PD_B INIT RST SMP CFV XFER LSH TRK EXC
x_bias VDD VSS PD_B vbp vbpc vbnc vcmb vicm vocm hubcap_bias
x_ota VDD VSS sp sn aoutp aoutn vcmfb vbp vbpc vbnc PD_B hubcap_ota
x_cmfb VDD VSS aoutp aoutn vcmfb vocm vcmb RST SMP XFER INIT hubcap_cmfb
x_cds VDD VSS SENP SENN ROT sp sn aoutp aoutn loadp loadn vicm vocm vbp RST SMP CFV XFER LSH EXC hubcap_cds
x_th VDD VSS loadp loadn OUTP OUTN TRK hubcap_th

x_wires VDD VSS aoutp aoutn loadp loadn vbp vicm vocm RST SMP XFER LSH hubcap_wires
.ends hubcap_core

* whole IP with the synthesised sequencer
* VDDD is the logic's own supply pin, joined to VDD on the board, so that each share can be measured.
.subckt hubcap_top VDD VDDD VSS CLK EN SENP SENN ROT OUTP OUTN RDY
x_seq VDDD VSS CLK EN pd_b init rst smp cfv xfer lsh trk exc RDY hubcap_seq
x_core VDD VSS SENP SENN ROT OUTP OUTN pd_b init rst smp cfv xfer lsh trk exc hubcap_core
.ends hubcap_top
