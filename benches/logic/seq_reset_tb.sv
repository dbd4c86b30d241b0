`timescale 1ns / 1ps

// Reset and power-down test of seq in Icarus: any unknown output after the first assertion of
// rst_n fails.
module seq_reset_tb;

    localparam int INIT_PERIODS = 4;
    localparam int SETTLE_PERIODS = 28;
    localparam int WAKE_INIT_PERIODS = 2;
    localparam int WAKE_SETTLE_PERIODS = 12;
    localparam int SYNC_PERIODS = 2;

    // the gap after phi2 falls and before phi1 rises
    localparam realtime GAP = 25.0;

    localparam int RST_N = 0;
    localparam int PD = 1;

    localparam logic [2:0] PRESET = 3'b001;
    localparam logic [2:0] SETTLE = 3'b010;
    localparam logic [2:0] READY = 3'b110;

    logic clock_on = 1'b0;
    logic phi2 = 1'b0;
    logic rst_n = 1'b1;
    logic pd = 1'b0;
    logic run, init, valid;
    logic [2:0] outputs;
    logic armed = 1'b0;
    logic illegal_written = 1'b0;

    int failures = 0;
    int reported = 0;
    int sequences = 0;
    realtime next_fall = 0.0;
    realtime last_fall = -1.0e9;

    seq dut (.clk(phi2), .rst_n(rst_n), .pd(pd), .run(run), .init(init), .valid(valid));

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

    always @(negedge phi2)
        last_fall = $realtime;

    // Exactly one of run and init is high at any time, except in an illegal state that the
    // test writes. Outputs change only in the gap after phi2 falls, or go to the preset at once
    // when rst_n or pd is asserted.
    always @(outputs or armed) begin
        if (armed && (^outputs) === 1'bx)
            fail($sformatf("unknown output: valid run init = %b", outputs));
        if (armed && !illegal_written && (^outputs) !== 1'bx && !(run ^ init))
            fail($sformatf("run and init not exclusive: valid run init = %b", outputs));
        if (armed && !illegal_written && rst_n === 1'b1 && pd === 1'b0
                && !(phi2 === 1'b0 && $realtime - last_fall < GAP))
            fail($sformatf("output change outside the gap: valid run init = %b", outputs));
        if (armed && (rst_n === 1'b0 || pd === 1'b1) && outputs !== PRESET)
            fail($sformatf("asserted, but valid run init = %b", outputs));
    end

    task automatic set_line(input int line, input logic asserted);
        if (line == PD)
            pd = asserted;
        else
            rst_n = !asserted;
    endtask

    task automatic stop_clock();
        @(negedge phi2);
        clock_on = 1'b0;
        #100;
    endtask

    // periods from a reference falling edge until run rises, then edges until valid rises
    task automatic check_sequence(input realtime reference, input int run_least,
                                  input int run_most, input logic wake, input string name);
        int to_run, to_valid, settle_periods;
        realtime run_edge;
        settle_periods = wake ? WAKE_SETTLE_PERIODS : SETTLE_PERIODS;
        to_valid = 0;
        while (run !== 1'b1 && $realtime < reference + 40_000.0) begin
            @(negedge phi2);
            run_edge = $realtime;
            #1;
            if (run !== 1'b1)
                expect_outputs(PRESET, {name, ", before run"});
        end
        while (valid !== 1'b1 && to_valid < 100) begin
            @(negedge phi2);
            to_valid++;
            #1;
            if (valid !== 1'b1)
                expect_outputs(SETTLE, {name, ", before valid"});
        end
        expect_outputs(READY, {name, ", after valid"});
        to_run = $rtoi((run_edge - reference) / 1000.0 + 0.5);
        if (to_run < run_least || to_run > run_most)
            fail($sformatf("%s: run %0d periods after the edge, expected %0d to %0d", name,
                           to_run, run_least, run_most));
        if (to_valid != settle_periods)
            fail($sformatf("%s: valid %0d edges after run, expected %0d", name, to_valid,
                           settle_periods));
        sequences++;
        $display("%s: run %0d periods after the edge, valid %0d edges later", name, to_run,
                 to_valid);
    endtask

    // The falling edge that comes after a release starts the synchroniser, and one at the same
    // instant may or may not.
    task automatic release_periods(input realtime offset, input logic wake, output int least,
                                   output int most);
        int periods;
        periods = SYNC_PERIODS + (wake ? WAKE_INIT_PERIODS : INIT_PERIODS);
        least = offset > 0.0 ? periods : periods - 1;
        most = offset < 0.0 ? periods - 1 : periods;
    endtask

    // asserted `offset` ns from a falling edge, then held over three more edges
    task automatic assert_near_edge(input int line, input realtime offset, input string name);
        realtime fall;
        @(posedge phi2);
        fall = next_fall;
        #(fall - $realtime + offset) set_line(line, 1'b1);
        #0.1 expect_outputs(PRESET, {name, ", just asserted"});
        hold_asserted(name);
    endtask

    // released `offset` ns from a falling edge, then the sequence that follows
    task automatic release_near_edge(input int line, input realtime offset, input logic wake,
                                     input string name);
        realtime fall;
        int least, most;
        @(posedge phi2);
        fall = next_fall;
        #(fall - $realtime + offset) set_line(line, 1'b0);
        release_periods(offset, wake, least, most);
        check_sequence(fall, least, most, wake, name);
    endtask

    task automatic hold_asserted(input string name);
        repeat (3) begin
            @(negedge phi2);
            #1 expect_outputs(PRESET, {name, ", asserted"});
        end
    endtask

    task automatic pulse_near_edge(input int line, input realtime offset, input logic wake,
                                   input string name);
        assert_near_edge(line, offset, name);
        release_near_edge(line, offset, wake, name);
    endtask

    // A pulse on `line` released at +2 ns, then pd asserted mid-period `edges` falling edges
    // later, in the state expected there, and released at +2 ns.
    task automatic power_down_in_state(input int line, input int edges, input logic [2:0] state,
                                       input logic wake, input string name);
        realtime fall;
        assert_near_edge(line, 2.0, name);
        @(posedge phi2);
        fall = next_fall;
        #(fall - $realtime + 2.0) set_line(line, 1'b0);
        repeat (edges) @(negedge phi2);
        @(posedge phi2);
        expect_outputs(state, {name, ", before pd"});
        #100 pd = 1'b1;
        #0.1 expect_outputs(PRESET, {name, ", pd just asserted"});
        hold_asserted(name);
        release_near_edge(PD, 2.0, wake, name);
    endtask

    initial begin
        // clock stopped: assert, release, then start the clock
        #5 rst_n = 1'b0;
        #1 armed = 1'b1;
        expect_outputs(PRESET, "asserted, clock stopped");
        #100 rst_n = 1'b1;
        #400 expect_outputs(PRESET, "released, clock stopped");
        clock_on = 1'b1;
        check_sequence($realtime - 25.0, SYNC_PERIODS + INIT_PERIODS,
                       SYNC_PERIODS + INIT_PERIODS, 1'b0, "clock stopped");

        // rst_n and pd asserted and released around a falling edge
        pulse_near_edge(RST_N, -2.0, 1'b0, "rst_n 2 ns before the edge");
        pulse_near_edge(RST_N, 0.0, 1'b0, "rst_n at the edge");
        pulse_near_edge(RST_N, 2.0, 1'b0, "rst_n 2 ns after the edge");
        pulse_near_edge(PD, -2.0, 1'b1, "pd 2 ns before the edge");
        pulse_near_edge(PD, 0.0, 1'b1, "pd at the edge");
        pulse_near_edge(PD, 2.0, 1'b1, "pd 2 ns after the edge");

        // pd with the clock stopped, asserted and released while it is stopped
        stop_clock();
        pd = 1'b1;
        #0.1 expect_outputs(PRESET, "pd, clock stopped");
        #2000 pd = 1'b0;
        #400 expect_outputs(PRESET, "pd released, clock stopped");
        clock_on = 1'b1;
        check_sequence($realtime - 25.0, SYNC_PERIODS + WAKE_INIT_PERIODS,
                       SYNC_PERIODS + WAKE_INIT_PERIODS, 1'b1, "pd, clock stopped");

        // the clock stops and restarts while pd is high
        assert_near_edge(PD, 0.0, "pd, clock stopped and restarted");
        stop_clock();
        #5000 expect_outputs(PRESET, "pd, clock stopped and restarted");
        clock_on = 1'b1;
        hold_asserted("pd, clock stopped and restarted");
        release_near_edge(PD, 0.0, 1'b1, "pd, clock stopped and restarted");

        // Power-up with pd high, released after rst_n or before it: the release after rst_n is
        // not a wake, because valid has not been high since.
        stop_clock();
        rst_n = 1'b0;
        pd = 1'b1;
        #100 rst_n = 1'b1;
        clock_on = 1'b1;
        hold_asserted("power-up, pd released last");
        release_near_edge(PD, 2.0, 1'b0, "power-up, pd released last");

        stop_clock();
        rst_n = 1'b0;
        pd = 1'b1;
        #100 pd = 1'b0;
        clock_on = 1'b1;
        hold_asserted("power-up, rst_n released last");
        release_near_edge(RST_N, 2.0, 1'b0, "power-up, rst_n released last");

        // rst_n asserted during power-down, and pd during reset, in either release order
        assert_near_edge(PD, 2.0, "pd, then rst_n, rst_n released first");
        assert_near_edge(RST_N, 2.0, "pd, then rst_n, rst_n released first");
        rst_n = 1'b1;
        release_near_edge(PD, -2.0, 1'b0, "pd, then rst_n, rst_n released first");

        assert_near_edge(PD, 2.0, "pd, then rst_n, pd released first");
        assert_near_edge(RST_N, 2.0, "pd, then rst_n, pd released first");
        pd = 1'b0;
        release_near_edge(RST_N, -2.0, 1'b0, "pd, then rst_n, pd released first");

        assert_near_edge(RST_N, 2.0, "rst_n, then pd, rst_n released first");
        assert_near_edge(PD, 2.0, "rst_n, then pd, rst_n released first");
        rst_n = 1'b1;
        release_near_edge(PD, 0.0, 1'b0, "rst_n, then pd, rst_n released first");

        assert_near_edge(RST_N, 2.0, "rst_n, then pd, pd released first");
        assert_near_edge(PD, 2.0, "rst_n, then pd, pd released first");
        pd = 1'b0;
        release_near_edge(RST_N, 0.0, 1'b0, "rst_n, then pd, pd released first");

        // pd in each state of a power-up and of a wake
        power_down_in_state(RST_N, SYNC_PERIODS + 1, PRESET, 1'b0, "pd in the preset");
        power_down_in_state(RST_N, SYNC_PERIODS + INIT_PERIODS + 10, SETTLE, 1'b0,
                            "pd while settling");
        power_down_in_state(RST_N, SYNC_PERIODS + INIT_PERIODS + SETTLE_PERIODS + 3, READY,
                            1'b1, "pd when ready");
        power_down_in_state(PD, SYNC_PERIODS + 1, PRESET, 1'b1, "pd in a wake's preset");
        power_down_in_state(PD, SYNC_PERIODS + WAKE_INIT_PERIODS + 5, SETTLE, 1'b1,
                            "pd while a wake settles");
        power_down_in_state(PD, 1, PRESET, 1'b1, "pd in the synchroniser");

        // an illegal state goes back to the preset at the next edge, and takes the power-up
        // counts even after a wake
        @(posedge phi2);
        #100;
        illegal_written = 1'b1;
        dut.state = 3'b111;
        @(negedge phi2);
        #1 illegal_written = 1'b0;
        expect_outputs(PRESET, "edge after an illegal state");
        check_sequence($realtime - 1.0, INIT_PERIODS, INIT_PERIODS, 1'b0, "illegal state");

        if (sequences != 22)
            fail($sformatf("%0d sequences checked, expected 22", sequences));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
