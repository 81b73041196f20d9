# HUBCAP

HUBCAP is a switched-capacitor readout for the differential capacitive position sensor of a MEMS tilt mirror, on IHP SG13G2 with sg13_lv devices. It runs from 1.08 to 1.32 V over 0 to 85 C. After each enable it converts the sensor's capacitance difference at 2.5 MS/s into a held differential voltage, VDD (C1 - C2) / Cf, with Cf = 1 pF, so the output is ratiometric to the supply and full scale is 0.6 V at 1.2 V. The first sample that RDY marks comes 1.8 us after EN rises.

The amplifier is the single-stage multi-path OTA of Yavari and Moosazadeh ("A single-stage operational amplifier with enhanced transconductance and slew rate for switched-capacitor circuits", Analog Integrated Circuits and Signal Processing, 2014, section 2). Its split pMOS input pairs drive the nMOS and pMOS current sources through wide-swing cascode mirrors, and a cross-coupled pair with n = 0.3 sits on the diode loads. We use it in place of a folded cascode because every branch carries signal, which gives more transconductance and slew for the same current.

```
              CLK  EN
               |   |
           +-----------+  PD_B INIT RST SMP CFV XFER TRK EXC
           | sequencer |--------------------------------------+-- RDY
           +-----------+                                      |
 +------+  VBP VBPC VBNC VCMB VICM VOCM                       |
 | bias |-------------+-----------------+                     |
 +------+             |                 |                     |
           +---------------+  SP,SN  +-----+  +------+    +-------+
  SENP ----|      CDS      |-------->| OTA |->| CMFB |    |  T/H  |-- OUTP
  SENN ----| Cf C_LS Cref  |<--------|     |--+------+--->|       |-- OUTN
  ROT  <---| C_O, drivers  |         +-----+   VCMFB      +-------+
           +---------------+
```

## Operation

A conversion frame is 16 cycles of the 40 MHz clock. During RST the summing nodes and the free plates of the level-shift capacitors C_LS go to VICM (VDD/4) and the outputs are shorted, so the CMFB alone holds them at VOCM. SMP then closes the loop through C_LS and samples the OTA's offset on the summing nodes. At XFER the far plates of Cf move from VOCM to the outputs and the rotor steps from VSS to VDD, so the charge difference of the sensor lands on Cf with the offset and its low-frequency noise removed. The track-and-hold follows the outputs for 150 ns and holds the result for the next stage. Cref, 1 pF per side and driven opposite to the rotor, takes back the common-mode charge of the sensor's rest capacitance.

| Cycle | 0-2 | 3-5 | 6 | 7 | 8-13 | 14 | 15 |
|---|---|---|---|---|---|---|---|
| RST | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| SMP | 0 | 1 | 0 | 0 | 0 | 0 | 0 |
| CFV | 1 | 1 | 1 | 0 | 0 | 0 | 0 |
| XFER | 0 | 0 | 0 | 0 | 1 | 1 | 0 |
| TRK | 0 | 0 | 0 | 0 | 1 | 0 | 0 |
| EXC | 0 | 0 | 0 | 0 | 1 | 1 | 1 |
| RDY | 0 | 0 | 0 | 0 | 0 | 1 | 0 |

EN gates the clock through one sg13g2_and2_1 ahead of every flop and clears every flop when low. After two cycles of synchronisation the sequencer raises PD_B and holds RST and INIT for a 24-cycle start count, during which the bias settles and the CMFB is preset. RDY stays low in the first two frames after each enable, so its first pulse marks a settled sample.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, analog and logic (the benches feed the logic through its own branch, VDDD) |
| CLK | input | 40 MHz frame clock |
| EN | input | enable; low is power-down with the clock running |
| SENP, SENN | inout | sensor stators, C1 on SENP |
| ROT | output | sensor rotor drive |
| OUTP, OUTN | output | held differential output, each side around VOCM |
| RDY | output | a settled sample is held |

## Results

The results table is that of the CI run named in the datasheet section below. Every figure comes from the schematic (no layout has been drawn yet), and each row is judged at the corners tt_27C_1v20, ss_0C_1v08, ss_85C_1v08, ff_0C_1v32 and ff_85C_1v32. Rows not yet met stand in `signoff/pending` with their best figure.

RESULTS

## Building and checking

The project needs the machine's EDA image: xschem, ngspice 45, Icarus Verilog 13, Yosys with read_slang, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), and the sign-off command `signoff`, which judges every figure against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the netlists, the sequencer and its gate netlist, and runs the chain at the typical corner, printing its held samples and figures |
| `make check` | the test command: builds everything, runs `signoff run signoff/hubcap.toml` whole, prints `signoff/pending` and runs the project's own tests (`python3 -m pytest -q tests`) |
| `make schematics` | types the OTA, bias, CDS and CMFB schematics out of their device lists in `scripts/schematic` |

CI runs `.ci/run`, which installs its packages and calls `make check`.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf blocks: hubcap_bias, hubcap_ota, hubcap_cmfb, hubcap_cds (generated by `scripts/schematic`), hubcap_th |
| `spice/hubcap_top.spice` | the analog chain and the whole IP, hand-written |
| `rtl/hubcap_seq.sv` | sequencer; `scripts/synth_seq.ys` and `scripts/seq_netlist.py` make its gate netlist |
| `tb/` | ngspice benches, the sensor model and the chain's post script |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the project's own measurement code, and planted faults in `tests/faults` |
| `doc/` | design review and design notes |
