/* The typical test library one ns slower, with its leakage in nW. */

library (datasheet_slow) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.08;
  nom_temperature : 125;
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
    cell_leakage_power : 2.04871;
    leakage_power () {
      value : 2.04871;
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
            "1.100, 1.101, 1.102, 1.103, 1.104, 1.105, 1.106", \
            "1.110, 1.111, 1.112, 1.113, 1.114, 1.115, 1.116", \
            "1.120, 1.121, 1.122, 1.123, 1.124, 1.125, 1.126", \
            "1.130, 1.131, 1.132, 1.133, 1.134, 1.135, 1.136", \
            "1.140, 1.141, 1.142, 1.143, 1.144, 1.145, 1.146", \
            "1.150, 1.151, 1.152, 1.153, 1.154, 1.155, 1.156", \
            "1.160, 1.161, 1.162, 1.163, 1.164, 1.165, 1.166" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "1.050, 1.051, 1.052, 1.053, 1.054, 1.055, 1.056", \
            "1.060, 1.061, 1.062, 1.063, 1.064, 1.065, 1.066", \
            "1.070, 1.071, 1.072, 1.073, 1.074, 1.075, 1.076", \
            "1.080, 1.081, 1.082, 1.083, 1.084, 1.085, 1.086", \
            "1.090, 1.091, 1.092, 1.093, 1.094, 1.095, 1.096", \
            "1.100, 1.101, 1.102, 1.103, 1.104, 1.105, 1.106", \
            "1.110, 1.111, 1.112, 1.113, 1.114, 1.115, 1.116" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "1.200, 1.201, 1.202, 1.203, 1.204, 1.205, 1.206", \
            "1.210, 1.211, 1.212, 1.213, 1.214, 1.215, 1.216", \
            "1.220, 1.221, 1.222, 1.223, 1.224, 1.225, 1.226", \
            "1.230, 1.231, 1.232, 1.233, 1.234, 1.235, 1.236", \
            "1.240, 1.241, 1.242, 1.243, 1.244, 1.245, 1.246", \
            "1.250, 1.251, 1.252, 1.253, 1.254, 1.255, 1.256", \
            "1.260, 1.261, 1.262, 1.263, 1.264, 1.265, 1.266" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "1.060, 1.061, 1.062, 1.063, 1.064, 1.065, 1.066", \
            "1.070, 1.071, 1.072, 1.073, 1.074, 1.075, 1.076", \
            "1.080, 1.081, 1.082, 1.083, 1.084, 1.085, 1.086", \
            "1.090, 1.091, 1.092, 1.093, 1.094, 1.095, 1.096", \
            "1.100, 1.101, 1.102, 1.103, 1.104, 1.105, 1.106", \
            "1.110, 1.111, 1.112, 1.113, 1.114, 1.115, 1.116", \
            "1.120, 1.121, 1.122, 1.123, 1.124, 1.125, 1.126" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          values ( \
            "1.300, 1.301, 1.302, 1.303, 1.304, 1.305, 1.306", \
            "1.310, 1.311, 1.312, 1.313, 1.314, 1.315, 1.316", \
            "1.320, 1.321, 1.322, 1.323, 1.324, 1.325, 1.326", \
            "1.330, 1.331, 1.332, 1.333, 1.334, 1.335, 1.336", \
            "1.340, 1.341, 1.342, 1.343, 1.344, 1.345, 1.346", \
            "1.350, 1.351, 1.352, 1.353, 1.354, 1.355, 1.356", \
            "1.360, 1.361, 1.362, 1.363, 1.364, 1.365, 1.366" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "1.050, 1.051, 1.052, 1.053, 1.054, 1.055, 1.056", \
            "1.060, 1.061, 1.062, 1.063, 1.064, 1.065, 1.066", \
            "1.070, 1.071, 1.072, 1.073, 1.074, 1.075, 1.076", \
            "1.080, 1.081, 1.082, 1.083, 1.084, 1.085, 1.086", \
            "1.090, 1.091, 1.092, 1.093, 1.094, 1.095, 1.096", \
            "1.100, 1.101, 1.102, 1.103, 1.104, 1.105, 1.106", \
            "1.110, 1.111, 1.112, 1.113, 1.114, 1.115, 1.116" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "1.400, 1.401, 1.402, 1.403, 1.404, 1.405, 1.406", \
            "1.410, 1.411, 1.412, 1.413, 1.414, 1.415, 1.416", \
            "1.420, 1.421, 1.422, 1.423, 1.424, 1.425, 1.426", \
            "1.430, 1.431, 1.432, 1.433, 1.434, 1.435, 1.436", \
            "1.440, 1.441, 1.442, 1.443, 1.444, 1.445, 1.446", \
            "1.450, 1.451, 1.452, 1.453, 1.454, 1.455, 1.456", \
            "1.460, 1.461, 1.462, 1.463, 1.464, 1.465, 1.466" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "1.060, 1.061, 1.062, 1.063, 1.064, 1.065, 1.066", \
            "1.070, 1.071, 1.072, 1.073, 1.074, 1.075, 1.076", \
            "1.080, 1.081, 1.082, 1.083, 1.084, 1.085, 1.086", \
            "1.090, 1.091, 1.092, 1.093, 1.094, 1.095, 1.096", \
            "1.100, 1.101, 1.102, 1.103, 1.104, 1.105, 1.106", \
            "1.110, 1.111, 1.112, 1.113, 1.114, 1.115, 1.116", \
            "1.120, 1.121, 1.122, 1.123, 1.124, 1.125, 1.126" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00301;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "1.500, 1.501, 1.502", \
            "1.510, 1.511, 1.512", \
            "1.520, 1.521, 1.522" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "1.600, 1.601, 1.602", \
            "1.610, 1.611, 1.612", \
            "1.620, 1.621, 1.622" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.250, 0.251, 0.252", \
            "0.260, 0.261, 0.262", \
            "0.270, 0.271, 0.272" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "1.800, 1.801, 1.802", \
            "1.810, 1.811, 1.812", \
            "1.820, 1.821, 1.822" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : input;
      capacitance : 0.00279;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("1.900, 1.910, 1.920");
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
    cell_leakage_power : 1.70046;
    leakage_power () {
      value : 1.70046;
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
            "3.100, 3.101, 3.102, 3.103, 3.104, 3.105, 3.106", \
            "3.110, 3.111, 3.112, 3.113, 3.114, 3.115, 3.116", \
            "3.120, 3.121, 3.122, 3.123, 3.124, 3.125, 3.126", \
            "3.130, 3.131, 3.132, 3.133, 3.134, 3.135, 3.136", \
            "3.140, 3.141, 3.142, 3.143, 3.144, 3.145, 3.146", \
            "3.150, 3.151, 3.152, 3.153, 3.154, 3.155, 3.156", \
            "3.160, 3.161, 3.162, 3.163, 3.164, 3.165, 3.166" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "3.050, 3.051, 3.052, 3.053, 3.054, 3.055, 3.056", \
            "3.060, 3.061, 3.062, 3.063, 3.064, 3.065, 3.066", \
            "3.070, 3.071, 3.072, 3.073, 3.074, 3.075, 3.076", \
            "3.080, 3.081, 3.082, 3.083, 3.084, 3.085, 3.086", \
            "3.090, 3.091, 3.092, 3.093, 3.094, 3.095, 3.096", \
            "3.100, 3.101, 3.102, 3.103, 3.104, 3.105, 3.106", \
            "3.110, 3.111, 3.112, 3.113, 3.114, 3.115, 3.116" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "3.200, 3.201, 3.202, 3.203, 3.204, 3.205, 3.206", \
            "3.210, 3.211, 3.212, 3.213, 3.214, 3.215, 3.216", \
            "3.220, 3.221, 3.222, 3.223, 3.224, 3.225, 3.226", \
            "3.230, 3.231, 3.232, 3.233, 3.234, 3.235, 3.236", \
            "3.240, 3.241, 3.242, 3.243, 3.244, 3.245, 3.246", \
            "3.250, 3.251, 3.252, 3.253, 3.254, 3.255, 3.256", \
            "3.260, 3.261, 3.262, 3.263, 3.264, 3.265, 3.266" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "3.060, 3.061, 3.062, 3.063, 3.064, 3.065, 3.066", \
            "3.070, 3.071, 3.072, 3.073, 3.074, 3.075, 3.076", \
            "3.080, 3.081, 3.082, 3.083, 3.084, 3.085, 3.086", \
            "3.090, 3.091, 3.092, 3.093, 3.094, 3.095, 3.096", \
            "3.100, 3.101, 3.102, 3.103, 3.104, 3.105, 3.106", \
            "3.110, 3.111, 3.112, 3.113, 3.114, 3.115, 3.116", \
            "3.120, 3.121, 3.122, 3.123, 3.124, 3.125, 3.126" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          values ( \
            "3.300, 3.301, 3.302, 3.303, 3.304, 3.305, 3.306", \
            "3.310, 3.311, 3.312, 3.313, 3.314, 3.315, 3.316", \
            "3.320, 3.321, 3.322, 3.323, 3.324, 3.325, 3.326", \
            "3.330, 3.331, 3.332, 3.333, 3.334, 3.335, 3.336", \
            "3.340, 3.341, 3.342, 3.343, 3.344, 3.345, 3.346", \
            "3.350, 3.351, 3.352, 3.353, 3.354, 3.355, 3.356", \
            "3.360, 3.361, 3.362, 3.363, 3.364, 3.365, 3.366" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "3.050, 3.051, 3.052, 3.053, 3.054, 3.055, 3.056", \
            "3.060, 3.061, 3.062, 3.063, 3.064, 3.065, 3.066", \
            "3.070, 3.071, 3.072, 3.073, 3.074, 3.075, 3.076", \
            "3.080, 3.081, 3.082, 3.083, 3.084, 3.085, 3.086", \
            "3.090, 3.091, 3.092, 3.093, 3.094, 3.095, 3.096", \
            "3.100, 3.101, 3.102, 3.103, 3.104, 3.105, 3.106", \
            "3.110, 3.111, 3.112, 3.113, 3.114, 3.115, 3.116" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "3.400, 3.401, 3.402, 3.403, 3.404, 3.405, 3.406", \
            "3.410, 3.411, 3.412, 3.413, 3.414, 3.415, 3.416", \
            "3.420, 3.421, 3.422, 3.423, 3.424, 3.425, 3.426", \
            "3.430, 3.431, 3.432, 3.433, 3.434, 3.435, 3.436", \
            "3.440, 3.441, 3.442, 3.443, 3.444, 3.445, 3.446", \
            "3.450, 3.451, 3.452, 3.453, 3.454, 3.455, 3.456", \
            "3.460, 3.461, 3.462, 3.463, 3.464, 3.465, 3.466" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "3.060, 3.061, 3.062, 3.063, 3.064, 3.065, 3.066", \
            "3.070, 3.071, 3.072, 3.073, 3.074, 3.075, 3.076", \
            "3.080, 3.081, 3.082, 3.083, 3.084, 3.085, 3.086", \
            "3.090, 3.091, 3.092, 3.093, 3.094, 3.095, 3.096", \
            "3.100, 3.101, 3.102, 3.103, 3.104, 3.105, 3.106", \
            "3.110, 3.111, 3.112, 3.113, 3.114, 3.115, 3.116", \
            "3.120, 3.121, 3.122, 3.123, 3.124, 3.125, 3.126" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00214;
      timing () {
        related_pin : "EN";
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          values ( \
            "3.500, 3.501, 3.502, 3.503", \
            "3.510, 3.511, 3.512, 3.513", \
            "3.520, 3.521, 3.522, 3.523", \
            "3.530, 3.531, 3.532, 3.533" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
            "3.600, 3.601, 3.602, 3.603", \
            "3.610, 3.611, 3.612, 3.613", \
            "3.620, 3.621, 3.622, 3.623", \
            "3.630, 3.631, 3.632, 3.633" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_type : hold_falling;
        rise_constraint (constraint_4x4) {
          values ( \
            "2.250, 2.251, 2.252, 2.253", \
            "2.260, 2.261, 2.262, 2.263", \
            "2.270, 2.271, 2.272, 2.273", \
            "2.280, 2.281, 2.282, 2.283" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
            "3.800, 3.801, 3.802, 3.803", \
            "3.810, 3.811, 3.812, 3.813", \
            "3.820, 3.821, 3.822, 3.823", \
            "3.830, 3.831, 3.832, 3.833" \
          );
        }
      }
    }
    pin (EN) {
      clock : true;
      direction : input;
      capacitance : 0.00213;
      timing () {
        related_pin : "EN";
        timing_type : min_pulse_width;
        rise_constraint (width_4) {
          values ("3.900, 3.910, 3.920, 3.930");
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "EN";
    }
  }
}
