* Sensor bench model with its wires

* POS counts the 0.125 pF units switched in at C1 (0 to 4), and C2 takes the rest,
* so d = (POS - 2) x 0.125 pF. Positions change only during RST, while the stators sit at VICM.
.subckt hubcap_sensor ROT SENP SENN POS VSS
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

* moving units
Eneg neg VSS vol='4 - v(POS, VSS)'
S1a rotor p1 POS VSS unit1
S1b rotor p2 POS VSS unit2
S1c rotor p3 POS VSS unit3
S1d rotor p4 POS VSS unit4
S2a rotor n1 neg VSS unit1
S2b rotor n2 neg VSS unit2
S2c rotor n3 neg VSS unit3
S2d rotor n4 neg VSS unit4
Cp1 p1 statp 0.125p
Cp2 p2 statp 0.125p
Cp3 p3 statp 0.125p
Cp4 p4 statp 0.125p
Cn1 n1 statn 0.125p
Cn2 n2 statn 0.125p
Cn3 n3 statn 0.125p
Cn4 n4 statn 0.125p
.model unit1 sw vt=0.5 vh=0.1 ron=1 roff=1e13
.model unit2 sw vt=1.5 vh=0.1 ron=1 roff=1e13
.model unit3 sw vt=2.5 vh=0.1 ron=1 roff=1e13
.model unit4 sw vt=3.5 vh=0.1 ron=1 roff=1e13
.ends hubcap_sensor

* The same sensor with fixed capacitors, for .ac and .noise, where ngspice opens every sw switch.
* D is C1 - 1 pF, from -0.25 to 0.25 pF.
.subckt hubcap_sensor_fixed ROT SENP SENN VSS d=0
Rrot ROT rotor 100
Crot rotor VSS 1p
Rsp SENP statp 100
Rsn SENN statn 100
Cwp SENP VSS 0.5p
Cwn SENN VSS 0.5p
Cx statp statn 20f
C1 rotor statp {1p + d}
C2 rotor statn {1p - d}
.ends hubcap_sensor_fixed
