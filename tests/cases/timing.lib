/* Timing groups of two small cells for the reader of a shipped cell's arc list: conditional setup and hold, a
   pulse width with a sum of products, and a cell that the first one's braces must not run into. */
library (timing_case) {
  cell (case_scan) {
    area : 1;
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "(D * SE) + (!D * !SE)";
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        when : "(!SE * SI)";
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        when : "(SI * !SE)";
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
      }
    }
  }
  cell (case_other) {
    area : 2;
    pin (A) {
      direction : input;
      timing () {
        related_pin : "B";
        timing_type : combinational;
      }
    }
  }
}
