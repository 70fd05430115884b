/* The typical test library one ns slower, with the hold of a rising D
   one ns more negative, so its least and greatest swap there. */

library (testcells_slow) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.08;
  nom_temperature : 125;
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
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("1.111, 1.112, 1.113", "1.121, 1.122, 1.123", "1.131, 1.132, 1.133");
        }
        cell_fall (delay_3x3) {
          values ("1.211, 1.212, 1.213", "1.221, 1.222, 1.223", "1.231, 1.232, 1.233");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("1.311, 1.312, 1.313", "1.321, 1.322, 1.323", "1.331, 1.332, 1.333");
        }
        cell_fall (delay_3x3) {
          values ("1.411, 1.412, 1.413", "1.421, 1.422, 1.423", "1.431, 1.432, 1.433");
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
          values ("1.511, 1.512, 1.513", "1.521, 1.522, 1.523", "1.531, 1.532, 1.533");
        }
        fall_constraint (constraint_3x3) {
          values ("1.611, 1.612, 1.613", "1.621, 1.622, 1.623", "1.631, 1.632, 1.633");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-1.711, -1.712, -1.713", "-1.721, -1.722, -1.723", "-1.731, -1.732, -1.733");
        }
        fall_constraint (constraint_3x3) {
          values ("1.811, 1.812, 1.813", "1.821, 1.822, 1.823", "1.831, 1.832, 1.833");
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
          values ("1.91, 1.92, 1.93");
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}
