/* test fixture of bench/mcc_setup.tcl: setup_falling constraints of apsis_mcc4_1 from a rough bisection on its schematic at ss; only the middle entry (0.3294 ns on both pins) was searched, and the other entries repeat it */
library (apsis_carry_slow_1p08V_125C) {
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 125;
  nom_voltage : 1.08;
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
          values ( "-0.3846, -0.3846, -0.3846", "-0.3846, -0.3846, -0.3846", "-0.3846, -0.3846, -0.3846" );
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
          values ( "-0.1358, -0.1358, -0.1358", "-0.1358, -0.1358, -0.1358", "-0.1358, -0.1358, -0.1358" );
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
          values ( "-0.1626, -0.1626, -0.1626", "-0.1626, -0.1626, -0.1626", "-0.1626, -0.1626, -0.1626" );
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
          values ( "-0.1746, -0.1746, -0.1746", "-0.1746, -0.1746, -0.1746", "-0.1746, -0.1746, -0.1746" );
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
          values ( "-0.1913, -0.1913, -0.1913", "-0.1913, -0.1913, -0.1913", "-0.1913, -0.1913, -0.1913" );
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
          values ( "-0.3618, -0.3618, -0.3618", "-0.3618, -0.3618, -0.3618", "-0.3618, -0.3618, -0.3618" );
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
          values ( "-0.3794, -0.3794, -0.3794", "-0.3794, -0.3794, -0.3794", "-0.3794, -0.3794, -0.3794" );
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
          values ( "-0.3997, -0.3997, -0.3997", "-0.3997, -0.3997, -0.3997", "-0.3997, -0.3997, -0.3997" );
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
          values ( "-0.4163, -0.4163, -0.4163", "-0.4163, -0.4163, -0.4163", "-0.4163, -0.4163, -0.4163" );
        }
      }
    }
  }
}
