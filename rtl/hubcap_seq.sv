// Wake-up sequencer and conversion frame of the HUBCAP readout.
// The clock is gated with EN by one kit AND2 at the port, so nothing toggles in
// power-down, and EN low clears every flop. Two flops synchronise EN, then a
// 24-cycle start count holds reset and presets the CMFB, and 16-cycle frames of
// reset, sample and transfer follow. The last four cycles of the transfer are the
// level shift (LSH). Every output comes straight from a flop.

`timescale 1ns/1ps

module hubcap_seq (
    input  wire CLK,
    input  wire EN,
    output reg  PD_B,
    output reg  INIT,
    output reg  RST,
    output reg  SMP,
    output reg  CFV,
    output reg  XFER,
    output reg  LSH,
    output reg  TRK,
    output reg  EXC,
    output reg  RDY
);

    // Stage 0 runs cycles 8 to 15 and stage 1 a whole frame, 24 cycles of start
    // in all. Stages 2 and 3 are the first two frames, whose RDY is held low.
    localparam logic [2:0] STAGE_FIRST_FRAME = 3'd2;
    localparam logic [2:0] STAGE_SETTLED     = 3'd4;

    wire clock;
    logic [1:0] enable_sync;
    wire enabled;

    logic [3:0] cycle, cycle_next;
    logic [2:0] stage, stage_next;
    logic running;

    // Clock gate
    // Kept as an instantiated cell because the flow maps inferred gates to a wire.
    sg13g2_and2_1 u_clock_gate (
        .A(CLK),
        .B(EN),
        .X(clock)
    );

    // Enable synchroniser
    always_ff @(posedge clock or negedge EN) begin
        if (!EN)
            enable_sync <= 2'b00;
        else
            enable_sync <= {enable_sync[0], 1'b1};
    end

    assign enabled = enable_sync[1];

    // Cycle and stage counters
    always_comb begin
        cycle_next = cycle + 4'd1;
        stage_next = stage;
        if (cycle == 4'd15 && stage != STAGE_SETTLED)
            stage_next = stage + 3'd1;
    end

    assign running = stage_next >= STAGE_FIRST_FRAME;

    // The reset state (stage 0, cycle 7) is never reached again, so the first
    // clock after release enters the start count at cycle 8.
    always_ff @(posedge clock or negedge enabled) begin
        if (!enabled) begin
            cycle <= 4'd7;
            stage <= 3'd0;
        end else begin
            cycle <= cycle_next;
            stage <= stage_next;
        end
    end

    // Phase outputs
    // Decoded from the next state, so each output changes on the edge that
    // starts its cycle.
    always_ff @(posedge clock or negedge enabled) begin
        if (!enabled) begin
            PD_B <= 1'b0;
            INIT <= 1'b0;
            RST  <= 1'b0;
            SMP  <= 1'b0;
            CFV  <= 1'b0;
            XFER <= 1'b0;
            LSH  <= 1'b0;
            TRK  <= 1'b0;
            EXC  <= 1'b0;
            RDY  <= 1'b0;
        end else begin
            PD_B <= 1'b1;
            INIT <= !running;
            RST  <= !running || cycle_next <= 4'd2;
            SMP  <= running && cycle_next >= 4'd3 && cycle_next <= 4'd5;
            CFV  <= !running || cycle_next <= 4'd6;
            XFER <= running && cycle_next >= 4'd8 && cycle_next <= 4'd14;
            LSH  <= running && cycle_next >= 4'd11 && cycle_next <= 4'd14;
            TRK  <= running && cycle_next >= 4'd8 && cycle_next <= 4'd13;
            EXC  <= running && cycle_next[3];
            RDY  <= stage_next == STAGE_SETTLED && cycle_next == 4'd14;
        end
    end

endmodule
