/* Made-up timing for the datasheet's tests, on the kit's 7 by 7 delay
   index and on 3 by 3 (sehlat_1) and 4 by 4 (kitlat_1) constraint
   indexes. Each value is the table's base plus 0.01 per row and 0.001
   per column (0.01 per point in a pulse width table), so the grid point
   read can be told from the number. The bases of kitlat_1 are those of
   sehlat_1 plus 2 ns. */

library (datasheet_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
    index_2 ("0.0186, 0.51636, 2.5074");
  }
  lu_table_template (constraint_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
  }
  lu_table_template (width_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (sehlat_1) {
    area : 39.9168;
    cell_leakage_power : 512.34;
    leakage_power () {
      value : 512.34;
      when : "!D&!GATE&!Q";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.100, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
            "0.110, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
            "0.120, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126", \
            "0.130, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
            "0.140, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146", \
            "0.150, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
            "0.160, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.050, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.060, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.070, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
            "0.080, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086", \
            "0.090, 0.091, 0.092, 0.093, 0.094, 0.095, 0.096", \
            "0.100, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
            "0.110, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
            "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
            "0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
            "0.230, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
            "0.240, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246", \
            "0.250, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
            "0.260, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.060, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.070, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
            "0.080, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086", \
            "0.090, 0.091, 0.092, 0.093, 0.094, 0.095, 0.096", \
            "0.100, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
            "0.110, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
            "0.120, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          values ( \
            "0.300, 0.301, 0.302, 0.303, 0.304, 0.305, 0.306", \
            "0.310, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316", \
            "0.320, 0.321, 0.322, 0.323, 0.324, 0.325, 0.326", \
            "0.330, 0.331, 0.332, 0.333, 0.334, 0.335, 0.336", \
            "0.340, 0.341, 0.342, 0.343, 0.344, 0.345, 0.346", \
            "0.350, 0.351, 0.352, 0.353, 0.354, 0.355, 0.356", \
            "0.360, 0.361, 0.362, 0.363, 0.364, 0.365, 0.366" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.050, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.060, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.070, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
            "0.080, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086", \
            "0.090, 0.091, 0.092, 0.093, 0.094, 0.095, 0.096", \
            "0.100, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
            "0.110, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.400, 0.401, 0.402, 0.403, 0.404, 0.405, 0.406", \
            "0.410, 0.411, 0.412, 0.413, 0.414, 0.415, 0.416", \
            "0.420, 0.421, 0.422, 0.423, 0.424, 0.425, 0.426", \
            "0.430, 0.431, 0.432, 0.433, 0.434, 0.435, 0.436", \
            "0.440, 0.441, 0.442, 0.443, 0.444, 0.445, 0.446", \
            "0.450, 0.451, 0.452, 0.453, 0.454, 0.455, 0.456", \
            "0.460, 0.461, 0.462, 0.463, 0.464, 0.465, 0.466" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.060, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.070, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
            "0.080, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086", \
            "0.090, 0.091, 0.092, 0.093, 0.094, 0.095, 0.096", \
            "0.100, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
            "0.110, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
            "0.120, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00312;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.500, 0.501, 0.502", \
            "0.510, 0.511, 0.512", \
            "0.520, 0.521, 0.522" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.600, 0.601, 0.602", \
            "0.610, 0.611, 0.612", \
            "0.620, 0.621, 0.622" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.750, -0.749, -0.748", \
            "-0.740, -0.739, -0.738", \
            "-0.730, -0.729, -0.728" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.800, 0.801, 0.802", \
            "0.810, 0.811, 0.812", \
            "0.820, 0.821, 0.822" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : input;
      capacitance : 0.00287;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.900, 0.910, 0.920");
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
  cell (kitlat_1) {
    area : 30.8448;
    cell_leakage_power : 368.12;
    leakage_power () {
      value : 368.12;
      when : "!D&!EN&!Q";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "2.100, 2.101, 2.102, 2.103, 2.104, 2.105, 2.106", \
            "2.110, 2.111, 2.112, 2.113, 2.114, 2.115, 2.116", \
            "2.120, 2.121, 2.122, 2.123, 2.124, 2.125, 2.126", \
            "2.130, 2.131, 2.132, 2.133, 2.134, 2.135, 2.136", \
            "2.140, 2.141, 2.142, 2.143, 2.144, 2.145, 2.146", \
            "2.150, 2.151, 2.152, 2.153, 2.154, 2.155, 2.156", \
            "2.160, 2.161, 2.162, 2.163, 2.164, 2.165, 2.166" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "2.050, 2.051, 2.052, 2.053, 2.054, 2.055, 2.056", \
            "2.060, 2.061, 2.062, 2.063, 2.064, 2.065, 2.066", \
            "2.070, 2.071, 2.072, 2.073, 2.074, 2.075, 2.076", \
            "2.080, 2.081, 2.082, 2.083, 2.084, 2.085, 2.086", \
            "2.090, 2.091, 2.092, 2.093, 2.094, 2.095, 2.096", \
            "2.100, 2.101, 2.102, 2.103, 2.104, 2.105, 2.106", \
            "2.110, 2.111, 2.112, 2.113, 2.114, 2.115, 2.116" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "2.200, 2.201, 2.202, 2.203, 2.204, 2.205, 2.206", \
            "2.210, 2.211, 2.212, 2.213, 2.214, 2.215, 2.216", \
            "2.220, 2.221, 2.222, 2.223, 2.224, 2.225, 2.226", \
            "2.230, 2.231, 2.232, 2.233, 2.234, 2.235, 2.236", \
            "2.240, 2.241, 2.242, 2.243, 2.244, 2.245, 2.246", \
            "2.250, 2.251, 2.252, 2.253, 2.254, 2.255, 2.256", \
            "2.260, 2.261, 2.262, 2.263, 2.264, 2.265, 2.266" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "2.060, 2.061, 2.062, 2.063, 2.064, 2.065, 2.066", \
            "2.070, 2.071, 2.072, 2.073, 2.074, 2.075, 2.076", \
            "2.080, 2.081, 2.082, 2.083, 2.084, 2.085, 2.086", \
            "2.090, 2.091, 2.092, 2.093, 2.094, 2.095, 2.096", \
            "2.100, 2.101, 2.102, 2.103, 2.104, 2.105, 2.106", \
            "2.110, 2.111, 2.112, 2.113, 2.114, 2.115, 2.116", \
            "2.120, 2.121, 2.122, 2.123, 2.124, 2.125, 2.126" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          values ( \
            "2.300, 2.301, 2.302, 2.303, 2.304, 2.305, 2.306", \
            "2.310, 2.311, 2.312, 2.313, 2.314, 2.315, 2.316", \
            "2.320, 2.321, 2.322, 2.323, 2.324, 2.325, 2.326", \
            "2.330, 2.331, 2.332, 2.333, 2.334, 2.335, 2.336", \
            "2.340, 2.341, 2.342, 2.343, 2.344, 2.345, 2.346", \
            "2.350, 2.351, 2.352, 2.353, 2.354, 2.355, 2.356", \
            "2.360, 2.361, 2.362, 2.363, 2.364, 2.365, 2.366" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "2.050, 2.051, 2.052, 2.053, 2.054, 2.055, 2.056", \
            "2.060, 2.061, 2.062, 2.063, 2.064, 2.065, 2.066", \
            "2.070, 2.071, 2.072, 2.073, 2.074, 2.075, 2.076", \
            "2.080, 2.081, 2.082, 2.083, 2.084, 2.085, 2.086", \
            "2.090, 2.091, 2.092, 2.093, 2.094, 2.095, 2.096", \
            "2.100, 2.101, 2.102, 2.103, 2.104, 2.105, 2.106", \
            "2.110, 2.111, 2.112, 2.113, 2.114, 2.115, 2.116" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "2.400, 2.401, 2.402, 2.403, 2.404, 2.405, 2.406", \
            "2.410, 2.411, 2.412, 2.413, 2.414, 2.415, 2.416", \
            "2.420, 2.421, 2.422, 2.423, 2.424, 2.425, 2.426", \
            "2.430, 2.431, 2.432, 2.433, 2.434, 2.435, 2.436", \
            "2.440, 2.441, 2.442, 2.443, 2.444, 2.445, 2.446", \
            "2.450, 2.451, 2.452, 2.453, 2.454, 2.455, 2.456", \
            "2.460, 2.461, 2.462, 2.463, 2.464, 2.465, 2.466" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "2.060, 2.061, 2.062, 2.063, 2.064, 2.065, 2.066", \
            "2.070, 2.071, 2.072, 2.073, 2.074, 2.075, 2.076", \
            "2.080, 2.081, 2.082, 2.083, 2.084, 2.085, 2.086", \
            "2.090, 2.091, 2.092, 2.093, 2.094, 2.095, 2.096", \
            "2.100, 2.101, 2.102, 2.103, 2.104, 2.105, 2.106", \
            "2.110, 2.111, 2.112, 2.113, 2.114, 2.115, 2.116", \
            "2.120, 2.121, 2.122, 2.123, 2.124, 2.125, 2.126" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00228;
      timing () {
        related_pin : "EN";
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          values ( \
            "2.500, 2.501, 2.502, 2.503", \
            "2.510, 2.511, 2.512, 2.513", \
            "2.520, 2.521, 2.522, 2.523", \
            "2.530, 2.531, 2.532, 2.533" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
            "2.600, 2.601, 2.602, 2.603", \
            "2.610, 2.611, 2.612, 2.613", \
            "2.620, 2.621, 2.622, 2.623", \
            "2.630, 2.631, 2.632, 2.633" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_type : hold_falling;
        rise_constraint (constraint_4x4) {
          values ( \
            "1.250, 1.251, 1.252, 1.253", \
            "1.260, 1.261, 1.262, 1.263", \
            "1.270, 1.271, 1.272, 1.273", \
            "1.280, 1.281, 1.282, 1.283" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
            "2.800, 2.801, 2.802, 2.803", \
            "2.810, 2.811, 2.812, 2.813", \
            "2.820, 2.821, 2.822, 2.823", \
            "2.830, 2.831, 2.832, 2.833" \
          );
        }
      }
    }
    pin (EN) {
      clock : true;
      direction : input;
      capacitance : 0.00229;
      timing () {
        related_pin : "EN";
        timing_type : min_pulse_width;
        rise_constraint (width_4) {
          values ("2.900, 2.910, 2.920, 2.930");
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "EN";
    }
  }
}
