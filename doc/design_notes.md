# Design notes

Failures met while building the readout, each with its cause and the fix that stands now.

## Sequencer RTL unknown after time zero in d_cosim

The chain bench first held EN low from time zero. Icarus starts every register at X, and the flops clear only on a falling EN, so the RTL in d_cosim kept PD_B and the phases unknown (read as high by the bridge) for the whole run. The transistor-level gates have no such state, since their flops power up to a level and EN low clears them. The chain bench now holds EN high for the first nanosecond and then drops it, which resets the RTL exactly as a power-up with EN low resets the gates.

## Icarus picked the kit's primitives as top modules

Compiling the RTL together with the kit's cell models for the instantiated AND2 made Icarus elaborate every unused cell primitive as a root, which failed on the cells' user-defined primitives. The build names the top module with `-s hubcap_seq`.

## xschem netlists and still exits with code 10

xschem wrote a correct netlist of the track-and-hold and still exited with 10, which stopped make. The symbol declared every pin as inout while the schematic used input and output pins, and xschem counts that mismatch as an error. The symbols now carry the same directions as the schematic pins.

## Moving sensor capacitance as a behavioural source

A first sensor model set the stator charge with a behavioural source, Q = C(position) x V, differentiated in time. The derivative of a stepped position made the transient stop with a time step too small. The bench model now switches 0.125 pF units between the rotor and the stators with bench switches, and positions change only during RST, when the stators sit at VICM.

## Gate-level sequencer is slow in transient

The 58 sg13g2_stdcell cells of the sequencer took 4.5 minutes of one core for 1.6 us at ff_85C_1v32 (scratch run of the generated netlist alone, plain ngspice, 0.1 ns maximum step). Only the power and pdown benches simulate the gates, as the plan intends. The same run gave 0.53 uA of logic current in power-down with CLK running and 29 uA active.
