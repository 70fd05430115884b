/* Made-up timing for the Verilog writer's tests. Each value is the
   table's base plus 0.01 per row and 0.001 per column, so the grid
   point that the writer picks can be read off the number. */

library (testcells_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.09, 0.5");
    index_2 ("0.001, 0.01, 0.025");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.15, 0.6");
    index_2 ("0.09, 0.3, 0.8");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.12, 0.5");
  }
  cell (sehlat_1) {
    area : 39.917;
    leakage_power () {
      value : 350.5;
      when : "!D&!GATE&!Q";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.09, 0.5");
          index_2 ("0.001, 0.01, 0.025");
          values ( \
            "0.111, 0.112, 0.113", \
            "0.121, 0.122, 0.123", \
            "0.131, 0.132, 0.133" \
          );
        }
        rise_transition (delay_3x3) {
          values ("0.011, 0.012, 0.013", "0.021, 0.022, 0.023", "0.031, 0.032, 0.033");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.09, 0.5");
          index_2 ("0.001, 0.01, 0.025");
          values ( \
            "0.211, 0.212, 0.213", \
            "0.221, 0.222, 0.223", \
            "0.231, 0.232, 0.233" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
            "0.311, 0.312, 0.313", \
            "0.321, 0.322, 0.323", \
            "0.331, 0.332, 0.333" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.411, 0.412, 0.413", \
            "0.421, 0.422, 0.423", \
            "0.431, 0.432, 0.433" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0023;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.511, 0.512, 0.513", \
            "0.521, 0.522, 0.523", \
            "0.531, 0.532, 0.533" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.611, 0.612, 0.613", \
            "0.621, 0.622, 0.623", \
            "0.631, 0.632, 0.633" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.711, -0.712, -0.713", \
            "-0.721, -0.722, -0.723", \
            "-0.731, -0.732, -0.733" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.811, 0.812, 0.813", \
            "0.821, 0.822, 0.823", \
            "0.831, 0.832, 0.833" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : input;
      capacitance : 0.0025;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.91, 0.92, 0.93");
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}
