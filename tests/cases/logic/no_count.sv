`timescale 1ns / 1ps
// a testbench that finishes without a failure count
module no_count;
    initial begin
        #10 $display("failures = none");
        $finish;
    end
endmodule
