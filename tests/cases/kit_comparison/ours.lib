library (ours_small) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.0234, 0.039");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.0234, 0.039");
  }
  cell (flare_sensor_s1) {
    area : 60;
    cell_leakage_power : 1000;
    pin (FLAG) {
      direction : output;
      timing () {
        related_pin : "TEST";
        timing_type : preset;
        cell_rise (delay_2x2) {
          values ("0.11, 0.12", "0.31, 0.32");
        }
      }
      timing () {
        related_pin : "CLR_N";
        timing_type : clear;
        cell_fall (delay_2x2) {
          values ("0.05, 0.06", "0.15, 0.16");
        }
      }
      internal_power () {
        related_pin : "TEST";
        rise_power (energy_2x2) {
          values ("0.001, 0.002", "0.011, 0.012");
        }
      }
      internal_power () {
        related_pin : "CLR_N";
        fall_power (energy_2x2) {
          values ("0.003, 0.004", "0.013, 0.014");
        }
      }
    }
  }
  cell (flare_sensor_s2) {
    area : 40;
    cell_leakage_power : 250;
    pin (FLAG) {
      direction : output;
      timing () {
        related_pin : "TEST";
        timing_type : preset;
        cell_rise (delay_2x2) {
          values ("0.01, 0.02", "0.1, 0.11");
        }
      }
      timing () {
        related_pin : "CLR_N";
        timing_type : clear;
        cell_fall (delay_2x2) {
          values ("0.5, 0.6", "0.45, 0.7");
        }
      }
      internal_power () {
        related_pin : "TEST";
        rise_power (energy_2x2) {
          values ("0.001, 0.002", "0.021, 0.022");
        }
      }
      internal_power () {
        related_pin : "CLR_N";
        fall_power (energy_2x2) {
          values ("0.003, 0.004", "0.023, 0.024");
        }
      }
    }
  }
  cell (flare_alarm_1) {
    area : 350;
    cell_leakage_power : 1500;
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "SET";
        timing_type : preset;
        cell_rise (delay_2x2) {
          values ("0.2, 0.21", "0.25, 0.26");
        }
      }
      timing () {
        related_pin : "CLR_N";
        timing_type : clear;
        cell_fall (delay_2x2) {
          values ("0.4, 0.41", "0.45, 0.46");
        }
      }
      internal_power () {
        related_pin : "SET";
        rise_power (energy_2x2) {
          values ("0.08, 0.081", "0.09, 0.091");
        }
      }
      internal_power () {
        related_pin : "CLR_N";
        fall_power (energy_2x2) {
          values ("0.12, 0.121", "0.125, 0.126");
        }
      }
    }
  }
}
