module seq (clk);
 input clk;
endmodule
