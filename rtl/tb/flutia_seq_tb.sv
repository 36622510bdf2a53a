`timescale 1ns / 1ps

module flutia_seq_tb;

    localparam realtime Period = 10_000.0;
    localparam int HoldEdges = 20;
    localparam int ReleaseEdges = 50;
    localparam int SettledEdges = 55;
    localparam int MaxCycles = 10_000;

    typedef enum logic [1:0] {Hold, Acquire, Released, Forbidden} phase_t;

    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic pd;
    logic por_n;
    logic rst;
    logic fast;
    logic ready;

    logic held;
    int cycle = 0;
    int release_cycle = 0;
    realtime last_posedge = 0.0;
    int edges = 0;
    phase_t phase = Hold;
    int failures = 0;
    int checks = 0;

    flutia_seq dut (
        .clk(clk),
        .pd(pd),
        .por_n(por_n),
        .rst(rst),
        .fast(fast),
        .ready(ready)
    );

    // 100 kHz clock, first rising edge at 5 us
    always #(Period / 2) if (clock_on) clk = ~clk;

    always @(posedge clk) begin
        cycle = cycle + 1;
        last_posedge = $realtime;
    end

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL at %t: %s", $realtime, message);
    endtask

    // reference count of clock edges since the reset was last released
    assign held = pd | ~por_n;

    always @(posedge clk) begin
        if (!held && edges < SettledEdges) begin
            edges = edges + 1;
        end
    end

    always @(posedge held) edges = 0;

    task automatic check(input string where);
        logic want_rst;
        logic want_fast;
        logic want_ready;

        want_rst = held || edges < HoldEdges;
        want_fast = held || edges < ReleaseEdges;
        want_ready = !want_fast;
        checks = checks + 1;
        if (rst !== want_rst || fast !== want_fast || ready !== want_ready) begin
            fail($sformatf("%s, edge %0d: rst fast ready are %b%b%b, expected %b%b%b",
                           where, edges, rst, fast, ready, want_rst, want_fast, want_ready));
        end
    endtask

    always @(negedge clk) check("mid-period");

    // reset takes effect at once, with or without a clock
    always @(held) begin
        #0.01;
        check(held ? "reset asserted" : "reset released");
    end

    // channel model, with Ci shorted while rst is high and Cacq across Ci while fast alone is high
    // early returns from a function are unreliable in icarus, so each function has one exit
    function automatic phase_t channel_phase(input logic [2:0] outputs);
        phase_t result;

        case (outputs)
            3'b110: result = Hold;
            3'b010: result = Acquire;
            3'b001: result = Released;
            default: result = Forbidden;
        endcase
        return result;
    endfunction

    task automatic step_channel();
        phase_t next;

        next = channel_phase({rst, fast, ready});
        if (next == Forbidden) begin
            fail($sformatf("channel in a forbidden state, rst fast ready are %b%b%b", rst, fast, ready));
        end else if (next != phase) begin
            case (next)
                Hold: begin
                    if (!held && edges != 0) begin
                        fail($sformatf("channel back in hold at edge %0d without a reset", edges));
                    end
                end
                Acquire: begin
                    if (phase != Hold || edges != HoldEdges) begin
                        fail($sformatf("acquisition began from %s at edge %0d, expected hold at edge %0d",
                                       phase.name(), edges, HoldEdges));
                    end
                end
                Released: begin
                    if (phase != Acquire || edges != ReleaseEdges) begin
                        fail($sformatf("channel released from %s at edge %0d, expected acquire at edge %0d",
                                       phase.name(), edges, ReleaseEdges));
                    end
                end
                default: ;
            endcase
        end
        phase = next;
    endtask

    // outputs change together within a time step, so the model samples them once they settle
    always @(rst or fast or ready) begin
        #0.001;
        step_channel();
    end

    // stimulus helpers
    // a release is noted where it is driven, because a process on held would race the waits below
    task automatic note_release(input logic was_held);
        if (was_held !== 1'b0 && !(pd | ~por_n)) begin
            release_cycle = cycle;
        end
    endtask

    task automatic set_pd(input logic value);
        logic was_held;

        was_held = pd | ~por_n;
        pd = value;
        note_release(was_held);
    endtask

    task automatic set_por_n(input logic value);
        logic was_held;

        was_held = pd | ~por_n;
        por_n = value;
        note_release(was_held);
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic release_pd();
        @(negedge clk);
        #(Period / 4);
        set_pd(1'b0);
    endtask

    task automatic restart();
        set_pd(1'b1);
        set_por_n(1'b1);
        wait_cycles(2);
        release_pd();
    endtask

    function automatic string shift(input realtime offset);
        string result;

        if (offset < 0.0) result = $sformatf("%0.0f ns before", -offset);
        else result = $sformatf("%0.0f ns after", offset);
        return result;
    endfunction

    // waits for the given edge after the last release, shifted by offset (negative is before it)
    task automatic to_edge(input int target, input realtime offset);
        if (offset >= 0.0) begin
            wait (cycle >= release_cycle + target);
            #(offset);
        end else begin
            wait (cycle >= release_cycle + target - 1);
            #(last_posedge + Period + offset - $realtime);
        end
    endtask

    task automatic expect_settled(input string where);
        to_edge(SettledEdges, Period / 2 + 1.0);
        if (phase != Released || rst !== 1'b0 || fast !== 1'b0 || ready !== 1'b1) begin
            fail($sformatf("%s: not settled at edge %0d, rst fast ready are %b%b%b",
                           where, SettledEdges, rst, fast, ready));
        end
    endtask

    task automatic pd_at(input int target, input realtime offset);
        restart();
        to_edge(target, offset);
        set_pd(1'b1);
        wait_cycles(3);
        release_pd();
        expect_settled($sformatf("pd asserted %s edge %0d", shift(offset), target));
    endtask

    task automatic pd_around(input int target);
        pd_at(target, 0.0);
        pd_at(target, 1.0);
        pd_at(target, -1.0);
        pd_at(target, Period / 2);
    endtask

    task automatic pd_pulse(input int target, input realtime offset, input realtime width);
        restart();
        to_edge(target, offset);
        set_pd(1'b1);
        #(width);
        set_pd(1'b0);
        expect_settled($sformatf("pd pulse of %0.0f ns %s edge %0d", width, shift(offset), target));
    endtask

    task automatic por_at(input int target, input realtime offset, input int low_cycles);
        restart();
        to_edge(target, offset);
        set_por_n(1'b0);
        wait_cycles(low_cycles);
        @(negedge clk);
        #(Period / 4);
        set_por_n(1'b1);
        expect_settled($sformatf("por_n low %s edge %0d", shift(offset), target));
    endtask

    // stops by cycle count whatever the stimulus does
    initial begin
        #(MaxCycles * Period);
        fail($sformatf("time-out after %0d clock periods", MaxCycles));
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // power-up under por_n with pd low, inputs unknown for the first nanosecond
        #1.0;
        set_pd(1'b0);
        set_por_n(1'b0);
        #0.01;
        check("power-up");
        wait_cycles(3);
        @(negedge clk);
        #(Period / 4);
        set_por_n(1'b1);
        expect_settled("power-up");
        wait_cycles(100);

        // normal sequence from pd
        set_pd(1'b1);
        wait_cycles(3);
        release_pd();
        expect_settled("first sequence from pd");

        // pd in every phase, on and beside its edges
        pd_around(1);
        pd_around(2);
        pd_around(3);
        pd_around(10);
        pd_around(HoldEdges - 1);
        pd_around(HoldEdges);
        pd_around(HoldEdges + 1);
        pd_around(35);
        pd_around(ReleaseEdges - 1);
        pd_around(ReleaseEdges);
        pd_around(ReleaseEdges + 1);
        pd_around(SettledEdges - 1);

        // release just before and just after an edge
        set_pd(1'b1);
        wait_cycles(2);
        #(Period - 1.0);
        set_pd(1'b0);
        expect_settled("pd released 1 ns before an edge");
        set_pd(1'b1);
        wait_cycles(2);
        #1.0;
        set_pd(1'b0);
        expect_settled("pd released 1 ns after an edge");

        // pd pulses shorter than a period
        pd_pulse(SettledEdges + 5, 1000.0, 2000.0);
        pd_pulse(30, 3000.0, 1.0);
        pd_pulse(10, -2000.0, 6000.0);
        pd_pulse(HoldEdges, 0.0, 500.0);
        pd_pulse(ReleaseEdges, -1.0, 2.0);

        // por_n falling mid-sequence
        por_at(2, 0.0, 2);
        por_at(HoldEdges, 0.0, 3);
        por_at(30, 2000.0, 3);
        por_at(ReleaseEdges, 1.0, 1);
        por_at(SettledEdges, Period / 2, 4);

        // por_n released last, then pd released last
        set_pd(1'b1);
        set_por_n(1'b0);
        release_pd();
        wait_cycles(30);
        @(negedge clk);
        #(Period / 4);
        set_por_n(1'b1);
        expect_settled("por_n released after pd");
        set_pd(1'b1);
        set_por_n(1'b0);
        wait_cycles(3);
        set_por_n(1'b1);
        wait_cycles(3);
        release_pd();
        expect_settled("pd released after por_n");

        // clock stopped in acquisition, pd toggled while it is stopped
        restart();
        to_edge(30, Period / 4);
        clock_on = 1'b0;
        #(3 * Period);
        check("clock stopped");
        set_pd(1'b1);
        #(2 * Period);
        set_pd(1'b0);
        #(2 * Period);
        check("clock stopped after pd");
        clock_on = 1'b1;
        expect_settled("clock restarted");

        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
