// Self-checking testbench for askrx_seq, run on the RTL and on the synthesised netlist

`timescale 1ns / 10ps

module seq_tb;

    localparam real PERIOD = 500.0;
    localparam int MAX_STATES = 16;

    logic       clk = 1'b0;
    logic       en  = 1'b1;
    logic       rearm = 1'b0;
    logic [3:0] settle_cycles = 4'd7;
    logic [1:0] index_range = 2'd0;
    wire        settle, rst2, rst1, ready;
    wire  [3:1] ck_group;

    askrx_seq dut (
        .clk(clk),
        .en(en),
        .rearm(rearm),
        .settle_cycles(settle_cycles),
        .index_range(index_range),
        .settle(settle),
        .rst2(rst2),
        .rst1(rst1),
        .ready(ready),
        .ck_group(ck_group)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Reference model
    // The model keeps every state that the sequencer may legally be in. A sample that races
    // its input (rearm changing on a clk edge, en rising while clk is high) splits a state in
    // two, and each check keeps only the states whose outputs match the sequencer. A check
    // that matches no state is a failure, so a half-taken re-arm fails whichever way the
    // pulse went.
    typedef struct packed {
        logic [1:0] enable_sync;    // run edges since reset, up to 2
        logic       rearm_first;
        logic       rearm_held;
        logic [4:0] window;         // run edges since the window started, up to 31
        logic [1:0] code;
        logic [2:0] run_edges;      // gated clock edges since the last check, up to 7
    } state_t;

    state_t states[MAX_STATES];
    state_t scratch[MAX_STATES];
    int     state_count = 0;
    bit     model_valid = 0;

    function automatic state_t reset_state();
        state_t s;
        s = '0;
        return s;
    endfunction

    function automatic bit window_done(state_t s);
        return int'(s.window) >= int'(settle_cycles) + 2;
    endfunction

    // One rising edge at the pin gate. The run gate passes it while ready is low or the
    // re-arm synchroniser is high, and it is open in power-down, so a re-arm reaches the
    // window state after the run clock has stopped.
    function automatic state_t pin_edge(state_t s, logic rearm_sample, logic [1:0] pins);
        state_t next;
        bit armed;
        next = s;
        armed = s.enable_sync == 2'd2 && !s.rearm_held;
        if (!window_done(s) || s.rearm_held) begin
            if (s.run_edges != 3'd7) next.run_edges = s.run_edges + 3'd1;
            if (s.enable_sync != 2'd2) next.enable_sync = s.enable_sync + 2'd1;
            if (!armed) begin
                next.window = 5'd0;
                if (s.enable_sync != 2'd0) next.code = pins;
            end else if (s.window != 5'd31) begin
                next.window = s.window + 5'd1;
            end
        end
        next.rearm_held = s.rearm_first;
        next.rearm_first = rearm_sample;
        return next;
    endfunction

    // settle, rst2, rst1, ready and the C_k groups as a thermometer of the code
    function automatic logic [6:0] outputs(state_t s);
        bit released2, done;
        logic [3:1] groups;
        released2 = int'(s.window) >= int'(settle_cycles) + 1;
        done = window_done(s);
        for (int group = 1; group <= 3; group++)
            groups[group] = int'(s.code) >= group;
        return {!done, !released2, !done, done, groups};
    endfunction

    function automatic bit known_state(state_t s);
        for (int index = 0; index < state_count; index++)
            if (states[index] == s) return 1;
        return 0;
    endfunction

    task automatic add_state(state_t s);
        if (known_state(s)) return;
        if (state_count == MAX_STATES) begin
            $display("%t model: more than %0d states", $time, MAX_STATES);
            $finish;
        end
        states[state_count] = s;
        state_count++;
    endtask

    task automatic set_states(state_t s);
        state_count = 0;
        add_state(s);
    endtask

    // Each step splits on the two values of a rearm that changed at this very edge.
    realtime edge_time = -1.0;
    realtime rearm_time = -1.0;
    logic    rearm_old = 1'b0;

    task automatic step();
        int count;
        count = state_count;
        for (int index = 0; index < count; index++)
            scratch[index] = states[index];
        state_count = 0;
        for (int index = 0; index < count; index++) begin
            add_state(pin_edge(scratch[index], rearm, index_range));
            if (rearm_time == edge_time && rearm_old !== rearm)
                add_state(pin_edge(scratch[index], rearm_old, index_range));
        end
    endtask

    always @(posedge clk) begin
        edge_time = $realtime;
        #0.01;
        if (model_valid && en === 1'b1) step();
    end

    // en low resets every flop, and en rising while clk is high gives an edge that the
    // flops leaving reset may or may not take.
    int dut_run_edges = 0;
    always @(posedge dut.clk_run) dut_run_edges++;

    always @(negedge en) begin
        model_valid = 1;
        set_states(reset_state());
        dut_run_edges = 0;
    end

    always @(posedge en) if (model_valid && clk === 1'b1) begin : race_edge
        state_t taken, missed;
        missed = reset_state();
        missed.run_edges = 3'd1;
        taken = pin_edge(reset_state(), rearm, index_range);
        set_states(taken);
        add_state(missed);
    end

    // Checks
    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    bit check_unknown = 0;
    string phase = "reset";

    task automatic check(string where);
        logic [6:0] seen;
        state_t candidate;
        int kept;
        int edges;
        seen = {settle, rst2, rst1, ready, ck_group};
        edges = dut_run_edges > 7 ? 7 : dut_run_edges;
        checks++;
        if (!model_valid) return;
        if ($isunknown(seen)) begin
            if (check_unknown) begin
                unknown_outputs++;
                if (unknown_outputs <= 10)
                    $display("%t %s/%s: unknown output %b", $time, phase, where, seen);
            end
        end else begin
            kept = 0;
            for (int index = 0; index < state_count; index++) begin
                candidate = states[index];
                if (outputs(candidate) === seen && int'(candidate.run_edges) == edges) begin
                    scratch[kept] = candidate;
                    kept++;
                end
            end
            if (kept == 0) begin
                failures++;
                if (failures <= 20) begin
                    $display("%t %s/%s: code %0d, settle rst2 rst1 ready ck_group %b, %0d run edges",
                             $time, phase, where, settle_cycles, seen, edges);
                    for (int index = 0; index < state_count; index++) begin
                        candidate = states[index];
                        $display("    expected %b, %0d run edges", outputs(candidate),
                                 candidate.run_edges);
                    end
                end
            end else begin
                state_count = kept;
                for (int index = 0; index < kept; index++)
                    states[index] = scratch[index];
            end
        end
        for (int index = 0; index < state_count; index++) begin
            candidate = states[index];
            candidate.run_edges = 3'd0;
            states[index] = candidate;
        end
        dut_run_edges = 0;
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
    always @(rearm or index_range) begin
        #1;
        check("pins");
    end

    // Clock activity and re-arm latency
    // The gated clocks are probed by name, since both views keep clk_en and clk_run. The
    // run clock's edges are part of every check above.
    int powerdown_edges = 0;
    always @(posedge dut.clk_en) if (en !== 1'b1) powerdown_edges++;

    int rearm_edges = -1;
    int rearm_latency = 0;
    realtime rearm_rise = -1.0;
    always @(posedge rearm) if (ready === 1'b1 && en === 1'b1) begin
        rearm_edges = 0;
        rearm_rise = $realtime;
    end
    always @(posedge clk) begin
        #0.01;
        if (rearm_edges >= 0 && edge_time > rearm_rise) rearm_edges++;
    end
    always @(negedge ready) if (en === 1'b1 && rearm_edges >= 0) begin
        if (rearm_edges + ($realtime == edge_time) > rearm_latency)
            rearm_latency = rearm_edges + ($realtime == edge_time);
        rearm_edges = -1;
    end
    always @(negedge en) rearm_edges = -1;

    // Stimulus
    // en rises only while clk is low, except in the race phase, and no input changes within
    // 2 ns of a rising clk edge unless a race is meant.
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
        #(2 + $urandom(seed) % 488);
        en = 1'b0;
    endtask

    task automatic set_rearm(logic value);
        rearm_old = rearm;
        rearm_time = $realtime;
        rearm = value;
    endtask

    task automatic set_pins(logic [1:0] value);
        @(negedge clk);
        #(2 + $urandom(seed) % 200);
        index_range = value;
    endtask

    // Re-arm pulses, each started at a rising clk edge
    typedef enum {
        SHORT_MISSED,       // 0.3 cycle between two edges
        SHORT_TAKEN,        // 0.3 cycle across one edge
        GLITCH_TAKEN,       // 5 ns across one edge
        SHORT_RACE,         // 0.3 cycle from an edge
        ONE_CYCLE,
        ONE_CYCLE_RACE,     // from one edge to the next
        ONE_AND_HALF,
        TWO_CYCLES,
        TWO_CYCLES_RACE,
        THREE_CYCLES,
        SIX_CYCLES
    } pulse_t;
    localparam int PULSES = 11;

    task automatic pulse_rearm(pulse_t kind);
        real start, width;
        case (kind)
            SHORT_MISSED:    begin start = 100;  width = 150; end
            SHORT_TAKEN:     begin start = 400;  width = 150; end
            GLITCH_TAKEN:    begin start = 497;  width = 5; end
            SHORT_RACE:      begin start = 0;    width = 150; end
            ONE_CYCLE:       begin start = 2 + $urandom(seed) % 496; width = PERIOD; end
            ONE_CYCLE_RACE:  begin start = 0;    width = PERIOD; end
            ONE_AND_HALF:    begin start = 2 + $urandom(seed) % 246; width = 1.5 * PERIOD; end
            TWO_CYCLES:      begin start = 2 + $urandom(seed) % 496; width = 2 * PERIOD; end
            TWO_CYCLES_RACE: begin start = 0;    width = 2 * PERIOD; end
            THREE_CYCLES:    begin start = 2 + $urandom(seed) % 496; width = 3 * PERIOD; end
            default:         begin start = 2 + $urandom(seed) % 496; width = 6 * PERIOD; end
        endcase
        // A race at an edge goes either way, as the two processes happen to be ordered.
        @(posedge clk);
        if (start > 0 || $urandom(seed) % 2) #(start);
        set_rearm(1'b1);
        #(width);
        if ($urandom(seed) % 2) #0;
        set_rearm(1'b0);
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

        // Every settle code, with the threshold code moved during the enable synchroniser,
        // where it is still taken, and during the window, where it is not
        phase = "codes";
        for (int code = 0; code < 16; code++) begin
            settle_cycles = code[3:0];
            index_range = 2'(code);
            raise_en();
            wait_edges(1);
            #(2 + $urandom(seed) % 400);
            index_range = 2'(code + 1);
            wait_edges(2);
            set_pins(2'(code + 2));
            wait_edges(code + 6);
            drop_en();
            wait_edges(2);
        end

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

        // Pins moved while ready is high are ignored until a re-arm takes them
        phase = "hold";
        for (int code = 0; code < 4; code++) begin
            settle_cycles = 4'd3;
            index_range = 2'(code);
            raise_en();
            wait_edges(10);
            for (int pins = 1; pins <= 4; pins++) begin
                set_pins(2'(code + pins));
                wait_edges(2);
            end
            set_pins(2'(code + 1));
            pulse_rearm(THREE_CYCLES);
            wait_edges(10);
            set_pins(2'(code + 3));
            wait_edges(3);
            drop_en();
            wait_edges(2);
        end

        // Every pulse at every point of the window, from the enable synchroniser to ready
        phase = "rearm_window";
        for (int code = 0; code < 16; code += 5)
            for (int stop = 0; stop <= code + 4; stop++)
                for (int kind = 0; kind < PULSES; kind++) begin
                    settle_cycles = code[3:0];
                    index_range = 2'(kind);
                    raise_en();
                    wait_edges(stop);
                    #3 index_range = 2'(kind + stop);
                    pulse_rearm(pulse_t'(kind));
                    wait_edges(code + 9);
                    drop_en();
                    wait_edges(1);
                end

        // Every pulse after ready, several in a row without a power-down
        phase = "rearm_ready";
        for (int code = 0; code < 16; code += 3) begin
            settle_cycles = code[3:0];
            raise_en();
            wait_edges(code + 6);
            for (int turn = 0; turn < 2 * PULSES; turn++) begin
                set_pins(2'($urandom(seed)));
                pulse_rearm(pulse_t'(turn % PULSES));
                wait_edges(code + 10);
            end
            drop_en();
            wait_edges(2);
        end

        // en low overrides rearm
        phase = "rearm_en";
        for (int turn = 0; turn < 8; turn++) begin
            settle_cycles = 4'(turn);
            raise_en();
            wait_edges(turn + 6);

            // en falls while a re-arm is in the synchroniser, and rises with rearm still high
            @(posedge clk);
            #(2 + $urandom(seed) % 496);
            set_rearm(1'b1);
            wait_edges(turn % 3);
            drop_en();
            wait_edges(2);
            raise_en();
            wait_edges(4 + turn);
            @(posedge clk);
            #(2 + $urandom(seed) % 496);
            set_rearm(1'b0);
            wait_edges(turn + 6);

            // en falls during the window after a re-arm
            pulse_rearm(TWO_CYCLES);
            wait_edges(1 + turn % 4);
            drop_en();

            // rearm moves while en is low and falls before en rises
            #(50 + $urandom(seed) % 400);
            set_rearm(1'b1);
            wait_edges(1);
            #(2 + $urandom(seed) % 400);
            set_rearm(1'b0);
            wait_edges(1);
            raise_en();
            wait_edges(turn + 6);

            // a short en low while rearm is high
            @(posedge clk);
            #(2 + $urandom(seed) % 200);
            set_rearm(1'b1);
            @(negedge clk);
            #($urandom(seed) % 100);
            en = 1'b0;
            #(20 + $urandom(seed) % 110);
            en = 1'b1;
            wait_edges(3);
            @(posedge clk);
            #(2 + $urandom(seed) % 496);
            set_rearm(1'b0);
            wait_edges(turn + 6);
            drop_en();
            wait_edges(2);
        end

        phase = "powerdown";
        en = 1'b0;
        wait_edges(2);
        set_rearm(1'b1);
        wait_edges(3);
        set_rearm(1'b0);
        wait_edges(3);

        $display("checks %0d, clk_en edges in power-down %0d, longest rearm to ready fall %0d edges",
                 checks, powerdown_edges, rearm_latency);
        failures += powerdown_edges + (rearm_latency > 3);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("seq_tb finished");
        $finish;
    end

endmodule
