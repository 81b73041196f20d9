* hubcap_seq RTL in d_cosim (Icarus), pin-compatible with the gate netlist

* VDD and VSS only keep the pin list of the gate netlist. The bridges switch
* between 0 and the deck's vdd parameter and draw no supply current.
.subckt hubcap_seq_rtl VDD VSS CLK EN PD_B INIT RST SMP CFV XFER LSH TRK EXC RDY

* Inputs
aclock_in [CLK EN] [clk_d en_d] seq_input
.model seq_input adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* Logic
* Icarus maps the vectors onto the module's inputs and outputs in the order
* they are declared.
alogic [clk_d en_d] [pd_b_d init_d rst_d smp_d cfv_d xfer_d lsh_d trk_d exc_d rdy_d]
+ seq_logic
.model seq_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/seq/hubcap_seq.vvp"]

* Outputs
adrive [pd_b_d init_d rst_d smp_d cfv_d xfer_d lsh_d trk_d exc_d rdy_d]
+ [PD_B INIT RST SMP CFV XFER LSH TRK EXC RDY] seq_output
.model seq_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.2n t_fall=0.2n

.ends hubcap_seq_rtl
