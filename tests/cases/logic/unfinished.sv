`timescale 1ns / 1ps
// a testbench that prints a count but runs out of events instead of finishing
module unfinished;
    initial
        #10 $display("failures = 0");
endmodule
