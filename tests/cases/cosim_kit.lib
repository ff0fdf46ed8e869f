library (cosim_case) {
  time_unit : "1ns";
  capacitive_load_unit(1.0000000000, "pf");
  cell ("sky130_fd_sc_hd__buf_1") {
    pin ("A") { capacitance : 0.0010000000; direction : "input"; }
    pin ("X") { direction : "output"; function : "A"; }
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    pin ("A") { capacitance : 0.0015000000; direction : "input"; }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      timing () {
        cell_fall ("del_1") {
          index_1("0.0100000000, 0.1000000000");
          index_2("0.0010000000, 0.0110000000");
          values("0.0200000000, 0.0400000000", \
                 "0.0300000000, 0.0500000000");
        }
        cell_rise ("del_1") {
          index_1("0.0100000000, 0.1000000000");
          index_2("0.0010000000, 0.0110000000");
          values("0.0300000000, 0.0600000000", \
                 "0.0400000000, 0.0700000000");
        }
        related_pin : "A";
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    pin ("A") { capacitance : 0.0020000000; direction : "input"; }
    pin ("B") { capacitance : 0.0040000000; direction : "input"; }
    pin ("Y") {
      direction : "output";
      function : "(!A) | (!B)";
      timing () {
        cell_fall ("del_1") {
          index_1("0.0100000000, 0.1000000000");
          index_2("0.0010000000, 0.0110000000");
          values("0.0500000000, 0.1500000000", \
                 "0.0700000000, 0.1700000000");
        }
        cell_rise ("del_1") {
          index_1("0.0100000000, 0.1000000000");
          index_2("0.0010000000, 0.0110000000");
          values("0.1000000000, 0.2000000000", \
                 "0.1200000000, 0.2200000000");
        }
        related_pin : "A";
      }
      timing () {
        cell_fall ("del_1") {
          index_1("0.0100000000, 0.1000000000");
          index_2("0.0010000000, 0.0110000000");
          values("0.0100000000, 0.0200000000", \
                 "0.0100000000, 0.0200000000");
        }
        cell_rise ("del_1") {
          index_1("0.0100000000, 0.1000000000");
          index_2("0.0010000000, 0.0110000000");
          values("0.3000000000, 0.4000000000", \
                 "0.3200000000, 0.4200000000");
        }
        related_pin : "B";
      }
    }
    test_cell () {
      pin ("A") { direction : "input"; }
    }
  }
}
