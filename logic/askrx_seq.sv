// Wake and re-arm sequencer for the askrx demodulator.
// After en rises and passes a two-flop synchroniser, or after a synchronised rearm is
// released, it holds both stages in reset for settle_cycles + 1 cycles, releases stage 2 and
// one cycle later stage 1, raises ready and stops its own clock. A low en gates the clock at
// the pin and resets every flop at once. The threshold code is taken from index_range at the
// end of the enable synchroniser and at each re-arm, and leaves as a thermometer over the
// three C_k groups.

`timescale 1ns / 10ps

module askrx_seq (
    input  logic       clk,
    input  logic       en,
    input  logic       rearm,
    input  logic [3:0] settle_cycles,
    input  logic [1:0] index_range,
    output logic       settle,
    output logic       rst2,
    output logic       rst1,
    output logic       ready,
    output logic [3:1] ck_group
);

    logic clk_en;
    logic clk_run;
    logic [1:0] sync;
    logic [1:0] rearm_sync;
    logic [3:0] count;
    logic [1:0] code;
    logic released2;
    logic done;
    logic rearming;
    logic armed;

    assign rearming = rearm_sync[1];
    assign armed    = sync[1] && !rearming;

    // Clock gates
    // The pin gate is a plain AND so that a low en holds every cell behind it still. The
    // latch-based gate sits behind it and only sees a clock while en is high. A re-arm opens
    // it again, because the window state that it clocks must see the re-arm.
    sg13g2_and2_1 u_pin_gate (
        .X(clk_en),
        .A(clk),
        .B(en)
    );

    sg13g2_lgcp_1 u_run_gate (
        .GCLK(clk_run),
        .CLK (clk_en),
        .GATE(~done | rearming)
    );

    // Enable synchroniser
    always_ff @(posedge clk_run or negedge en)
        if (!en) sync <= 2'b00;
        else     sync <= {sync[0], 1'b1};

    // Re-arm synchroniser
    // Clocked ahead of the run gate, so a re-arm is seen after the run clock has stopped.
    // Nothing else sees rearm before these two flops, so a short pulse is either taken
    // whole or missed, and never leaves the window part reset.
    always_ff @(posedge clk_en or negedge en)
        if (!en) rearm_sync <= 2'b00;
        else     rearm_sync <= {rearm_sync[0], rearm};

    // Threshold code
    // It follows the pins while a re-arm holds the window and on the edge that ends the
    // enable synchroniser, so the value at the start of each window is kept until the next.
    always_ff @(posedge clk_run or negedge en)
        if (!en)                    code <= 2'd0;
        else if (sync[0] && !armed) code <= index_range;

    // Settle window
    always_ff @(posedge clk_run or negedge en)
        if (!en)             count <= 4'd0;
        else if (!armed)     count <= 4'd0;
        else if (!released2) count <= count + 4'd1;

    always_ff @(posedge clk_run or negedge en)
        if (!en)                         released2 <= 1'b0;
        else if (!armed)                 released2 <= 1'b0;
        else if (count == settle_cycles) released2 <= 1'b1;

    always_ff @(posedge clk_run or negedge en)
        if (!en)            done <= 1'b0;
        else if (!armed)    done <= 1'b0;
        else if (released2) done <= 1'b1;

    assign rst2     = ~released2;
    assign rst1     = ~done;
    assign settle   = ~done;
    assign ready    = done;
    assign ck_group = {&code, code[1], |code};

endmodule
