module pll_ctrl (input logic clk;
endmodule
