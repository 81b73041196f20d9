# HUBCAP

HUBCAP is a switched-capacitor readout for the differential capacitive position sensor of a MEMS tilt mirror, on IHP SG13G2 with sg13_lv devices. It runs from 1.08 to 1.32 V over 0 to 85 C. After each enable it converts the sensor's capacitance difference at 2.5 MS/s into a held differential voltage, VDD (C1 - C2) / Cf, with Cf = 1 pF, so the output is ratiometric to the supply and full scale is 0.6 V at 1.2 V. The first sample that RDY marks comes 1.8 us after EN rises.

The amplifier is the single-stage multi-path OTA of Yavari and Moosazadeh ("A single-stage operational amplifier with enhanced transconductance and slew rate for switched-capacitor circuits", Analog Integrated Circuits and Signal Processing, 2014, section 2). Its split pMOS input pairs drive the nMOS and pMOS current sources through wide-swing cascode mirrors, and a cross-coupled pair with n = 0.3 sits on the diode loads. It stands in place of a folded cascode because every branch carries signal, which gives more transconductance and slew for the same current. Correlated level shifting (Gregoire and Moon, "An over-60 dB true rail-to-rail performance using correlated level shifting and an opamp with only 30 dB loop gain", IEEE Journal of Solid-State Circuits, 2008) takes the OTA back to the middle of its range for the last part of each transfer, so the held sample does not depend on the OTA's gain at the peak swing. The OTA and its CMFB are drawn in Magic with common-centroid input pairs.

```
              CLK  EN
               |   |
           +-----------+  PD_B INIT RST SMP CFV XFER LSH TRK EXC
           | sequencer |------------------------------------------+-- RDY
           +-----------+                                          |
 +------+  VBP VBPC VBNC VCMB VICM VOCM                           |
 | bias |-------------+-----------------+                         |
 +------+             |                 |                         |
           +---------------+  SP,SN  +-----+  O   +-------+  Y  +-----+
  SENP ----|      CDS      |-------->| OTA |----->| C_CLS |---->| T/H |-- OUTP
  SENN ----| Cf C_LS Cref  |<--------|     |--+   +-------+     |     |-- OUTN
  ROT  <---| C_O, drivers  |<--Cf from Y      |                 +-----+
           +---------------+         +------+ |
                                     | CMFB |<+  VCMFB to the OTA
                                     +------+
```

## Results

The datasheet, `doc/datasheet.md`, gives the figures of one run with their sources, the plots and the model's records. The tables below and the datasheet's are written by the same code (`doc/datasheet.py`) from the same run folders, so they cannot disagree. Each row is judged at tt_27C_1v20, ss_0C_1v08, ss_85C_1v08, ff_0C_1v32 and ff_85C_1v32 unless it names its corner. The worst value of a row is the one with the least margin to its limits, and the Blocks column says which blocks its bench simulates extracted (the OTA and CMFB, from Magic with capacitance only) and which from their schematics, with estimated wire loads and the kit's junction areas. signoff words every status of the readout as "on the schematic" because part of each netlist is. The sequencer's rows come from Icarus (RTL and gate netlist) and the stock OpenROAD flow, and the model's rows compare the model with a short chain at each corner.

<!-- specification tables: written by doc/datasheet.py -->

The readout, from the CI run of e5c563b, .ci/run on a clean clone with an empty HOME on 26 December 2026:

| Row | Limit | Worst | Where | Least | Greatest | Margin | Blocks | Status |
|---|---|---|---|---|---|---|---|---|
| Enable to a held sample within 0.1% of its final value | at most 2 us | 1.805 us | tt_27C_1v20 | 1.805 | 1.805 | 0.195 us | OTA and CMFB extracted; bias, CDS, T/H schematic | met |
| Error against the ideal charge transfer at the end of the transfer phase, % of FS | at most 0.5 % | 0.1099 % | ff_85C_1v32 | 0.001568 | 0.1099 | 0.3901 % | OTA and CMFB extracted; bias, CDS, T/H schematic | met |
| Closed-loop phase margin at the real feedback factor | at least 55 deg | 61.22 deg | ss_0C_1v08 | 61.22 | 63.65 | 6.221 deg | OTA and CMFB extracted; bias, CDS, T/H schematic | met |
| Cross-coupled load latched after start-up (1 = latched) | at most 0 | 0 | tt_27C_1v20 | 0 | 0 | 0 | OTA and CMFB extracted; bias, CDS, T/H schematic | met |
| Cross-coupled load latched after start-up, 30 mismatch samples | at most 0 | 0 | tt_27C_1v20 sample 1 | 0 | 0 | 0 | OTA and CMFB extracted; bias, CDS, T/H schematic | met |
| Differential slew rate | at least 60 V/us | 63.87 V/us | ss_85C_1v08 | 63.87 | 106.1 | 3.874 V/us | OTA and CMFB extracted; bias, CDS, T/H schematic | met |
| Output noise per sample after double sampling, rms, from .noise and sampled kT/C | at most 400 uV | 335.5 uV | ff_85C_1v32 | 278.5 | 335.5 | 64.52 uV | OTA and CMFB extracted; bias, CDS, T/H schematic | met |
| Active supply current, sequencer included | at most 0.8 mA | 0.7746 mA | tt_27C_1v20 | 0.7746 | 0.7746 | 0.0254 mA | OTA and CMFB extracted; bias, CDS, T/H schematic | met |
| Power-down supply current, sequencer included, clock running | at most 5 uA | 1.706 uA | ff_85C_1v32 | 1.706 | 1.706 | 3.294 uA | OTA and CMFB extracted; bias, CDS, T/H schematic | met |
| Open-loop DC gain | at least 66 dB | 61.24 dB | ss_85C_1v08 | 61.24 | 64.18 | -4.758 dB | OTA extracted; bias schematic | missed (stretch) |
| Closed-loop phase margin, stretch | at least 62 deg | 61.22 deg | ss_0C_1v08 | 61.22 | 63.65 | -0.7795 deg | OTA and CMFB extracted; bias, CDS, T/H schematic | missed (stretch) |
| Differential output offset after double sampling, no trim, sigma of 30 mismatch samples | reported | 0.6638 mV | tt_27C_1v20, sigma of 30 samples | 0.6638 | 0.6638 |  | OTA and CMFB extracted; bias, CDS, T/H schematic | reported (stretch) |
| Worst held-sample error over the position sweep, typical corner | at most 2 % | 0.06034 % | tt_27C_1v20 | 0.06034 | 0.06034 | 1.94 % | OTA and CMFB extracted; bias, CDS, T/H schematic | met |
| Worst held-sample error over the position sweep | at most 2 % | 0.1099 % | ff_85C_1v32 | 0.01137 | 0.1099 | 1.89 % | OTA and CMFB extracted; bias, CDS, T/H schematic | met |
| Common-mode feedback loop phase margin | at least 55 deg | 66.43 deg | ss_0C_1v08 | 66.43 | 81.82 | 11.43 deg | OTA and CMFB extracted; bias, CDS, T/H schematic | met |
| Enable to every bias current within 2% of its final value | at most 1 us | 0.6986 us | ss_85C_1v08 | 0.5639 | 0.6986 | 0.3014 us | OTA and CMFB extracted; bias, CDS, T/H schematic | met |
| Model against transistors, settled held output, % of FS | at most 0.1 % | 0.08833 % | ff_85C_1v32 | 0.016 | 0.08833 | 0.01167 % | model against OTA and CMFB extracted; bias, CDS, T/H schematic | met |
| Self-checking sequencer bench, failed checks | at most 0 | 0 | tt_27C_1v20 | 0 | 0 | 0 | RTL and gate netlist, Icarus | met |
| Outputs unknown after reset | at most 0 | 0 | tt_27C_1v20 | 0 | 0 | 0 | RTL and gate netlist, Icarus | met |
| Worst setup slack, slow and fast corners | at least 0 ns | 4.585 ns | tt_27C_1v20 | 4.585 | 4.585 | 4.585 ns | routed block, OpenROAD | met |
| Worst hold slack, slow and fast corners | at least 0 ns | 0.1526 ns | tt_27C_1v20 | 0.1526 | 0.1526 | 0.1526 ns | routed block, OpenROAD | met |
| Violations after detailed routing | at most 0 | 0 | tt_27C_1v20 | 0 | 0 | 0 | routed block, OpenROAD | met |
| Project bound, second reading S1: move of the summing nodes' common mode at XFER | at most 0.6 mV | 0.8448 mV | ff_85C_1v32 | 0.04679 | 0.8448 | -0.2448 mV | OTA and CMFB extracted; bias, CDS, T/H schematic | missed (project row) |
| Project bound, second reading S3: samples marked by RDY before the chain has settled | at most 0 | 0 | tt_27C_1v20 | 0 | 0 | 0 | OTA and CMFB extracted; bias, CDS, T/H schematic | met (project row) |
| Project bound, second reading S2: time constant of the track-and-hold | at most 7 ns | 2.763 ns | ss_0C_1v08 | 1.123 | 2.763 | 4.237 ns | T/H schematic | met (project row) |
| Project row: differential output offset after double sampling, mean of 30 mismatch samples | reported | -0.1745 mV | tt_27C_1v20, mean of 30 samples | -0.1745 | -0.1745 |  | OTA and CMFB extracted; bias, CDS, T/H schematic | reported (project row) |
| Project row: differential output offset after double sampling, 3 sigma of 30 mismatch samples | reported | -2.166 mV | tt_27C_1v20, 3sigma of 30 samples | -2.166 | 1.817 |  | OTA and CMFB extracted; bias, CDS, T/H schematic | reported (project row) |
| Project bound: held-sample error of the gate-level sequencer's first frame, % of FS | at most 0.5 % | 0.01793 % | tt_27C_1v20 | 0.01793 | 0.01793 | 0.4821 % | OTA and CMFB extracted; bias, CDS, T/H schematic | met (project row) |
| Project rule: least vds in the output stack at the peak swing, less 4 Ut + 20 mV | at least 0 mV | -78.8 mV | ss_85C_1v08 | -78.8 | 19.54 | -78.8 mV | OTA extracted; bias schematic | missed (project row) |
| Project bound: phase margin of the input common-mode loop, SMP and XFER at +-FS | at least 55 deg | 72.48 deg | ff_85C_1v32 | 72.48 | 74.94 | 17.48 deg | OTA and CMFB extracted; bias, CDS, T/H schematic | met (project row) |
| Project bound: OTA tail current from the bias generator, 360 uA within 15% | at least 306 and at most 414 uA | 339 uA | ss_85C_1v08 | 339 | 362.6 | 33.01 uA | OTA extracted; bias schematic | met (project row) |
| Project bound: differential pedestal of the track-and-hold at zero input | at most 0.06 mV | 0.00069 mV | ss_0C_1v08 | 0.000379 | 0.00069 | 0.05931 mV | T/H schematic | met (project row) |
| Project row: move of the held sample with LSH held low, % of FS | at least 0.3 % | 0.6466 % | ss_85C_1v08 | 0.6466 | 0.8955 | 0.3466 % | model against OTA and CMFB extracted; bias, CDS, T/H schematic | met (project row) |
| Project row: model against transistors, change of the held sample with LSH held low, % of the change | at most 10 % | 45.25 % | ff_85C_1v32 | 33.49 | 45.25 | -35.25 % | model against OTA and CMFB extracted; bias, CDS, T/H schematic | missed (project row) |
| Project row: move of the held sample at a 10 ns clock, % of FS | at least 0.3 % | 0.4281 % | ff_85C_1v32 | 0.4281 | 0.8179 | 0.1281 % | model against OTA and CMFB extracted; bias, CDS, T/H schematic | met (project row) |
| Project row: model against transistors, change of the held sample at a 10 ns clock, % of the change | at most 10 % | 145.8 % | ff_85C_1v32 | 27.47 | 145.8 | -135.8 % | model against OTA and CMFB extracted; bias, CDS, T/H schematic | missed (project row) |
| Project row: model against transistors, O's level at the end of LSH at +FS | at most 10 mV | 32.27 mV | ff_0C_1v32 | 7.096 | 32.27 | -22.27 mV | model against OTA and CMFB extracted; bias, CDS, T/H schematic | missed (project row) |
| Project bound: worst differential pedestal of the track-and-hold over its input range | at most 0.06 mV | 0.0155 mV | ff_0C_1v32 | 0.0101 | 0.0155 | 0.0445 mV | T/H schematic | met (project row) |
| Project bound: least margin of the trim node to 0.24 V and VDD - 0.28 V through one frame at +FS | at least 0 mV | 36.73 mV | ss_0C_1v08 | 36.73 | 299.2 | 36.73 mV | OTA and CMFB extracted; bias, CDS, T/H schematic | met (project row) |

The drawn core alone, extracted:

| Row | Limit | Worst | Where | Least | Greatest | Margin | Blocks | Status |
|---|---|---|---|---|---|---|---|---|
| Phase margin of the drawn OTA and CMFB at the real feedback factor | at least 55 deg | 56.63 deg | ff_85C_1v32 | 56.63 | 61.13 | 1.63 deg | OTA and CMFB extracted; bias schematic | met |

That whole `.ci/run` took 7613 CPU seconds (user and system, from `/usr/bin/time -v`) and 21.5 minutes. The seconds of each bench's runs below run from the first to the last write in each run's folder. Every run but seq_flow (OpenROAD on two threads) is one single-threaded process at a time (the model and icm_loop benches run their decks one after another), so a run's seconds bound its CPU seconds from above and equal them where it had a core to itself. They add up to 7592 s, against the 7613 CPU seconds of the whole run with its builds, layout and tests.

| Bench | Runs | Each run (s) | All runs (s) |
|---|---|---|---|
| model | 5 | 342 to 436 | 1941 |
| chain | 5 | 190 to 216 | 1035 |
| model_settling | 2 | 422 to 452 | 874 |
| noise | 5 | 118 to 160 | 697 |
| offset | 30 | 18 to 24 | 566 |
| startup | 35 | 11 to 16 | 456 |
| pdown | 1 | 444 | 444 |
| icm_loop | 5 | 52 to 58 | 274 |
| power | 1 | 259 | 259 |
| slew | 5 | 47 to 52 | 249 |
| loop | 5 | 21 to 44 | 138 |
| cm_loop | 5 | 19 to 40 | 137 |
| bias | 5 | 25 to 28 | 129 |
| ota_dc | 5 | 15 to 23 | 86 |
| th | 5 | 15 to 16 | 79 |
| faults/th_dummy_full_size/run/spec/th | 5 | 15 to 15 | 76 |
| faults/cross_coupled_strong/run/spec/startup | 5 | 12 to 14 | 64 |
| seq_flow | 1 | 46 | 46 |
| ota_ac | 5 | 3 to 8 | 24 |
| hubcap_amp amp_loop | 5 | 3 to 4 | 18 |
| faults/rdy_released_early/run/spec/seq_bench | 1 | 1 | 1 |
| seq_bench | 1 | 1 | 1 |
| seq_reset | 1 | 0 | 0 |

<!-- end of specification tables -->

Rows marked as project rows are the project's own: three bounds from the second reading of the plan (S1 to S3), the offset's mean and 3 sigma, the gate-level sequencer's one judged conversion, the design review's headroom rule for the output stack, the input common-mode loop's margin and its trim node's range, the bias's tail current, the T/H's pedestal at zero input and its worst pedestal over the input range, and the model's stress runs and O's level. What they miss is listed in `signoff/pending` with its figure: the summing-node move at ff_85C_1v32, the headroom rule, and the model's stress and O-level rows. The corner crossings (`make crossings`, doc/crossings.md), the drawn core's wire resistance (`make amp-rc`, doc/amp_rc.md) and a 10-sample mismatch run of the chain (`make mismatch`, design notes) are run outside CI.

![Layout of the OTA (left) and CMFB (right)](doc/hubcap_amp_layout.png)

## Operation

A conversion frame is 16 cycles of the 40 MHz clock. During RST the summing nodes and the free plates of the sampling capacitors C_LS go to VICM (VDD/4), the OTA outputs are shorted, so the CMFB alone holds them at VOCM, and C_O (1.5 pF a side) loads the outputs. SMP then closes the loop through C_LS and samples the OTA's offset on the summing nodes. At XFER the far plates of Cf move from VOCM to the load nodes Y and the rotor steps from VSS to VDD, so the charge difference of the sensor lands on Cf with the offset and its low-frequency noise removed. C_O is switched out for the whole transfer.

XFER has two parts. In the estimate (cycles 8 to 10) each load node Y is joined to its OTA output O, and the level-shift capacitor C_CLS (0.5 pF a side) holds Y - VOCM. In LSH (cycles 11 to 14) the join opens and the bottom plate of C_CLS moves from VOCM to O, so Y keeps the estimate while the loop, still closed through Cf, drives O back near VOCM. The estimate's error is then divided by 1 + k A beta, with k = C_CLS / (C_CLS + C_Y), and the OTA ends the transfer in the middle of its range, where its gain is highest. The CDS block makes the estimate phase as the break-before-make complement of LSH, and a half-size dummy on the Y side of each join switch takes back its channel charge. The track-and-hold (0.5 pF plus the 1.5 pF next stage a side) follows Y from cycle 8 and holds at the end of cycle 13.

Cref, 1.0 pF per side and driven opposite to the rotor, takes back the common-mode charge of the sensor's rest capacitance. Cref is a MIM capacitor and follows the capacitor corner while the sensor does not, so an input common-mode loop in the CDS network compares the mean of the summing nodes with a copy of VICM and drives two 0.5 pF trim capacitors through SMP and XFER. The trim node waits at VOCM through RST, cut off from its driver, and with Cref at the sensor's rest capacitance it moves about as far down at the fast capacitor corner as up at the slow one. It takes its current from the bias line VBP, a port the CDS block has beyond the plan's table.

| Cycle | 0-2 | 3-5 | 6 | 7 | 8-10 | 11-13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| RST | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| SMP | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| CFV | 1 | 1 | 1 | 0 | 0 | 0 | 0 | 0 |
| XFER | 0 | 0 | 0 | 0 | 1 | 1 | 1 | 0 |
| LSH | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 0 |
| TRK | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 |
| EXC | 0 | 0 | 0 | 0 | 1 | 1 | 1 | 1 |
| RDY | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 |

EN gates the clock through one sg13g2_and2_1 ahead of every flop and clears every flop when low. After two cycles of synchronisation the sequencer raises PD_B and holds RST and INIT for a 24-cycle start count, during which the bias settles and the CMFB is preset. RDY stays low in the first two frames after each enable, so its first pulse marks a settled sample. The flops have no power-on reset, so EN must be held low until VDD is within its range. RDY marks settled samples only after a rising edge of EN.

The bias is a constant-current reference: a self-biased loop forces the gate-source voltage of a device held near its zero-drift density across an rppd resistor, so the slow corner raises threshold and sheet resistance together. The OTA's tail stays within -4% and +3% of its typical 360 uA over the five corners.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, analog and logic (the benches feed the logic through its own branch, VDDD) |
| CLK | input | 40 MHz frame clock |
| EN | input | enable; low is power-down with the clock running, and EN must be low while VDD rises |
| SENP, SENN | inout | sensor stators, C1 on SENP |
| ROT | output | sensor rotor drive |
| OUTP, OUTN | output | held differential output, each side around VOCM |
| RDY | output | a settled sample is held |

## Building and checking

The project needs the machine's EDA image: xschem, ngspice 45, Icarus Verilog 13, Yosys with read_slang, Magic, netgen and KLayout, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), and the sign-off command `signoff`, which judges every figure against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

There are two configurations. `signoff/hubcap.toml` (kind models) holds every row of the readout and simulates the OTA and CMFB from their extracted layouts and the other blocks from their schematics. `signoff/hubcap_amp.toml` (kind analog) holds the drawn OTA and CMFB alone: the kit's KLayout DRC decks (which include the latch-up rule LU.b and the wide-metal spacing rules, so the project writes no check of its own for them), LVS, extraction and the phase margin of the amp_loop bench.

| Command | What it does |
|---|---|
| `make` | builds the netlists, the sequencer and its gate netlist and the layouts, and runs the chain at the typical corner, printing its held samples and figures |
| `make check` | the test command: builds everything, runs `signoff run` on both configurations whole, prints `signoff/pending` and runs the project's own tests (`python3 -m pytest -q tests`) |
| `make schematics` | types the OTA, bias, CDS and CMFB schematics out of their device lists in `scripts/schematic` |
| `make layout` | draws the OTA and CMFB from `layout/*.tcl` in Magic, into `build/layout` |
| `make layout-balance` | extracts the drawn OTA and CMFB as sign-off does and prints the wiring capacitance of both halves of each differential pair; it fails past 5% apart and is part of `make build` |
| `make amp-rc` | runs amp_loop on the drawn core with and without wire resistance at the five corners, outside CI, and writes `doc/amp_rc.md`; it fails where the crossover moves by more than 1% |
| `make layout-png` | draws `doc/hubcap_amp_layout.png` (needs `$PYTHON_EXE` with KLayout's module) |
| `make crossings` | runs the block benches and the chain at the corner crossings of `tb/crossings.toml`, outside CI, and writes `doc/crossings.md` |
| `make mismatch` | runs the chain with 10 fixed-seed mismatch samples at tt_27C_1v20, outside CI (`tb/mismatch.toml`) |
| `make seq-bench` | runs the sequencer's self-checking bench in Icarus on the RTL and the gate netlist side by side, and prints `failures` |
| `make seq-reset` | runs the sequencer's reset test in Icarus on both, and prints `unknown_outputs` |
| `make model-records RUN=folder RUN_NAME=name` | writes the model's long records into `doc/model/` from a finished run folder of the readout (default `build/signoff/hubcap`) |
| `make plots RUN=folder RUN_NAME=name` | the model's records, then `doc/frame.png`, `doc/gain.png`, `doc/noise.png` and `doc/transfer.png` for the datasheet from the same run folder, with `doc/plots/*.py` |
| `make datasheet RUN=folder AMP_RUN=folder RUN_NAME=name CI_TIME=file` | the plots, then `doc/datasheet.md` from `doc/datasheet.template.md` and the figures of the two configurations' run folders, and the README's specification tables and bench times from the same runs, with the whole CI run's CPU time from the report of `/usr/bin/time -v` in `CI_TIME` |
| `make seq-flow` | takes the sequencer through the stock OpenROAD flow into `build/flow` and prints its slack and route figures |

CI runs `.ci/run`, which installs its packages and calls `make check`.

## Sequencer layout

The sequencer is placed and routed by the kit's stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform ihp-sg13g2) through `flow/seq_flow.sh`, which `make seq-flow` and the bench seq_flow call. The flow runs its own Yosys synthesis of `rtl/hubcap_seq.sv`, and the gate netlist of `make seq` stays the one that the gate-level benches simulate. Every run starts afresh in its own folder (`build/flow`, or the bench's run folder) and takes about a minute and a half on two threads. To run the bench alone:

```
signoff sim signoff/hubcap.toml seq_flow --corner tt_27C_1v20 --out build/flow_sim
```

The configuration and constraints are in `flow/`. The flow repairs and times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% early and late derate on cells and nets. CLK has a 25 ns period, the phase outputs leave 5 ns of the cycle to the switch drivers, and EN is asynchronous, so it keeps only a 5 ns bound on its delay to the clock gate and the synchroniser, with no hold check. The net from CLK to the instantiated AND2 is marked dont_touch, so no buffer goes on it. Marking the gate itself would make global_connect skip it and leave its VDD and VSS open.

After the flow, `flow/seq_report.tcl` loads the final database with the slow and fast Liberty and the flow's one nominal extraction of the parasitics. It fails unless the routed CLK net reaches exactly one pin, an input of an sg13g2_and2 cell, and every cell's supply pins are connected. The script then prints the worst slack over both corners and the detailed router's violation count, which must match the entries of its DRC report. The flow's own `make lvs` is left out, because on this platform it runs no LVS and only writes 'LVS not supported on this platform'.

Figures of `signoff sim signoff/hubcap.toml seq_flow --corner tt_27C_1v20 --out build/flow_sim` on commit c1276a8:

| Figure | Value | Worst path |
|---|---|---|
| setup_slack_ns | 4.585 | the 5 ns bound from EN to the synchroniser, slow corner (the worst register path, to the SMP output, has 18.89 ns) |
| hold_slack_ns | 0.153 | bit 1 of the stage counter back to itself, fast corner (the worst removal check, at the INIT flop, has 0.166 ns) |
| route_violations | 0 | |

The block is 96.7 um square, with 1497 um2 of cells in the core at 43% utilisation. The platform's KLayout DRC (the flow's `make drc`, with its minimal deck `sg13g2_minimal.lydrc`) is not part of the bench. It was run on the result of `make seq-flow` at commit ffb7be4 (25 December 2026), whose flow gave the figures above again, and reported 15 results, one for each density and fill-coverage rule (AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d) and nothing else. Those rules are judged on the whole chip after metal fill.

## Model

`model/hubcap.py` predicts the held output of one conversion from the block benches at one corner. The estimate falls short of the ideal transfer by the integral of dV / A(V) over the gain curve of ota_dc, over the feedback factor of the loop bench, and by what its two-pole settling with slewing leaves in three cycles. The level shift starts from that shortfall less the charge that the join and C_CLS plate switches leave on Y as they change over (the join bench), divides the sum by 1 + A beta_shift, with beta_shift the loop bench's feedback factor from O to S through C_CLS, and settles O's return to the centre in its own two poles, which Y follows through k = beta_shift / beta. The T/H adds its pedestal and droop at the held level (th), the offset bench gives the injection at zero input, the output common mode that the CMFB leaves, and the summing nodes' common-mode move from the offset sample to the hold, which the sensor's asymmetry turns into a gain error of -dS / VDD. That move depends on the position, so the offset bench runs at +FS as well, and the model takes it as even in d between the two runs. Noise per event is the noise bench's, spread over the position by the even law a0 + a2 d^2 that the circuit's symmetry allows, and the start time counts the synchroniser, the start count and the two frames that RDY leaves out.

The bench `model` (`tb/model.py`) runs ota_dc, th, join, loop, slew and the whole-core offset deck at its corner, then a short chain through the same header and netlist: two frames at +FS that RDY leaves out, then -FS, -3FS/4, -FS/2, 0, +FS/2, +3FS/4 and +FS. It prints `error_pct_fs`, the worst difference between the model and the chain's held samples in % of FS (the locked agreement row), beside `ideal_error_pct_fs`, the same against the ideal transfer alone, each term of the model's budget at +FS, and O's level at the end of LSH against the model's (`ota_level_error_mv`).

Three terms are whole-core figures, not block-bench ones: the injection and the CMFB residue at d = 0, and the summing nodes' common-mode move at d = 0 and +FS, all from the offset deck, which is the analog core with the sensor. Those are positions where the model is judged, so its agreement at 0 and +FS is partly by construction, and the chain's other five positions are not.

At ss_85C_1v08 and ff_85C_1v32, where the OTA's terms are largest, the bench adds two stress runs. In one, LSH is held low, so the estimate alone sets the held sample. In the other, a short chain of its own runs at a 10 ns clock, which cuts the estimate, the level shift and the input common-mode loop short. That one is a bench of its own, `model_settling` (`tb/model.py --settling`), with a nominal chain cut to +-FS for its reference, so that neither run takes ten minutes. The offset deck is rerun at each condition. Each stress must move the held sample by at least 0.3% FS from the nominal chain (`stress_estimate_change_pct_fs`, `stress_settling_change_pct_fs`), and the model must predict that move within 10% (`stress_estimate_change_error_pct`, `stress_settling_change_error_pct`); each stress line also prints the share of the predicted move that the whole-core terms carry. These are project rows with goals, and what they miss is listed in `signoff/pending`. `make model-records` writes the records too long for CI from a finished run: the transfer over 33 positions, the noise against position with every event of the noise bench, the settling against sample rate and the first ready sample from EN. `tests/test_model.py` checks each term against a case with a known answer, and `tests/test_model_bench.py` runs the bench on canned logs.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf blocks: hubcap_bias, hubcap_ota, hubcap_cmfb, hubcap_cds (generated by `scripts/schematic`), hubcap_th |
| `layout/` | Magic scripts of the OTA and CMFB, with their shared drawing procedures |
| `spice/hubcap_top.spice` | the analog chain, its estimated wires and the whole IP, hand-written |
| `rtl/hubcap_seq.sv` | sequencer; `scripts/synth_seq.ys` and `scripts/seq_netlist.py` make its gate netlist |
| `flow/` | the sequencer's ORFS configuration, constraints, flow hooks, and the script that runs it and checks the result |
| `model/` | the readout's model (`hubcap.py`), the readers of the block benches' output, and the long records |
| `tb/` | ngspice benches, the sensor model, the chain's post script, the runners of the icm_loop and model benches, the sequencer's Icarus benches, and the configurations of the crossing and mismatch runs |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the project's own measurement and model code, their cases, and planted faults in `tests/faults` |
| `doc/` | datasheet (generated by `doc/datasheet.py` from its template), design review, design notes, the crossing table, the model's records in `doc/model/`, the plot scripts in `doc/plots/` and the plots |
