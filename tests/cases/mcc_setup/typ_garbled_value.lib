/* test fixture of bench/mcc_setup.tcl: the typical fixture with a garbled middle entry on G1 */
library (apsis_carry_typ_1p20V_25C) {
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.3294, 2.5074");
    index_2 ("0.0186, 0.3294, 2.5074");
  }
  cell (apsis_mcc4_1) {
    pin (CLK) {
      direction : "input";
      clock : true;
    }
    pin (CI) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( "-0.2840, -0.2840, -0.2840", "-0.2840, -0.2840, -0.2840", "-0.2840, -0.2840, -0.2840" );
        }
      }
    }
    pin (P0) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( "-0.1011, -0.1011, -0.1011", "-0.1011, -0.1011, -0.1011", "-0.1011, -0.1011, -0.1011" );
        }
      }
    }
    pin (P1) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( "-0.1189, -0.1189, -0.1189", "-0.1189, -0.1189, -0.1189", "-0.1189, -0.1189, -0.1189" );
        }
      }
    }
    pin (P2) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( "-0.1258, -0.1258, -0.1258", "-0.1258, -0.1258, -0.1258", "-0.1258, -0.1258, -0.1258" );
        }
      }
    }
    pin (P3) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( "-0.1351, -0.1351, -0.1351", "-0.1351, -0.1351, -0.1351", "-0.1351, -0.1351, -0.1351" );
        }
      }
    }
    pin (G0) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( "-0.2698, -0.2698, -0.2698", "-0.2698, -0.2698, -0.2698", "-0.2698, -0.2698, -0.2698" );
        }
      }
    }
    pin (G1) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( "-0.2855, -0.2855, -0.2855", "-0.2855, -0.28x55, -0.2855", "-0.2855, -0.2855, -0.2855" );
        }
      }
    }
    pin (G2) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( "-0.3033, -0.3033, -0.3033", "-0.3033, -0.3033, -0.3033", "-0.3033, -0.3033, -0.3033" );
        }
      }
    }
    pin (G3) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( "-0.3174, -0.3174, -0.3174", "-0.3174, -0.3174, -0.3174", "-0.3174, -0.3174, -0.3174" );
        }
      }
    }
  }
}
