`timescale 1ns / 1ps

// Drives the model with the benches' clocks and a ramp or a sine, and writes the held
// differential output at the ADC instant of each sampled period, one value a line.
module rawtrack_sh_tb;

  localparam real PERIOD = 1000.0;
  localparam real PHI1_FALL = 450.5;
  localparam real PHI2_RISE = 475.5;
  localparam real PHI2_FALL = 975.5;
  localparam real ADC_INSTANT = 955.0;

  real vip, vin, outp, outn;
  logic phi1 = 1'b0, phi2 = 1'b0;
  logic pd = 1'b0;

  rawtrack_sh dut (.*);

  string stimulus = "", out = "";
  real amplitude = 0.5, vcm = 0.9, frequency = 0.0, ramp_start = 0.0, ramp_end = 0.0;
  real run_start = 0.0, first = 0.0, input_step = 0.5e-9;
  int count = 0;

  function automatic real differential(input real t);
    real seconds;
    seconds = t * 1e-9;
    if (stimulus == "sine")
      return amplitude * $sin(2.0 * 3.14159265358979323846 * frequency * seconds);
    if (seconds <= ramp_start)
      return -amplitude;
    if (seconds >= ramp_end)
      return amplitude;
    return -amplitude + 2.0 * amplitude * (seconds - ramp_start) / (ramp_end - ramp_start);
  endfunction

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("out=%s", out)
        || !$value$plusargs("count=%d", count) || !$value$plusargs("run_start=%g", run_start)
        || !$value$plusargs("first=%g", first)) begin
      $fatal(1, "rawtrack_sh_tb: needs +stimulus, +out, +count, +run_start and +first");
    end
    void'($value$plusargs("amplitude=%g", amplitude));
    void'($value$plusargs("vcm=%g", vcm));
    void'($value$plusargs("frequency=%g", frequency));
    void'($value$plusargs("ramp_start=%g", ramp_start));
    void'($value$plusargs("ramp_end=%g", ramp_end));
    void'($value$plusargs("input_step=%g", input_step));
    if (!(stimulus == "sine" && frequency > 0.0) && !(stimulus == "ramp" && ramp_end > ramp_start)) begin
      $fatal(1, "rawtrack_sh_tb: no usable +stimulus=sine with +frequency or +stimulus=ramp with its times");
    end
  end

  // inputs, between the model's updates
  initial begin
    #0.0;
    #(input_step * 1e9 / 2.0);
    forever begin
      vip = vcm + differential($realtime) / 2.0;
      vin = vcm - differential($realtime) / 2.0;
      #(input_step * 1e9);
    end
  end

  // bench clocks from run_start
  initial begin
    #0.0;
    #(run_start * 1e9);
    forever begin
      #0.5 phi1 = 1'b1;
      #(PHI1_FALL - 0.5) phi1 = 1'b0;
      #(PHI2_RISE - PHI1_FALL) phi2 = 1'b1;
      #(PHI2_FALL - PHI2_RISE) phi2 = 1'b0;
      #(PERIOD - PHI2_FALL);
    end
  end

  // held samples
  initial begin
    int file;
    #0.0;
    file = $fopen(out, "w");
    if (file == 0) begin
      $fatal(1, "rawtrack_sh_tb: cannot write %s", out);
    end
    #(first * 1e9 + ADC_INSTANT);
    for (int k = 0; k < count; k++) begin
      $fdisplay(file, "%.12e", outp - outn);
      #(PERIOD);
    end
    $fclose(file);
    $finish;
  end

endmodule
