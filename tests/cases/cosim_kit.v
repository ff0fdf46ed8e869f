`timescale 1ns / 1ps

module sky130_fd_sc_hd__inv_1 (Y, A);
  output Y;
  input A;
  assign Y = ~A;
endmodule

module sky130_fd_sc_hd__nand2_1 (Y, A, B);
  output Y;
  input A, B;
  assign Y = ~(A & B);
endmodule
