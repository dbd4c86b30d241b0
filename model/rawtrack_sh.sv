`timescale 1ns / 1ps

// Real-number model of the rawtrack hold path, differential, in volts and seconds.
// While phi1 is high the sampled node tracks vip - vin through a first-order lag, and it freezes
// when phi1 falls; the top plates' charge injection adds a pedestal there. In hold (phi2) the
// differential output slews, then settles with one time constant, toward the held transfer of
// that sample, and droops. While phi1 is high the outputs are shorted at the output common mode.
module rawtrack_sh #(
  parameter real GAIN_ERROR = -3.2e-4,  // held/sampled - 1, linear part
  parameter real A2 = 0.0,              // 2nd-order term, 1/V
  parameter real A3 = 0.0,              // 3rd-order term, 1/V^2
  parameter real OFFSET = -19e-6,       // OTA offset referred to the held output, V
  parameter real PEDESTAL = 0.0,        // top plates' charge injection, held output, V
  parameter real TAU = 12e-9,           // settling time constant in hold, s
  parameter real SLEW = 15e6,           // differential slew limit in hold, V/s
  parameter real DROOP = 0.0,           // differential droop in hold, V/s
  parameter real TRACK_TAU = 7e-9,      // sampling network's lag, s
  parameter real VCM_OUT = 0.8,         // output common mode, V
  parameter real STEP = 1e-9            // update interval, s
) (
  input  real  vip,
  input  real  vin,
  input  logic phi1,
  input  logic phi2,
  output real  outp,
  output real  outn
);

  // parameters, each replaceable by a plusarg of its own name in lower case
  real gain_error, a2, a3, offset, pedestal, tau, slew, droop, track_tau, vcm_out;

  initial begin
    gain_error = GAIN_ERROR;
    a2 = A2;
    a3 = A3;
    offset = OFFSET;
    pedestal = PEDESTAL;
    tau = TAU;
    slew = SLEW;
    droop = DROOP;
    track_tau = TRACK_TAU;
    vcm_out = VCM_OUT;
    void'($value$plusargs("gain_error=%g", gain_error));
    void'($value$plusargs("a2=%g", a2));
    void'($value$plusargs("a3=%g", a3));
    void'($value$plusargs("offset=%g", offset));
    void'($value$plusargs("pedestal=%g", pedestal));
    void'($value$plusargs("tau=%g", tau));
    void'($value$plusargs("slew=%g", slew));
    void'($value$plusargs("droop=%g", droop));
    void'($value$plusargs("track_tau=%g", track_tau));
    void'($value$plusargs("vcm_out=%g", vcm_out));
  end

  real sampled = 0.0;    // tracked, then held, input
  real vod = 0.0;        // differential output
  real last = 0.0;       // time of the last update, s
  real hold_start = 0.0;
  logic tracking = 1'b0;
  logic holding = 1'b0;

  function automatic real transfer(input real x);
    return x + gain_error * x + a2 * x * x + a3 * x * x * x + offset;
  endfunction

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  // Both phases high or either unknown has no defined output. The outputs are then NaN, so
  // that any check of a held value fails.
  function automatic logic defined();
    return !$isunknown({phi1, phi2}) && !(phi1 && phi2);
  endfunction

  // every state from the last update to time t, in the phase that held over that interval
  task automatic advance(input real t);
    real dt, target, move;
    dt = t - last;
    if (dt > 0.0 && tracking) begin
      sampled += (vip - vin - sampled) * (1.0 - $exp(-dt / track_tau));
      vod = 0.0;
    end else if (dt > 0.0 && holding) begin
      target = transfer(sampled) + droop * (t - hold_start);
      move = (target - vod) * (1.0 - $exp(-dt / tau));
      if (move > slew * dt) move = slew * dt;
      if (move < -slew * dt) move = -slew * dt;
      vod += move;
    end
    last = t;
  endtask

  function automatic void drive();
    if (defined()) begin
      outp = vcm_out + vod / 2.0;
      outn = vcm_out - vod / 2.0;
    end else begin
      outp = $bitstoreal(64'h7ff8_0000_0000_0000);
      outn = outp;
    end
  endfunction

  always #(STEP * 1e9) begin
    advance(now());
    drive();
  end

  always @(phi1 or phi2) begin
    advance(now());
    if (!defined()) begin
      tracking = 1'b0;
      holding = 1'b0;
    end else begin
      // end of sampling: the top plates open and take their charge injection
      if (tracking && !phi1)
        sampled += pedestal;
      if (phi2 && !holding)
        hold_start = now();
      // output short
      if (phi1)
        vod = 0.0;
      tracking = phi1;
      holding = phi2;
    end
    drive();
  end

endmodule
