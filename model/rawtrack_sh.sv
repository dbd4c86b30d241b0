`timescale 1ns / 1ps

// Real-number model of the rawtrack hold path, differential, in volts and seconds.
// While phi1 is high the sampled node tracks vip - vin through a first-order lag and the outputs
// are shorted at the output common mode; when phi1 falls the sample is frozen and the released
// outputs take a pedestal. In hold (phi2) the flip shares charge onto the outputs at once, and the
// OTA then slews and settles with one time constant toward the held transfer, which droops.
// While pd is high both outputs rest at the output common mode, as the preset switches hold them.
// The defaults are what `signoff sim signoff/rawtrack.toml model --corner tt` fitted to the
// circuit of commit 1758a05 (extracted core, input common mode 0.9 V).
module rawtrack_sh #(
  parameter real GAIN_ERROR = -2.87e-4, // held/sampled - 1, linear part
  parameter real A2 = 1.4e-6,           // 2nd-order term, 1/V
  parameter real A3 = -6.8e-5,          // 3rd-order term, 1/V^2
  parameter real OFFSET = -9.2e-6,      // held output at zero input before any droop, V
  parameter real PEDESTAL = 0.66e-3,    // output when the short opens, zero input, V
  parameter real TRACK_TAU = 10.4e-9,   // sampling lag behind the falling edge of phi1, s
  parameter real SHARE = 0.47,          // part of the step that the flip's charge sharing takes
  parameter real TAU = 9.9e-9,          // settling time constant in hold, s
  parameter real SLEW = 13.3e6,         // differential slew limit in hold, V/s
  parameter real DROOP = -0.19,         // differential droop in hold, V/s
  parameter real VCM_OUT = 0.8,         // output common mode, V
  parameter real STEP = 1e-9            // update interval, s (plusarg step)
) (
  input  real  vip,
  input  real  vin,
  input  logic phi1,
  input  logic phi2,
  input  logic pd,
  output real  outp,
  output real  outn
);

  // parameters, each replaceable by a plusarg of its own name in lower case
  real gain_error, a2, a3, offset, pedestal, track_tau, share, tau, slew, droop, vcm_out, step;

  initial begin
    gain_error = GAIN_ERROR;
    a2 = A2;
    a3 = A3;
    offset = OFFSET;
    pedestal = PEDESTAL;
    track_tau = TRACK_TAU;
    share = SHARE;
    tau = TAU;
    slew = SLEW;
    droop = DROOP;
    vcm_out = VCM_OUT;
    step = STEP;
    void'($value$plusargs("gain_error=%g", gain_error));
    void'($value$plusargs("a2=%g", a2));
    void'($value$plusargs("a3=%g", a3));
    void'($value$plusargs("offset=%g", offset));
    void'($value$plusargs("pedestal=%g", pedestal));
    void'($value$plusargs("track_tau=%g", track_tau));
    void'($value$plusargs("share=%g", share));
    void'($value$plusargs("tau=%g", tau));
    void'($value$plusargs("slew=%g", slew));
    void'($value$plusargs("droop=%g", droop));
    void'($value$plusargs("vcm_out=%g", vcm_out));
    void'($value$plusargs("step=%g", step));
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

  function automatic real target(input real t);
    return transfer(sampled) + droop * (t - hold_start);
  endfunction

  // Both phases high, or pd or either phase unknown, has no defined output. The outputs are
  // then NaN, so that any check of a held value fails.
  function automatic logic defined();
    return !$isunknown(pd) && (pd || (!$isunknown(phi1) && !$isunknown(phi2) && !(phi1 && phi2)));
  endfunction

  // every state from the last update to time t, in the phase that held over that interval
  task automatic advance(input real t);
    real dt, move;
    dt = t - last;
    if (dt > 0.0 && tracking) begin
      sampled += (vip - vin - sampled) * (1.0 - $exp(-dt / track_tau));
    end else if (dt > 0.0 && holding) begin
      move = (target(t) - vod) * (1.0 - $exp(-dt / tau));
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

  initial begin
    #0.0;
    forever begin
      #(step * 1e9);
      advance(now());
      drive();
    end
  end

  always @(phi1 or phi2 or pd) begin
    advance(now());
    if (!defined()) begin
      tracking = 1'b0;
      holding = 1'b0;
    end else if (pd) begin
      tracking = 1'b0;
      holding = 1'b0;
      vod = 0.0;
    end else begin
      // output short, and its release
      if (phi1)
        vod = 0.0;
      else if (tracking)
        vod = pedestal;
      // flip
      if (phi2 && !holding) begin
        hold_start = now();
        vod += share * (target(hold_start) - vod);
      end
      tracking = phi1;
      holding = phi2;
    end
    drive();
  end

endmodule
