library (gate_case) {
  cell ("sky130_fd_sc_hd__inv_1") {
    pin ("A") { direction : "input"; }
    pin ("Y") { direction : "output"; function : "(!A)"; }
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    pin ("A") { direction : "input"; }
    pin ("B") { direction : "input"; }
    pin ("Y") { direction : "output"; function : "(!A) | (!B)"; }
  }
}
