* hubcap_cds cut down to the lines that the loop opener reads
.subckt hubcap_th VDD VSS INP INN OUTP OUTN TRK
XC1 OUTP VSS cap_cmim w=36.5e-6 l=36.5e-6 m=1
.ends
.subckt hubcap_cds VDD VSS SP SN VBP VOCM
XM60 trim_drive VBP VDD VDD sg13_lv_pmos w=24u l=1u ng=4 m=1
XC30 loop_first trim cap_cmim w=12.91e-6 l=12.91e-6 m=1
XC32 SP trim cap_cmim w=18.26e-6 l=18.26e-6 m=1
XC33 SN trim cap_cmim w=18.26e-6 l=18.26e-6 m=1
XC34 trim VSS cparasitic C=20f
XM120 trim_drive reset_b trim VSS sg13_lv_nmos w=10u l=0.25u ng=2 m=1
XM122 trim reset VOCM VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1
.ends
