// Self-checking bench of hubcap_seq, RTL and gate netlist side by side

`timescale 1ns/1ps

package hubcap_seq_frame;

    // Output bits
    localparam int BIT_PD_B = 0;
    localparam int BIT_INIT = 1;
    localparam int BIT_RST  = 2;
    localparam int BIT_SMP  = 3;
    localparam int BIT_CFV  = 4;
    localparam int BIT_XFER = 5;
    localparam int BIT_LSH  = 6;
    localparam int BIT_TRK  = 7;
    localparam int BIT_EXC  = 8;
    localparam int BIT_RDY  = 9;
    localparam int OUTPUTS  = 10;

    // Frame table, bit n set where the output is high in cycle n
    localparam logic [15:0] RST_CYCLES  = 16'b0000_0000_0000_0111;
    localparam logic [15:0] SMP_CYCLES  = 16'b0000_0000_0011_1000;
    localparam logic [15:0] CFV_CYCLES  = 16'b0000_0000_0111_1111;
    localparam logic [15:0] XFER_CYCLES = 16'b0111_1111_0000_0000;
    localparam logic [15:0] LSH_CYCLES  = 16'b0111_1000_0000_0000;
    localparam logic [15:0] TRK_CYCLES  = 16'b0011_1111_0000_0000;
    localparam logic [15:0] EXC_CYCLES  = 16'b1111_1111_0000_0000;
    localparam logic [15:0] RDY_CYCLES  = 16'b0100_0000_0000_0000;

    // Start-up
    localparam int SYNC_EDGES   = 2;
    localparam int START_CYCLES = 24;
    localparam int FRAME_CYCLES = 16;
    localparam int QUIET_FRAMES = 2;

    // Clock edge, counted from EN rising, that starts frame 0
    localparam int FIRST_FRAME_EDGE = SYNC_EDGES + START_CYCLES + 1;

    function automatic string output_name(input int index);
        case (index)
            BIT_PD_B: return "PD_B";
            BIT_INIT: return "INIT";
            BIT_RST:  return "RST";
            BIT_SMP:  return "SMP";
            BIT_CFV:  return "CFV";
            BIT_XFER: return "XFER";
            BIT_LSH:  return "LSH";
            BIT_TRK:  return "TRK";
            BIT_EXC:  return "EXC";
            default:  return "RDY";
        endcase
    endfunction

    // Outputs after a number of gated clock edges since EN rose
    function automatic logic [OUTPUTS-1:0] expected_outputs(input int edges);
        logic [OUTPUTS-1:0] value;
        int cycle;
        int frame;

        value = '0;
        if (edges > SYNC_EDGES) begin
            value[BIT_PD_B] = 1'b1;
            if (edges < FIRST_FRAME_EDGE) begin
                value[BIT_INIT] = 1'b1;
                value[BIT_RST]  = 1'b1;
                value[BIT_CFV]  = 1'b1;
            end else begin
                cycle = (edges - FIRST_FRAME_EDGE) % FRAME_CYCLES;
                frame = (edges - FIRST_FRAME_EDGE) / FRAME_CYCLES;
                value[BIT_RST]  = RST_CYCLES[cycle];
                value[BIT_SMP]  = SMP_CYCLES[cycle];
                value[BIT_CFV]  = CFV_CYCLES[cycle];
                value[BIT_XFER] = XFER_CYCLES[cycle];
                value[BIT_LSH]  = LSH_CYCLES[cycle];
                value[BIT_TRK]  = TRK_CYCLES[cycle];
                value[BIT_EXC]  = EXC_CYCLES[cycle];
                value[BIT_RDY]  = RDY_CYCLES[cycle] && frame >= QUIET_FRAMES;
            end
        end
        return value;
    endfunction

    function automatic string outputs_not_low(input logic [OUTPUTS-1:0] out);
        string listed;

        listed = "";
        for (int i = 0; i < OUTPUTS; i++)
            if (out[i] !== 1'b0)
                listed = {listed, " ", output_name(i), " ", $sformatf("%b", out[i])};
        return listed;
    endfunction

    function automatic string phase_name(input int edges);
        if (edges <= SYNC_EDGES)
            return $sformatf("synchroniser edge %0d", edges);
        if (edges < FIRST_FRAME_EDGE)
            return $sformatf("start cycle %0d", edges - SYNC_EDGES - 1);
        return $sformatf("frame %0d cycle %0d", (edges - FIRST_FRAME_EDGE) / FRAME_CYCLES,
                         (edges - FIRST_FRAME_EDGE) % FRAME_CYCLES);
    endfunction

endpackage


// Checks one netlist's outputs against the frame table and the phase rules
module hubcap_seq_check
    import hubcap_seq_frame::*;
#(
    parameter string NAME = "rtl",
    parameter int REPORT_LIMIT = 20,
    parameter realtime CLEAR_BOUND = 1.0,
    parameter realtime SETTLE = 0.01
) (
    input logic CLK,
    input logic EN,
    input int edges,
    input bit runt,
    input logic [OUTPUTS-1:0] out
);

    int failures = 0;
    int samples = 0;

    // The flop that takes EN's rise and a clock edge at once may count the edge or
    // not, so the count it follows is read from PD_B's rise: 0 counts the runt
    // edge, 1 skips it, -1 is not known yet.
    int skipped = -1;
    int window_samples = 0;
    logic [OUTPUTS-1:0] previous;
    logic [OUTPUTS-1:0] before_previous;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("%s at %0.2f ns: %s", NAME, $realtime, message);
        else if (failures == REPORT_LIMIT + 1)
            $display("%s: further failures counted, not listed", NAME);
    endtask

    function automatic bit rose(input int index);
        return previous[index] === 1'b0 && out[index] === 1'b1;
    endfunction

    function automatic bit fell(input int index);
        return previous[index] === 1'b1 && out[index] === 1'b0;
    endfunction

    // Once a cycle, at the falling edge
    always @(negedge CLK) begin
        int counted;
        logic [OUTPUTS-1:0] expected;

        samples++;
        if (EN !== 1'b1) begin
            if (out !== '0)
                fail({"with EN low:", outputs_not_low(out)});
            skipped = -1;
            window_samples = 0;
        end else begin

            // Count followed
            if (skipped < 0 && out[BIT_PD_B] === 1'b1) begin
                if (edges == SYNC_EDGES + 1)
                    skipped = 0;
                else if (runt && edges == SYNC_EDGES + 2)
                    skipped = 1;
                else begin
                    fail($sformatf("PD_B rose after %0d clock edges", edges));
                    skipped = 0;
                end
            end
            if (skipped >= 0)
                counted = edges - skipped;
            else
                counted = edges - runt;

            // Frame table
            expected = expected_outputs(counted);
            for (int i = 0; i < OUTPUTS; i++)
                if (out[i] !== expected[i])
                    fail($sformatf("%s is %b in %s, expected %b", output_name(i), out[i],
                                   phase_name(counted), expected[i]));

            // Phase order
            if (window_samples >= 2) begin
                if (rose(BIT_SMP) && !(previous[BIT_RST] && !out[BIT_RST]))
                    fail("SMP did not start on the edge that ended RST");
                if (fell(BIT_CFV) && !(before_previous[BIT_SMP] && !previous[BIT_SMP]))
                    fail("CFV did not end one cycle after SMP");
                if (rose(BIT_XFER) && !(before_previous[BIT_CFV] && !previous[BIT_CFV]))
                    fail("XFER did not start one cycle after CFV ended");
                if (rose(BIT_XFER) && (previous[BIT_RST] || previous[BIT_SMP] || previous[BIT_CFV]))
                    fail("no idle cycle ahead of XFER");
                if (rose(BIT_LSH) && !previous[BIT_XFER])
                    fail("LSH started outside XFER");
                if (fell(BIT_TRK) && !out[BIT_XFER])
                    fail("TRK did not fall before XFER");
                if (fell(BIT_XFER) && !(before_previous[BIT_TRK] && !previous[BIT_TRK]))
                    fail("TRK did not fall one cycle before XFER");
                if (fell(BIT_XFER) && out[BIT_LSH])
                    fail("LSH outlasted XFER");
                if (rose(BIT_RST) && previous[BIT_PD_B]
                    && !(before_previous[BIT_XFER] && !previous[BIT_XFER]))
                    fail("RST did not start one cycle after XFER ended");
                if (out[BIT_RDY] === 1'b1 && previous[BIT_RDY] === 1'b1)
                    fail("RDY high for more than one cycle");
                if (out[BIT_RDY] === 1'b1 && !(out[BIT_XFER] && !out[BIT_TRK]))
                    fail("RDY outside the hold of XFER");
            end

            window_samples++;
        end
        before_previous = previous;
        previous = out;
    end

    // Overlap at any time, once the outputs have settled
    always @(out) begin
        #(SETTLE);
        if ((out[BIT_RST] === 1'b1) + (out[BIT_SMP] === 1'b1) + (out[BIT_XFER] === 1'b1) > 1)
            fail($sformatf("RST, SMP and XFER overlap (%b%b%b)", out[BIT_RST], out[BIT_SMP],
                           out[BIT_XFER]));
        if (out[BIT_LSH] === 1'b1 && out[BIT_XFER] !== 1'b1)
            fail("LSH high outside XFER");
    end

    // EN low clears every output without a clock
    always @(negedge EN) begin
        #(CLEAR_BOUND);
        if (EN === 1'b0 && out !== '0)
            fail({$sformatf("%0.1f ns after EN fell:", CLEAR_BOUND), outputs_not_low(out)});
    end

endmodule


module hubcap_seq_tb;
    import hubcap_seq_frame::*;

    localparam realtime HALF_PERIOD = 12.5;
    localparam int PERIOD_NS = 25;
    localparam int LONG_FRAMES = 20;
    localparam int SWEEP_FRAMES = 4;
    localparam int DROP_FRAMES = 3;
    localparam realtime WATCHDOG = 2.0e6;

    logic CLK = 1'b0;
    logic EN;
    wire [OUTPUTS-1:0] rtl_out;
    wire [OUTPUTS-1:0] gate_out;

    int edges = 0;
    bit runt = 1'b0;
    int windows = 0;

    // Devices under test
    hubcap_seq rtl (
        .CLK(CLK), .EN(EN),
        .PD_B(rtl_out[BIT_PD_B]), .INIT(rtl_out[BIT_INIT]), .RST(rtl_out[BIT_RST]),
        .SMP(rtl_out[BIT_SMP]), .CFV(rtl_out[BIT_CFV]), .XFER(rtl_out[BIT_XFER]),
        .LSH(rtl_out[BIT_LSH]), .TRK(rtl_out[BIT_TRK]), .EXC(rtl_out[BIT_EXC]),
        .RDY(rtl_out[BIT_RDY])
    );

    hubcap_seq_gates gates (
        .CLK(CLK), .EN(EN),
        .PD_B(gate_out[BIT_PD_B]), .INIT(gate_out[BIT_INIT]), .RST(gate_out[BIT_RST]),
        .SMP(gate_out[BIT_SMP]), .CFV(gate_out[BIT_CFV]), .XFER(gate_out[BIT_XFER]),
        .LSH(gate_out[BIT_LSH]), .TRK(gate_out[BIT_TRK]), .EXC(gate_out[BIT_EXC]),
        .RDY(gate_out[BIT_RDY])
    );

    hubcap_seq_check #(.NAME("rtl")) rtl_check (
        .CLK(CLK), .EN(EN), .edges(edges), .runt(runt), .out(rtl_out)
    );

    hubcap_seq_check #(.NAME("gates")) gate_check (
        .CLK(CLK), .EN(EN), .edges(edges), .runt(runt), .out(gate_out)
    );

    // 40 MHz clock
    // Edges fall on a quarter and three quarters of a ns and EN moves on whole ns,
    // so no EN step meets a clock edge in the same time step.
    initial begin
        #0.25;
        forever begin
            CLK = 1'b1;
            #(HALF_PERIOD);
            CLK = 1'b0;
            #(HALF_PERIOD);
        end
    end

    // Reference count of gated clock edges
    always @(posedge EN) begin
        windows++;
        runt = CLK;
        edges = CLK ? 1 : 0;
    end

    always @(negedge EN)
        edges = 0;

    always @(posedge CLK)
        if (EN === 1'b1)
            edges++;

    // EN rises phase + 0.75 ns after a CLK rise, stays for a number of clock rises,
    // and falls drop + 0.75 ns after the last; with no rise it falls 2 ns later
    task automatic enable_window(input int phase, input int rises, input int drop);
        @(posedge CLK);
        #(0.75 + phase) EN = 1'b1;
        if (rises == 0) begin
            #2 EN = 1'b0;
        end else begin
            repeat (rises) @(posedge CLK);
            #(0.75 + drop) EN = 1'b0;
        end
        repeat (3) @(posedge CLK);
    endtask

    initial begin
        // Power-up with EN low
        #1 EN = 1'b0;
        repeat (4) @(posedge CLK);

        // Long run, past the stage counter's last step
        enable_window(17, FIRST_FRAME_EDGE + LONG_FRAMES * FRAME_CYCLES, 5);

        // EN raised at every ns of the period
        for (int phase = 0; phase < PERIOD_NS; phase++)
            enable_window(phase, FIRST_FRAME_EDGE + SWEEP_FRAMES * FRAME_CYCLES, 5 + 12 * (phase % 2));

        // EN dropped in every cycle, with CLK high and low, EN rising with CLK high and low
        for (int rises = 0; rises <= FIRST_FRAME_EDGE + DROP_FRAMES * FRAME_CYCLES; rises++) begin
            enable_window(17, rises, 5);
            enable_window(17, rises, 17);
            enable_window(4, rises, 5);
            enable_window(4, rises, 17);
        end

        $display("windows = %0d", windows);
        $display("checked_cycles = %0d", rtl_check.samples);
        $display("rtl_failures = %0d", rtl_check.failures);
        $display("gate_failures = %0d", gate_check.failures);
        $display("failures = %0d", rtl_check.failures + gate_check.failures);
        $finish(0);
    end

    initial begin
        #(WATCHDOG);
        $fatal(1, "the bench did not finish within %0.0f ns", WATCHDOG);
    end

endmodule
