library (cosim_case) {
  capacitive_load_unit(1.0000000000, "pf");
  cell ("sky130_fd_sc_hd__buf_1") {
    pin ("A") { capacitance : 0.0010000000; direction : "input"; }
    pin ("X") { direction : "output"; function : "A"; }
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    pin ("A") { capacitance : 0.0015000000; direction : "input"; }
    pin ("Y") { direction : "output"; function : "(!A)"; }
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    pin ("A") { capacitance : 0.0020000000; direction : "input"; }
    pin ("B") { capacitance : 0.0040000000; direction : "input"; }
    pin ("Y") { direction : "output"; function : "(!A) | (!B)"; }
    test_cell () {
      pin ("A") { direction : "input"; }
    }
  }
}
