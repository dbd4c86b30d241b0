`timescale 1ns / 1ps
// a testbench that does not compile
module broken;
    initial begin
        #10 $display("failures = 0")
    end
endmodule
