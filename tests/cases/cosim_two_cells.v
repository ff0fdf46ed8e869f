module top(IN, BUS, SPARE, OUT, AND);
  input IN;
  input [1:0] BUS;
  input SPARE;
  output OUT;
  output AND;
  wire n8;
  wire n9;
  sky130_fd_sc_hd__nand2_1 \$abc$1  (.A(IN), .B(BUS[1]), .Y(OUT));
  sky130_fd_sc_hd__inv_1 inverter (.A(OUT), .Y(AND));
  sky130_fd_sc_hd__inv_1 second (.A(IN), .Y(n8));
  sky130_fd_sc_hd__inv_1 third (.A(BUS[0]), .Y(n9));
endmodule
