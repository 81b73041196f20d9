// Reset test of hubcap_seq in Icarus, RTL and gate netlist side by side

`timescale 1ns/1ps

module hubcap_seq_reset_tb;

    localparam int OUTPUTS = 10;
    localparam int REPORT_LIMIT = 20;
    localparam int RUN_CYCLES = 24 + 3 * 16;
    localparam realtime HALF_PERIOD = 12.5;
    localparam realtime SETTLE = 0.01;
    localparam realtime WATCHDOG = 1.0e5;

    logic CLK = 1'b0;
    logic EN;
    bit clock_on = 1'b0;
    bit watching = 1'b0;
    wire [OUTPUTS-1:0] rtl_out;
    wire [OUTPUTS-1:0] gate_out;

    int rtl_unknown = 0;
    int gate_unknown = 0;
    int checks = 0;
    int reported = 0;

    string names [OUTPUTS] = '{"PD_B", "INIT", "RST", "SMP", "CFV", "XFER", "LSH", "TRK", "EXC", "RDY"};

    // Devices under test
    hubcap_seq rtl (
        .CLK(CLK), .EN(EN),
        .PD_B(rtl_out[0]), .INIT(rtl_out[1]), .RST(rtl_out[2]), .SMP(rtl_out[3]),
        .CFV(rtl_out[4]), .XFER(rtl_out[5]), .LSH(rtl_out[6]), .TRK(rtl_out[7]),
        .EXC(rtl_out[8]), .RDY(rtl_out[9])
    );

    hubcap_seq_gates gates (
        .CLK(CLK), .EN(EN),
        .PD_B(gate_out[0]), .INIT(gate_out[1]), .RST(gate_out[2]), .SMP(gate_out[3]),
        .CFV(gate_out[4]), .XFER(gate_out[5]), .LSH(gate_out[6]), .TRK(gate_out[7]),
        .EXC(gate_out[8]), .RDY(gate_out[9])
    );

    // 40 MHz clock, started by the test
    // Edges fall on a quarter and three quarters of a ns and EN moves on whole ns.
    initial begin
        #0.25;
        forever begin
            if (clock_on)
                CLK = 1'b1;
            #(HALF_PERIOD);
            CLK = 1'b0;
            #(HALF_PERIOD);
        end
    end

    function automatic int unknown_count(input string netlist, input string moment,
                                         input logic [OUTPUTS-1:0] out);
        int count;

        count = 0;
        for (int i = 0; i < OUTPUTS; i++)
            if (out[i] !== 1'b0 && out[i] !== 1'b1) begin
                count++;
                reported++;
                if (reported <= REPORT_LIMIT)
                    $display("%s at %0.2f ns, %s: %s is %b", netlist, $realtime, moment, names[i], out[i]);
            end
        return count;
    endfunction

    task automatic check(input string moment);
        checks++;
        rtl_unknown += unknown_count("rtl", moment, rtl_out);
        gate_unknown += unknown_count("gates", moment, gate_out);
    endtask

    // Any settled change to x or z between the checks
    always @(rtl_out) begin
        #(SETTLE);
        if (watching)
            rtl_unknown += unknown_count("rtl", "output change", rtl_out);
    end

    always @(gate_out) begin
        #(SETTLE);
        if (watching)
            gate_unknown += unknown_count("gates", "output change", gate_out);
    end

    // EN rises phase + 0.75 ns after a CLK rise and falls drop + 0.75 ns after a later one
    task automatic enable_run(input int phase, input int drop);
        @(posedge CLK);
        #(0.75 + phase) EN = 1'b1;
        #1 check("EN high, before a clock edge");
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(negedge CLK);
            check(cycle < 3 ? "synchroniser" : "running");
        end
        @(posedge CLK);
        #(0.75 + drop) EN = 1'b0;
        #1 check("EN low");
        repeat (3) begin
            @(negedge CLK);
            check("EN low, CLK running");
        end
    endtask

    initial begin
        // Power-up with EN low and CLK stopped, then CLK started
        #1 EN = 1'b0;
        #1 check("power-up, EN low");
        watching = 1'b1;
        #10 clock_on = 1'b1;
        repeat (3) begin
            @(negedge CLK);
            check("power-up, EN low, CLK running");
        end

        // EN rising with CLK low and with CLK high, falling in the other half
        enable_run(17, 5);
        enable_run(4, 17);

        $display("reset_checks = %0d", checks);
        $display("rtl_unknown_outputs = %0d", rtl_unknown);
        $display("gate_unknown_outputs = %0d", gate_unknown);
        $display("unknown_outputs = %0d", rtl_unknown + gate_unknown);
        $finish(0);
    end

    initial begin
        #(WATCHDOG);
        $fatal(1, "the reset test did not finish within %0.0f ns", WATCHDOG);
    end

endmodule
