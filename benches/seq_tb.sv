// Self-checking testbench for askrx_seq, run on the RTL and on the synthesised netlist

`timescale 1ns / 10ps

module seq_tb;

    localparam real PERIOD = 500.0;

    logic       clk = 1'b0;
    logic       en  = 1'b1;
    logic [3:0] settle_cycles = 4'd7;
    wire        settle, rst2, rst1, ready;

    askrx_seq dut (
        .clk(clk),
        .en(en),
        .settle_cycles(settle_cycles),
        .settle(settle),
        .rst2(rst2),
        .rst1(rst1),
        .ready(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Reference model
    // Edge n is the n-th rising clk edge seen with en high. The synchroniser output rises at
    // edge 2, stage 2 is released at edge settle_cycles + 3 and ready rises one edge later.
    // When en rises while clk is high, the pin gate passes a rising edge at the same moment
    // the flops leave reset, and that edge may or may not count. Either outcome is accepted,
    // and the first check that tells them apart fixes it for the rest of the window.
    int edges = 0;
    bit race = 0;
    always @(posedge clk) if (en === 1'b1) edges <= edges + 1;
    always @(negedge en) begin
        edges <= 0;
        race <= 0;
    end
    always @(posedge en) race <= (clk === 1'b1);

    function automatic logic [3:0] expected(int count);
        logic released2, done;
        released2 = en && count >= settle_cycles + 3;
        done      = en && count >= settle_cycles + 4;
        return {~done, ~released2, ~done, done};
    endfunction

    // Checks
    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    bit check_unknown = 0;
    string phase = "reset";

    task automatic check(string where);
        logic [3:0] seen, want;
        seen = {settle, rst2, rst1, ready};
        if (race && expected(edges) !== expected(edges + 1)) begin
            if (seen === expected(edges + 1)) edges = edges + 1;
            race = 0;
        end
        want = expected(edges);
        checks++;
        if ($isunknown(seen)) begin
            if (check_unknown) begin
                unknown_outputs++;
                if (unknown_outputs <= 10)
                    $display("%t %s/%s: unknown output %b", $time, phase, where, seen);
            end
        end else if (seen !== want) begin
            failures++;
            if (failures <= 20)
                $display("%t %s/%s: code %0d edge %0d, settle rst2 rst1 ready %b, expected %b",
                         $time, phase, where, settle_cycles, edges, seen, want);
        end
    endtask

    always @(negedge clk) check("mid");
    always @(posedge clk) begin
        #(PERIOD / 2 - 1);
        check("late");
    end
    always @(en) begin
        #1;
        check("en");
    end

    // Clock activity
    // The gated clocks are probed by name, since both views keep clk_en and clk_run.
    int powerdown_edges = 0;
    int stopped_edges = 0;
    always @(posedge dut.clk_en) if (en !== 1'b1) powerdown_edges++;
    always @(posedge dut.clk_run) if (ready === 1'b1 && en === 1'b1) stopped_edges++;

    // Stimulus
    // en only rises while clk is low, so the edge count of the model is exact. It falls at
    // any phase.
    int seed = 20261223;

    task automatic wait_edges(int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic raise_en();
        @(negedge clk);
        #(10 + $urandom(seed) % 230);
        en = 1'b1;
    endtask

    task automatic drop_en();
        #($urandom(seed) % 490);
        en = 1'b0;
    endtask

    task automatic full_window(int code);
        settle_cycles = code[3:0];
        raise_en();
        wait_edges(code + 8);
        drop_en();
        wait_edges(2);
    endtask

    initial begin
        // Unknown flop states with en high, as after a supply ramp
        wait_edges(3);
        drop_en();
        wait_edges(2);
        #1;
        check_unknown = 1;
        wait_edges(1);

        phase = "codes";
        for (int code = 0; code < 16; code++)
            full_window(code);

        phase = "drop";
        for (int code = 0; code < 16; code += 5)
            for (int stop = 1; stop <= code + 4; stop++) begin
                settle_cycles = code[3:0];
                raise_en();
                wait_edges(stop);
                drop_en();
                wait_edges(1);
                full_window(code);
            end

        phase = "toggle";
        for (int turn = 0; turn < 6; turn++) begin
            settle_cycles = 4'(3 * turn);
            raise_en();
            wait_edges(3 * turn + 6);
            @(negedge clk);
            #($urandom(seed) % 100);
            en = 1'b0;
            #(20 + $urandom(seed) % 110);
            en = 1'b1;
            wait_edges(3 * turn + 8);
            drop_en();
            wait_edges(2);
        end

        phase = "race";
        for (int turn = 0; turn < 8; turn++) begin
            settle_cycles = 4'(2 * turn + 1);
            @(posedge clk);
            #(1 + $urandom(seed) % 240);
            en = 1'b1;
            wait_edges(2 * turn + 8);
            drop_en();
            wait_edges(2);
        end

        phase = "powerdown";
        en = 1'b0;
        wait_edges(8);

        $display("checks %0d, clk_en edges in power-down %0d, clk_run edges after ready %0d",
                 checks, powerdown_edges, stopped_edges);
        failures += powerdown_edges + stopped_edges;
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("seq_tb finished");
        $finish;
    end

endmodule
