`timescale 1ns / 1ps

module flutia_seq_reset_tb;

    localparam realtime Period = 10_000.0;
    localparam int Cases = 5;
    localparam int RunCycles = 60;
    localparam int MaxCycles = 200;

    // reset input and clock of each case, case 0 in the lowest bit
    localparam bit [Cases-1:0] UsePor = 5'b11010;
    localparam bit [Cases-1:0] ClockStopped = 5'b00011;
    localparam bit [Cases-1:0] InputsUnknown = 5'b10000;

    logic clock_running = 1'b0;
    logic [Cases-1:0] clk;
    logic [Cases-1:0] pd;
    logic [Cases-1:0] por_n;
    logic [Cases-1:0] rst;
    logic [Cases-1:0] fast;
    logic [Cases-1:0] ready;
    logic [Cases-1:0] armed = '0;
    logic [Cases-1:0] asserted = '0;
    int failures = 0;
    int checks = 0;

    for (genvar i = 0; i < Cases; i++) begin : dut
        flutia_seq seq (
            .clk(clk[i]),
            .pd(pd[i]),
            .por_n(por_n[i]),
            .rst(rst[i]),
            .fast(fast[i]),
            .ready(ready[i])
        );
    end

    function automatic string case_name(input int index);
        string result;

        if (UsePor[index]) result = "por_n";
        else result = "pd";
        if (ClockStopped[index]) result = {result, " with the clock stopped"};
        else result = {result, " with the clock running"};
        if (InputsUnknown[index]) result = {result, ", inputs unknown at power-up"};
        return result;
    endfunction

    // icarus misjudges $isunknown on a concatenation of indexed bits, so the outputs are gathered first
    function automatic logic [2:0] outputs(input int index);
        logic [2:0] result;

        result = {rst[index], fast[index], ready[index]};
        return result;
    endfunction

    task automatic fail(input int index, input string message);
        failures = failures + 1;
        $display("FAIL at %t, %s: %s", $realtime, case_name(index), message);
    endtask

    task automatic check(input int index, input string where);
        logic [2:0] now;

        now = outputs(index);
        checks = checks + 1;
        if ($isunknown(now)) begin
            fail(index, $sformatf("%s, rst fast ready are %b", where, now));
        end else if (asserted[index] && now !== 3'b110) begin
            fail(index, $sformatf("%s, rst fast ready are %b under reset", where, now));
        end
    endtask

    // every quarter period, between clock edges
    initial begin
        #(Period / 8);
        forever begin
            for (int i = 0; i < Cases; i++) begin
                if (armed[i]) check(i, "sample");
            end
            #(Period / 4);
        end
    end

    // and after every change of an output
    always @(rst or fast or ready) begin
        #0.001;
        for (int i = 0; i < Cases; i++) begin
            if (armed[i]) check(i, "output change");
        end
    end

    task automatic set_reset(input int index, input logic value);
        if (UsePor[index]) por_n[index] = !value;
        else pd[index] = value;
        asserted[index] = value;
        armed[index] = 1'b1;
        #0.01;
        check(index, value ? "reset asserted" : "reset released");
    endtask

    for (genvar i = 0; i < Cases; i++) begin : clock
        always #(Period / 2) begin
            if (clock_running || !ClockStopped[i]) clk[i] = ~clk[i];
        end
    end

    task automatic run_case(input int index);
        clk[index] = 1'b0;
        if (InputsUnknown[index]) begin
            pd[index] = 1'bx;
            por_n[index] = 1'bx;
        end else begin
            pd[index] = 1'b0;
            por_n[index] = 1'b1;
        end

        // the test only means something if every register starts unknown
        #0.5;
        if (!$isunknown(outputs(index))) begin
            fail(index, "outputs known before any reset, so registers did not start unknown");
        end

        // reset with the clock stopped or running, and released mid-period
        #(2.3 * Period);
        if (InputsUnknown[index]) pd[index] = 1'b0;
        set_reset(index, 1'b1);
        #(3 * Period);
        set_reset(index, 1'b0);
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        fork
            run_case(0);
            run_case(1);
            run_case(2);
            run_case(3);
            run_case(4);
        join

        // stopped clocks start a period after the release
        #(Period);
        clock_running = 1'b1;
        #(RunCycles * Period);

        for (int i = 0; i < Cases; i++) begin
            if (!armed[i]) fail(i, "reset never asserted");
            else if (outputs(i) !== 3'b001) begin
                fail(i, $sformatf("not released %0d periods after reset, rst fast ready are %b",
                                  RunCycles, outputs(i)));
            end
        end
        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(MaxCycles * Period);
        $display("FAIL: time-out after %0d clock periods", MaxCycles);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
