`timescale 1ns / 1ps
// a testbench that finishes with three failures
module three_failures;
    initial begin
        #10 $display("failures = 3");
        $finish;
    end
endmodule
