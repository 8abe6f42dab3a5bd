library (case) {
  cell (case_inv) {
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ( \
            "0.001, 0.003", \
            "0.002, 0.006" \
          );
        }
        fall_power (POWER_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ( \
            "0.010, 0.030", \
            "0.020, 0.060" \
          );
        }
      }
    }
  }
}
