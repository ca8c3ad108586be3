/*------------------------------------------------------------------------------
 * small_cells.lib    Liberty cases for the reader tests
 *----------------------------------------------------------------------------*/
library (small_cells) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.03");
  }
  cell (cell_delay) {
    area : 4.0;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ( \
            "0.40, 0.60", \
            "0.50, 0.70" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.05, 0.15", "0.05, 0.15");
        }
      }
    }
  }
  cell ("cell_flop") {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.1, 0.3");
          values ("0.10, 0.08", "0.20, 0.18");
        }
      }
    }
  }
}
