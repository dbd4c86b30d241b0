`timescale 1ns / 1ps

// Reset test of seq in Icarus: any unknown output after the first assertion of rst_n fails.
module seq_reset_tb;

    localparam int INIT_PERIODS = 4;
    localparam int SETTLE_PERIODS = 28;
    localparam int SYNC_PERIODS = 2;

    logic clock_on = 1'b0;
    logic phi2 = 1'b0;
    logic rst_n = 1'b1;
    logic run, init, valid;
    logic [2:0] outputs;
    logic armed = 1'b0;
    logic illegal_written = 1'b0;

    int failures = 0;
    int reported = 0;
    realtime next_fall = 0.0;

    seq dut (.clk(phi2), .rst_n(rst_n), .pd(1'b0), .run(run), .init(init), .valid(valid));

    assign outputs = {valid, run, init};

    task automatic fail(input string message);
        failures++;
        if (reported < 20) begin
            reported++;
            $display("%t: %s", $realtime, message);
        end
    endtask

    task automatic expect_outputs(input logic [2:0] expected, input string when);
        if (outputs !== expected)
            fail($sformatf("%s: valid run init = %b, expected %b", when, outputs, expected));
    endtask

    // phi2 is high from 475 to 975 ns of each period while the clock runs, and next_fall
    // holds the time of its coming fall
    initial begin
        $timeformat(-9, 1, " ns", 0);
        forever begin
            wait (clock_on);
            #475 next_fall = $realtime + 500.0;
            phi2 = 1'b1;
            #500 phi2 = 1'b0;
            #25;
        end
    end

    // Exactly one of run and init is high at any time, except in an illegal state that the
    // test writes.
    always @(outputs or armed) begin
        if (armed && (^outputs) === 1'bx)
            fail($sformatf("unknown output: valid run init = %b", outputs));
        if (armed && !illegal_written && (^outputs) !== 1'bx && !(run ^ init))
            fail($sformatf("run and init not exclusive: valid run init = %b", outputs));
    end

    // periods from a reference falling edge until run rises, then edges until valid rises
    task automatic check_sequence(input realtime reference, input int run_least,
                                  input int run_most, input string name);
        int to_run, to_valid;
        realtime run_edge;
        to_valid = 0;
        while (run !== 1'b1 && $realtime < reference + 20_000.0) begin
            @(negedge phi2);
            run_edge = $realtime;
            #1;
            if (run !== 1'b1)
                expect_outputs(3'b001, {name, ", before run"});
        end
        while (valid !== 1'b1 && to_valid < 100) begin
            @(negedge phi2);
            to_valid++;
            #1;
            if (valid !== 1'b1)
                expect_outputs(3'b010, {name, ", before valid"});
        end
        expect_outputs(3'b110, {name, ", after valid"});
        to_run = $rtoi((run_edge - reference) / 1000.0 + 0.5);
        if (to_run < run_least || to_run > run_most)
            fail($sformatf("%s: run %0d periods after the edge, expected %0d to %0d", name,
                           to_run, run_least, run_most));
        if (to_valid != SETTLE_PERIODS)
            fail($sformatf("%s: valid %0d edges after run, expected %0d", name, to_valid,
                           SETTLE_PERIODS));
        $display("%s: run %0d periods after the edge, valid %0d edges later", name, to_run,
                 to_valid);
    endtask

    // asserted mid-period, held three periods, released `offset` ns from a falling edge
    task automatic release_near_edge(input realtime offset, input int run_least,
                                     input int run_most, input string name);
        realtime reference_edge;
        @(posedge phi2);
        #100 rst_n = 1'b0;
        #0.5 expect_outputs(3'b001, {name, ", asserted"});
        repeat (3) @(posedge phi2);
        reference_edge = next_fall;
        #(reference_edge - $realtime + offset) rst_n = 1'b1;
        check_sequence(reference_edge, run_least, run_most, name);
    endtask

    initial begin
        // clock stopped: assert, release, then start the clock
        #5 rst_n = 1'b0;
        #1 armed = 1'b1;
        expect_outputs(3'b001, "asserted, clock stopped");
        #100 rst_n = 1'b1;
        #400 expect_outputs(3'b001, "released, clock stopped");
        clock_on = 1'b1;
        check_sequence($realtime - 25.0, SYNC_PERIODS + INIT_PERIODS,
                       SYNC_PERIODS + INIT_PERIODS, "clock stopped");

        // releases around a falling edge: that edge starts the synchroniser if it comes after
        // the release, and may or may not at the same instant
        release_near_edge(-2.0, SYNC_PERIODS + INIT_PERIODS - 1, SYNC_PERIODS + INIT_PERIODS - 1,
                          "release 2 ns before the edge");
        release_near_edge(0.0, SYNC_PERIODS + INIT_PERIODS - 1, SYNC_PERIODS + INIT_PERIODS,
                          "release at the edge");
        release_near_edge(2.0, SYNC_PERIODS + INIT_PERIODS, SYNC_PERIODS + INIT_PERIODS,
                          "release 2 ns after the edge");

        // an illegal state goes back to the preset at the next edge
        @(posedge phi2);
        #100;
        illegal_written = 1'b1;
        dut.state = 3'b111;
        @(negedge phi2);
        #1 illegal_written = 1'b0;
        expect_outputs(3'b001, "edge after an illegal state");
        check_sequence($realtime - 1.0, INIT_PERIODS, INIT_PERIODS, "illegal state");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
