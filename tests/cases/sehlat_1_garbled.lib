library (testcells_garbled) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sehlat_1) {
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_type combinational;
      }
    }
  }
}
