/* The templates' indices differ from the tables' own, which the reader must take. */
library (kit_small) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.5, 1.0");
    index_2 ("0.5, 1.0");
  }
  power_lut_template (POWER_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.5, 1.0");
    index_2 ("0.5, 1.0");
  }
  cell (sg13g2_dfrbp_1) {
    area : 50;
    cell_leakage_power : 500;
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.19, 0.2", \
            "0.29, 0.3" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.28, 0.3", "0.38, 0.4");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.04, 0.045", "0.05, 0.055");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.03, 0.035", "0.04, 0.045");
        }
      }
    }
  }
  cell (sg13g2_inv_1) {
    area : 5;
    cell_leakage_power : 100;
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.08, 0.125", "0.1, 0.15");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.07, 0.115", "0.1, 0.15");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.0015, 0.0017", "0.002, 0.0025");
        }
        fall_power (POWER_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.0014, 0.0018", "0.002, 0.0025");
        }
      }
    }
  }
  cell (sg13g2_dlhq_1) {
    area : 33;
    cell_leakage_power : 480;
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.01, 0.01", "0.01, 0.01");
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
  cell (sg13g2_dlhr_1) {
    area : 30;
    cell_leakage_power : 500;
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.19, 0.2", "0.29, 0.3");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.28, 0.3", "0.38, 0.4");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.04, 0.045", "0.05, 0.055");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.03, 0.035", "0.04, 0.045");
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
    }
    latch (IQ,IQN) {
      clear : "!RESET_B";
      data_in : "D";
      enable : "GATE";
    }
  }
  cell (sg13g2_dllr_1) {
    area : 35;
    cell_leakage_power : 520;
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "GATE_N";
        timing_type : falling_edge;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.45, 0.5", "0.55, 0.6");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.2, 0.25", "0.3, 0.35");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (POWER_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.045, 0.05", "0.055, 0.06");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.02, 0.025", "0.03, 0.035");
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
    }
    latch (IQ,IQN) {
      clear : "!RESET_B";
      data_in : "D";
      enable : "!GATE_N";
    }
  }
}
