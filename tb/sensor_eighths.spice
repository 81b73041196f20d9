* Sensor bench model in eighths of full scale, for the model bench's short chain

* As hubcap_sensor, with POS from 0 to 4, but each 0.125 pF unit is two 0.0625 pF halves that
* switch at quarter steps of POS. d = (POS - 2) x 0.125 pF at every multiple of 0.5.
.subckt hubcap_sensor_eighths ROT SENP SENN POS VSS
Rrot ROT rotor 100
Crot rotor VSS 1p
Rsp SENP statp 100
Rsn SENN statn 100
Cwp SENP VSS 0.5p
Cwn SENN VSS 0.5p
Cx statp statn 20f

* rest capacitance
C1 rotor statp 0.75p
C2 rotor statn 0.75p

* moving halves
Eneg neg VSS vol='4 - v(POS, VSS)'
S1a rotor p1 POS VSS half1
S1b rotor p2 POS VSS half2
S1c rotor p3 POS VSS half3
S1d rotor p4 POS VSS half4
S1e rotor p5 POS VSS half5
S1f rotor p6 POS VSS half6
S1g rotor p7 POS VSS half7
S1h rotor p8 POS VSS half8
S2a rotor n1 neg VSS half1
S2b rotor n2 neg VSS half2
S2c rotor n3 neg VSS half3
S2d rotor n4 neg VSS half4
S2e rotor n5 neg VSS half5
S2f rotor n6 neg VSS half6
S2g rotor n7 neg VSS half7
S2h rotor n8 neg VSS half8
Cp1 p1 statp 62.5f
Cp2 p2 statp 62.5f
Cp3 p3 statp 62.5f
Cp4 p4 statp 62.5f
Cp5 p5 statp 62.5f
Cp6 p6 statp 62.5f
Cp7 p7 statp 62.5f
Cp8 p8 statp 62.5f
Cn1 n1 statn 62.5f
Cn2 n2 statn 62.5f
Cn3 n3 statn 62.5f
Cn4 n4 statn 62.5f
Cn5 n5 statn 62.5f
Cn6 n6 statn 62.5f
Cn7 n7 statn 62.5f
Cn8 n8 statn 62.5f
.model half1 sw vt=0.25 vh=0.05 ron=1 roff=1e13
.model half2 sw vt=0.75 vh=0.05 ron=1 roff=1e13
.model half3 sw vt=1.25 vh=0.05 ron=1 roff=1e13
.model half4 sw vt=1.75 vh=0.05 ron=1 roff=1e13
.model half5 sw vt=2.25 vh=0.05 ron=1 roff=1e13
.model half6 sw vt=2.75 vh=0.05 ron=1 roff=1e13
.model half7 sw vt=3.25 vh=0.05 ron=1 roff=1e13
.model half8 sw vt=3.75 vh=0.05 ron=1 roff=1e13
.ends hubcap_sensor_eighths
