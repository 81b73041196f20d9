* hubcap_cds cut down to the lines that the loop opener reads
.subckt hubcap_th VDD VSS INP INN OUTP OUTN TRK
XC1 OUTP VSS cap_cmim w=36.5e-6 l=36.5e-6 m=1
.ends
.subckt hubcap_cds VDD VSS SP SN VBP
XM60 trim VBP VDD VDD sg13_lv_pmos w=24u l=1u ng=4 m=1
XC30 loop_first trim cap_cmim w=12.91e-6 l=12.91e-6 m=1
XC32 SP trim cap_cmim w=18.26e-6 l=18.26e-6 m=1
XC33 SN trim cap_cmim w=18.26e-6 l=18.26e-6 m=1
XC34 trim VSS cparasitic C=20f
.ends
