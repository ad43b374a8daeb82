/* Two cells with state-dependent internal power, typed for the tests */
library (tiny) {
  time_unit : "1ns";
  cell (dff) {
    pin (CLK) {
      direction : "input";
      clock : true;
      internal_power () {
        when : "(D * Q)";
        rise_power (scalar) { values ("0.010"); }
        fall_power (scalar) { values ("0.020"); }
      }
      internal_power () {
        when : "(!D * !Q)";
        rise_power (scalar) { values ("0.011"); }
        fall_power (scalar) { values ("0.010"); }
      }
      internal_power () {
        rise_power (scalar) { values ("0.010"); }
        fall_power (scalar) { values ("0.020"); }
      }
    }
    pin (D) {
      direction : "input";
      internal_power () {
        rise_power (scalar) { values ("0.004"); }
        fall_power (scalar) { values ("0.004"); }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        when : "D";
        rise_power (scalar) { values ("0.030"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) { values ("0.030"); }
      }
    }
  }
  cell (mux) {
    pin (S) {
      direction : "input";
      internal_power () {
        when : "(A0 * A1)";
        rise_power (scalar) { values ("0.002"); }
      }
      internal_power () {
        rise_power (scalar) { values ("0.009"); }
      }
    }
  }
}
