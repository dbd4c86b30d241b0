# seq: every flop on the falling edge of phi2
current_design seq

set period 1000.0
create_clock -name phi2 -period $period -waveform {475.0 975.0} [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks phi2]

# The phase drivers' run latch opens when phi1 rises 25 ns after phi2 falls. phi1 does not
# enter seq, so it is a virtual clock, and run, init and valid must settle before it rises.
create_clock -name phi1 -period $period -waveform {0.0 450.0}
set_output_delay 5.0 -clock phi1 [get_ports {run init valid}]
set_load 0.02 [get_ports {run init valid}]

set_input_transition 1.0 [all_inputs]

# rst_n and pd are asynchronous and clear the reset synchroniser. rst_n also clears the wake
# flag, whose next value equals its reset value whenever rst_n is released.
set_false_path -from [get_ports {rst_n pd}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
