`timescale 1ns / 1ps

// Self-checking testbench of seq around the real-number model of the hold path.
module seq_tb;

    localparam int INIT_PERIODS = 4;
    localparam int SETTLE_PERIODS = 28;
    localparam int WAKE_INIT_PERIODS = 2;
    localparam int WAKE_SETTLE_PERIODS = 12;
    localparam int SYNC_PERIODS = 2;

    // a 1.0 Vpp differential sine at 0.9 V, bin 29 of 64, as a staircase
    localparam real VCM = 0.9;
    localparam real AMPLITUDE = 0.5;
    localparam real PI = 3.141592653589793;

    // twice the held gain error row's limit
    localparam real TOLERANCE = 1.0e-3;

    localparam real VCM_OUT = 0.8;

    // the gap after phi2 falls and before phi1 rises
    localparam realtime GAP = 25.0;

    localparam realtime RELEASE_FIRST = 991.0;
    localparam realtime ASSERT_SECOND = 60_300.0;
    localparam realtime RELEASE_SECOND = 62_991.0;
    localparam realtime ASSERT_PD = 100_300.0;
    localparam realtime RELEASE_PD = 104_991.0;
    localparam realtime STOP = 140_000.0;

    logic phi1 = 1'b0;
    logic phi2 = 1'b0;
    logic rst_n = 1'b1;
    logic pd = 1'b0;
    logic run, init, valid;
    real vip = VCM;
    real vin = VCM;
    real outp, outn;

    int failures = 0;
    int reported = 0;
    int held_checked = 0;
    int edges = 0;
    int pd_checked = 0;
    logic wake = 1'b0;
    logic ready_seen = 1'b0;
    realtime last_fall = -1.0e9;
    real sampled = 0.0;
    real worst_error = 0.0;

    seq dut (.clk(phi2), .rst_n(rst_n), .pd(pd), .run(run), .init(init), .valid(valid));

    // The phase drivers' run latch is open while phi1 is high, and pd clears it at once. While
    // it holds run low, the preset keeps the sampling phase on and the hold phase off.
    logic latched = 1'b0;
    logic model_phi1, model_phi2;

    always_latch
        if (pd)
            latched = 1'b0;
        else if (phi1)
            latched = run & rst_n & ~init;

    assign model_phi1 = latched ? phi1 : 1'b1;
    assign model_phi2 = latched & phi2;

    rawtrack_sh model (.vip(vip), .vin(vin), .phi1(model_phi1), .phi2(model_phi2), .pd(pd),
                       .outp(outp), .outn(outn));

    task automatic fail(input string message);
        failures++;
        if (reported < 20) begin
            reported++;
            $display("%t: %s", $realtime, message);
        end
    endtask

    initial
        $timeformat(-9, 1, " ns", 0);

    // clocks: phi1 0 to 450 ns, phi2 475 to 975 ns
    initial
        forever begin
            phi1 = 1'b1;
            #450 phi1 = 1'b0;
            #25 phi2 = 1'b1;
            #500 phi2 = 1'b0;
            #25;
        end

    // The input steps 100 ns into each hold, so it is still at every sampling instant and the
    // model's tracking lag leaves no error in the held value.
    int period = 0;
    always @(posedge phi2) begin
        #100;
        period++;
        vip = VCM + AMPLITUDE / 2.0 * $sin(2.0 * PI * 29.0 / 64.0 * period);
        vin = 2.0 * VCM - vip;
    end

    // reset released twice, then a power-down and a wake
    initial begin
        #1 rst_n = 1'b0;
        #(RELEASE_FIRST - 1.0) rst_n = 1'b1;
        #(ASSERT_SECOND - RELEASE_FIRST) rst_n = 1'b0;
        #(RELEASE_SECOND - ASSERT_SECOND) rst_n = 1'b1;
        #(ASSERT_PD - RELEASE_SECOND) pd = 1'b1;
        #(RELEASE_PD - ASSERT_PD) pd = 1'b0;
        #(STOP - RELEASE_PD);
        if (held_checked < 45)
            fail($sformatf("only %0d held samples checked", held_checked));
        if (pd_checked < 4)
            fail($sformatf("only %0d outputs checked in power-down", pd_checked));
        $display("held samples checked: %0d, largest error %.3f mV", held_checked,
                 worst_error * 1.0e3);
        $display("failures = %0d", failures);
        $finish;
    end

    // Sequence: phi2 falling edges since rst_n and pd were released. The release is a wake if
    // valid was due since rst_n was last asserted.
    always @(negedge phi2) begin
        int run_edge, valid_edge;
        last_fall = $realtime;
        if (!rst_n)
            ready_seen = 1'b0;
        if (!rst_n || pd) begin
            edges = 0;
            wake = ready_seen;
        end else begin
            edges++;
        end
        run_edge = SYNC_PERIODS + (wake ? WAKE_INIT_PERIODS : INIT_PERIODS);
        valid_edge = run_edge + (wake ? WAKE_SETTLE_PERIODS : SETTLE_PERIODS);
        #5;
        if (!rst_n || pd) begin
            if ({valid, run, init} !== 3'b001)
                fail($sformatf("in reset or power-down: valid run init = %b, expected 001",
                               {valid, run, init}));
        end else begin
            if (init !== (edges < run_edge))
                fail($sformatf("edge %0d after release: init = %b", edges, init));
            if (run !== (edges >= run_edge))
                fail($sformatf("edge %0d after release: run = %b", edges, run));
            if (valid !== (edges >= valid_edge))
                fail($sformatf("edge %0d after release: valid = %b", edges, valid));
            if (edges >= valid_edge)
                ready_seen = 1'b1;
        end
    end

    // valid falls as pd rises, and the outputs rest at the output common mode
    always @(posedge pd)
        #0.1 if (valid !== 1'b0)
            fail($sformatf("valid = %b just after pd rose", valid));

    always @(posedge phi2) begin
        #480;
        if (pd === 1'b1) begin
            pd_checked++;
            if (!($abs(outp - VCM_OUT) <= 1.0e-6 && $abs(outn - VCM_OUT) <= 1.0e-6))
                fail($sformatf("power-down: outputs %.6f and %.6f V", outp, outn));
        end
    end

    // outputs change only in the gap after phi2 falls, or when reset or pd is asserted
    always @(run, init, valid) begin
        if (rst_n === 1'b1 && pd === 1'b0
                && !(phi1 === 1'b0 && phi2 === 1'b0 && $realtime - last_fall < GAP))
            fail($sformatf("output change outside the gap: valid run init = %b", {valid, run, init}));
        // Icarus gives $isunknown of a concatenation as 1, so we test the reduction XOR
        if ($realtime >= 1.0 && (^{valid, run, init}) === 1'bx)
            fail($sformatf("unknown output: valid run init = %b", {valid, run, init}));
        if (run === 1'b1 && init === 1'b1)
            fail("run and init are both high");
    end

    // held samples once valid is high, at the ADC instant 20 ns before phi2 falls
    always @(negedge model_phi1)
        sampled = vip - vin;

    always @(posedge phi2) begin
        #480;
        if (valid === 1'b1) begin
            held_checked++;
            if ($abs(outp - outn - sampled) > worst_error)
                worst_error = $abs(outp - outn - sampled);
            if (!($abs(outp - outn - sampled) <= TOLERANCE))
                fail($sformatf("held %.6f V for a sampled %.6f V", outp - outn, sampled));
        end
    end

endmodule
