* HUBCAP readout, levels above the leaf cells

* analog chain, phases as ports
.subckt hubcap_core VDD VSS SENP SENN ROT OUTP OUTN PD_B INIT RST SMP CFV XFER TRK EXC
x_bias VDD VSS PD_B vbp vbpc vbnc vcmb vicm vocm hubcap_bias
x_ota VDD VSS sp sn aoutp aoutn vcmfb vbp vbpc vbnc PD_B hubcap_ota
x_cmfb VDD VSS aoutp aoutn vcmfb vocm vcmb RST SMP XFER INIT hubcap_cmfb
x_cds VDD VSS SENP SENN ROT sp sn aoutp aoutn vicm vocm RST SMP CFV XFER EXC vbp hubcap_cds
x_th VDD VSS aoutp aoutn OUTP OUTN TRK hubcap_th
.ends hubcap_core

* whole IP with the synthesised sequencer
* VDDD is the logic's own supply pin, joined to VDD on the board, so that each share can be measured.
.subckt hubcap_top VDD VDDD VSS CLK EN SENP SENN ROT OUTP OUTN RDY
x_seq VDDD VSS CLK EN pd_b init rst smp cfv xfer trk exc RDY hubcap_seq
x_core VDD VSS SENP SENN ROT OUTP OUTN pd_b init rst smp cfv xfer trk exc hubcap_core
.ends hubcap_top
