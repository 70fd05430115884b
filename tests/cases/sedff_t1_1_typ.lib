/* Made-up timing of sedff_t1_1 for the writers' tests, in the shape expected
   of char/liberty.py for a flip-flop. A delay table holds its base plus
   0.02 per slew point and 0.1 per load point, a constraint table its
   base plus a step per point of each index, and a pulse width table its
   base plus 0.4 per point, so the grid point read can be told from the
   number. */

library (sedff_t1_1_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_energy_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
    index_2 ("0.0186, 0.51636, 2.5074");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.0186, 2.5074");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
  }
  cell (sedff_t1_1) {
    area : 97.9776;
    cell_leakage_power : 620.45;
    leakage_power () {
      value : 598.21;
      when : "!CK&!CNF&!D&!SE&SEB&!SCI_PDH&!SCI_NDH&!Q&!SCO_PDH&!SCO_NDH";
    }
    leakage_power () {
      value : 642.69;
      when : "!CK&!CNF&!D&!SE&SEB&!SCI_PDH&!SCI_NDH&Q&SCO_PDH&SCO_NDH";
    }
    pin (CK) {
      clock : true;
      direction : input;
      capacitance : 0.00312;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.12, 0.52, 0.92");
        }
        fall_constraint (width_3) {
          values ("0.15, 0.55, 0.95");
        }
      }
      internal_power () {
        rise_power (passive_energy_7) {
          values ("0.0112, 0.0116, 0.012, 0.0124, 0.0128, 0.0132, 0.0136");
        }
        fall_power (passive_energy_7) {
          values ("0.0108, 0.0112, 0.0116, 0.012, 0.0124, 0.0128, 0.0132");
        }
      }
    }
    pin (CNF) {
      direction : input;
      capacitance : 0.00264;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.08, 0.02", \
            "0.38, 0.32" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.11, 0.05", \
            "0.41, 0.35" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.02, 0.12", \
            "-0.18, -0.08" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.03, 0.13", \
            "-0.17, -0.07" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00208;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.12, 0.09, 0.06", \
            "0.27, 0.24, 0.21", \
            "0.42, 0.39, 0.36" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.16, 0.13, 0.1", \
            "0.31, 0.28, 0.25", \
            "0.46, 0.43, 0.4" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.09, -0.04, 0.01", \
            "-0.19, -0.14, -0.09", \
            "-0.29, -0.24, -0.19" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.06, -0.01, 0.04", \
            "-0.16, -0.11, -0.06", \
            "-0.26, -0.21, -0.16" \
          );
        }
      }
    }
    pin (SCI_NDH) {
      direction : input;
      capacitance : 0.00113;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.15, 0.09", \
            "0.45, 0.39" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.13, 0.07", \
            "0.43, 0.37" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "-0.04, 0.06", \
            "-0.24, -0.14" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "-0.05, 0.05", \
            "-0.25, -0.15" \
          );
        }
      }
    }
    pin (SCI_PDH) {
      direction : input;
      nextstate_type : scan_in;
      capacitance : 0.00121;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.14, 0.08", \
            "0.44, 0.38" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.17, 0.11", \
            "0.47, 0.41" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "-0.05, 0.05", \
            "-0.25, -0.15" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "-0.04, 0.06", \
            "-0.24, -0.14" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      nextstate_type : scan_enable;
      capacitance : 0.00342;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.21, 0.15", \
            "0.51, 0.45" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.18, 0.12", \
            "0.48, 0.42" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "-0.07, 0.03", \
            "-0.27, -0.17" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "-0.08, 0.02", \
            "-0.28, -0.18" \
          );
        }
      }
    }
    pin (SEB) {
      direction : input;
      capacitance : 0.00187;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.19, 0.13", \
            "0.49, 0.43" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.2, 0.14", \
            "0.5, 0.44" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "-0.06, 0.04", \
            "-0.26, -0.16" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "-0.07, 0.03", \
            "-0.27, -0.17" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IL";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          values ( \
            "0.36, 0.46, 0.56, 0.66, 0.76, 0.86, 0.96", \
            "0.38, 0.48, 0.58, 0.68, 0.78, 0.88, 0.98", \
            "0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1", \
            "0.42, 0.52, 0.62, 0.72, 0.82, 0.92, 1.02", \
            "0.44, 0.54, 0.64, 0.74, 0.84, 0.94, 1.04", \
            "0.46, 0.56, 0.66, 0.76, 0.86, 0.96, 1.06", \
            "0.48, 0.58, 0.68, 0.78, 0.88, 0.98, 1.08" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.021, 0.221, 0.421, 0.621, 0.821, 1.021, 1.221", \
            "0.023, 0.223, 0.423, 0.623, 0.823, 1.023, 1.223", \
            "0.025, 0.225, 0.425, 0.625, 0.825, 1.025, 1.225", \
            "0.027, 0.227, 0.427, 0.627, 0.827, 1.027, 1.227", \
            "0.029, 0.229, 0.429, 0.629, 0.829, 1.029, 1.229", \
            "0.031, 0.231, 0.431, 0.631, 0.831, 1.031, 1.231", \
            "0.033, 0.233, 0.433, 0.633, 0.833, 1.033, 1.233" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.33, 0.43, 0.53, 0.63, 0.73, 0.83, 0.93", \
            "0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 0.95", \
            "0.37, 0.47, 0.57, 0.67, 0.77, 0.87, 0.97", \
            "0.39, 0.49, 0.59, 0.69, 0.79, 0.89, 0.99", \
            "0.41, 0.51, 0.61, 0.71, 0.81, 0.91, 1.01", \
            "0.43, 0.53, 0.63, 0.73, 0.83, 0.93, 1.03", \
            "0.45, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.017, 0.167, 0.317, 0.467, 0.617, 0.767, 0.917", \
            "0.019, 0.169, 0.319, 0.469, 0.619, 0.769, 0.919", \
            "0.021, 0.171, 0.321, 0.471, 0.621, 0.771, 0.921", \
            "0.023, 0.173, 0.323, 0.473, 0.623, 0.773, 0.923", \
            "0.025, 0.175, 0.325, 0.475, 0.625, 0.775, 0.925", \
            "0.027, 0.177, 0.327, 0.477, 0.627, 0.777, 0.927", \
            "0.029, 0.179, 0.329, 0.479, 0.629, 0.779, 0.929" \
          );
        }
      }
      timing () {
        related_pin : "CNF";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_7x7) {
          values ( \
            "0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8", \
            "0.22, 0.32, 0.42, 0.52, 0.62, 0.72, 0.82", \
            "0.24, 0.34, 0.44, 0.54, 0.64, 0.74, 0.84", \
            "0.26, 0.36, 0.46, 0.56, 0.66, 0.76, 0.86", \
            "0.28, 0.38, 0.48, 0.58, 0.68, 0.78, 0.88", \
            "0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9", \
            "0.32, 0.42, 0.52, 0.62, 0.72, 0.82, 0.92" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.021, 0.221, 0.421, 0.621, 0.821, 1.021, 1.221", \
            "0.023, 0.223, 0.423, 0.623, 0.823, 1.023, 1.223", \
            "0.025, 0.225, 0.425, 0.625, 0.825, 1.025, 1.225", \
            "0.027, 0.227, 0.427, 0.627, 0.827, 1.027, 1.227", \
            "0.029, 0.229, 0.429, 0.629, 0.829, 1.029, 1.229", \
            "0.031, 0.231, 0.431, 0.631, 0.831, 1.031, 1.231", \
            "0.033, 0.233, 0.433, 0.633, 0.833, 1.033, 1.233" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.18, 0.28, 0.38, 0.48, 0.58, 0.68, 0.78", \
            "0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8", \
            "0.22, 0.32, 0.42, 0.52, 0.62, 0.72, 0.82", \
            "0.24, 0.34, 0.44, 0.54, 0.64, 0.74, 0.84", \
            "0.26, 0.36, 0.46, 0.56, 0.66, 0.76, 0.86", \
            "0.28, 0.38, 0.48, 0.58, 0.68, 0.78, 0.88", \
            "0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.017, 0.167, 0.317, 0.467, 0.617, 0.767, 0.917", \
            "0.019, 0.169, 0.319, 0.469, 0.619, 0.769, 0.919", \
            "0.021, 0.171, 0.321, 0.471, 0.621, 0.771, 0.921", \
            "0.023, 0.173, 0.323, 0.473, 0.623, 0.773, 0.923", \
            "0.025, 0.175, 0.325, 0.475, 0.625, 0.775, 0.925", \
            "0.027, 0.177, 0.327, 0.477, 0.627, 0.777, 0.927", \
            "0.029, 0.179, 0.329, 0.479, 0.629, 0.779, 0.929" \
          );
        }
      }
    }
    pin (SCO_NDH) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          values ( \
            "0.31, 0.41, 0.51, 0.61, 0.71, 0.81, 0.91", \
            "0.33, 0.43, 0.53, 0.63, 0.73, 0.83, 0.93", \
            "0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 0.95", \
            "0.37, 0.47, 0.57, 0.67, 0.77, 0.87, 0.97", \
            "0.39, 0.49, 0.59, 0.69, 0.79, 0.89, 0.99", \
            "0.41, 0.51, 0.61, 0.71, 0.81, 0.91, 1.01", \
            "0.43, 0.53, 0.63, 0.73, 0.83, 0.93, 1.03" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.021, 0.221, 0.421, 0.621, 0.821, 1.021, 1.221", \
            "0.023, 0.223, 0.423, 0.623, 0.823, 1.023, 1.223", \
            "0.025, 0.225, 0.425, 0.625, 0.825, 1.025, 1.225", \
            "0.027, 0.227, 0.427, 0.627, 0.827, 1.027, 1.227", \
            "0.029, 0.229, 0.429, 0.629, 0.829, 1.029, 1.229", \
            "0.031, 0.231, 0.431, 0.631, 0.831, 1.031, 1.231", \
            "0.033, 0.233, 0.433, 0.633, 0.833, 1.033, 1.233" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.29, 0.39, 0.49, 0.59, 0.69, 0.79, 0.89", \
            "0.31, 0.41, 0.51, 0.61, 0.71, 0.81, 0.91", \
            "0.33, 0.43, 0.53, 0.63, 0.73, 0.83, 0.93", \
            "0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 0.95", \
            "0.37, 0.47, 0.57, 0.67, 0.77, 0.87, 0.97", \
            "0.39, 0.49, 0.59, 0.69, 0.79, 0.89, 0.99", \
            "0.41, 0.51, 0.61, 0.71, 0.81, 0.91, 1.01" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.017, 0.167, 0.317, 0.467, 0.617, 0.767, 0.917", \
            "0.019, 0.169, 0.319, 0.469, 0.619, 0.769, 0.919", \
            "0.021, 0.171, 0.321, 0.471, 0.621, 0.771, 0.921", \
            "0.023, 0.173, 0.323, 0.473, 0.623, 0.773, 0.923", \
            "0.025, 0.175, 0.325, 0.475, 0.625, 0.775, 0.925", \
            "0.027, 0.177, 0.327, 0.477, 0.627, 0.777, 0.927", \
            "0.029, 0.179, 0.329, 0.479, 0.629, 0.779, 0.929" \
          );
        }
      }
    }
    pin (SCO_PDH) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          values ( \
            "0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9", \
            "0.32, 0.42, 0.52, 0.62, 0.72, 0.82, 0.92", \
            "0.34, 0.44, 0.54, 0.64, 0.74, 0.84, 0.94", \
            "0.36, 0.46, 0.56, 0.66, 0.76, 0.86, 0.96", \
            "0.38, 0.48, 0.58, 0.68, 0.78, 0.88, 0.98", \
            "0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1", \
            "0.42, 0.52, 0.62, 0.72, 0.82, 0.92, 1.02" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.021, 0.221, 0.421, 0.621, 0.821, 1.021, 1.221", \
            "0.023, 0.223, 0.423, 0.623, 0.823, 1.023, 1.223", \
            "0.025, 0.225, 0.425, 0.625, 0.825, 1.025, 1.225", \
            "0.027, 0.227, 0.427, 0.627, 0.827, 1.027, 1.227", \
            "0.029, 0.229, 0.429, 0.629, 0.829, 1.029, 1.229", \
            "0.031, 0.231, 0.431, 0.631, 0.831, 1.031, 1.231", \
            "0.033, 0.233, 0.433, 0.633, 0.833, 1.033, 1.233" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.28, 0.38, 0.48, 0.58, 0.68, 0.78, 0.88", \
            "0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9", \
            "0.32, 0.42, 0.52, 0.62, 0.72, 0.82, 0.92", \
            "0.34, 0.44, 0.54, 0.64, 0.74, 0.84, 0.94", \
            "0.36, 0.46, 0.56, 0.66, 0.76, 0.86, 0.96", \
            "0.38, 0.48, 0.58, 0.68, 0.78, 0.88, 0.98", \
            "0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.017, 0.167, 0.317, 0.467, 0.617, 0.767, 0.917", \
            "0.019, 0.169, 0.319, 0.469, 0.619, 0.769, 0.919", \
            "0.021, 0.171, 0.321, 0.471, 0.621, 0.771, 0.921", \
            "0.023, 0.173, 0.323, 0.473, 0.623, 0.773, 0.923", \
            "0.025, 0.175, 0.325, 0.475, 0.625, 0.775, 0.925", \
            "0.027, 0.177, 0.327, 0.477, 0.627, 0.777, 0.927", \
            "0.029, 0.179, 0.329, 0.479, 0.629, 0.779, 0.929" \
          );
        }
      }
    }
    ff (IQ,IQN) {
      clocked_on : "CK";
      next_state : "(SE & SCI_PDH) | (!SE & D)";
    }
    latch (IL,ILN) {
      data_in : "IQ";
      enable : "!CNF";
    }
  }
}
