// Wake sequencer for the askrx demodulator.
// The tag clock is gated by en at the pin, so nothing toggles in power-down, and a low en
// resets every flop at once. After en rises and passes a two-flop synchroniser, the counter
// holds settle, rst2 and rst1 for settle_cycles + 1 cycles, then releases stage 2 and one
// cycle later releases stage 1, drops settle and raises ready, after which the clock stops.

`timescale 1ns / 10ps

module askrx_seq (
    input  logic       clk,
    input  logic       en,
    input  logic [3:0] settle_cycles,
    output logic       settle,
    output logic       rst2,
    output logic       rst1,
    output logic       ready
);

    logic clk_en;
    logic clk_run;
    logic [1:0] sync;
    logic [3:0] count;
    logic released2;
    logic done;

    // Clock gates
    // The pin gate is a plain AND so that a low en holds every cell behind it still. The
    // latch-based gate sits behind it and only sees a clock while en is high.
    sg13g2_and2_1 u_pin_gate (
        .X(clk_en),
        .A(clk),
        .B(en)
    );

    sg13g2_lgcp_1 u_run_gate (
        .GCLK(clk_run),
        .CLK (clk_en),
        .GATE(~done)
    );

    // Enable synchroniser
    always_ff @(posedge clk_run or negedge en)
        if (!en) sync <= 2'b00;
        else     sync <= {sync[0], 1'b1};

    // Settle window
    always_ff @(posedge clk_run or negedge en)
        if (!en)                       count <= 4'd0;
        else if (sync[1] && !released2) count <= count + 4'd1;

    always_ff @(posedge clk_run or negedge en)
        if (!en)                                      released2 <= 1'b0;
        else if (sync[1] && count == settle_cycles)   released2 <= 1'b1;

    always_ff @(posedge clk_run or negedge en)
        if (!en)            done <= 1'b0;
        else if (released2) done <= 1'b1;

    assign rst2   = ~released2;
    assign rst1   = ~done;
    assign settle = ~done;
    assign ready  = done;

endmodule
