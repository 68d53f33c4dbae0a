library (small_typ) {
  time_unit : "1ns";
  cell (flare_small) {
    area : 10.0;
    pin (FLAG) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "TEST";
        timing_sense : positive_unate;
        timing_type : preset;
        cell_rise (scalar) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.2", \
                  "0.3, 0.4");
        }
      }
      timing () {
        related_pin : "CLR_N";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (scalar) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.5, 0.6", \
                  "0.7, 0.8");
        }
      }
    }
    pin (TEST) {
      direction : input;
      timing () {
        related_pin : "TEST";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          index_1 ("0.0186, 0.51636");
          values ("0.05, 0.5");
        }
      }
    }
    pin (CLR_N) {
      direction : input;
      timing () {
        related_pin : "TEST";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          index_1 ("0.0186, 0.51636");
          values ("1.5, 1.6");
        }
      }
    }
  }
  cell (flare_setup) {
    area : 10.0;
    pin (Q) {
      direction : output;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          index_1 ("0.0186, 0.51636");
          values ("0.05, 0.5");
        }
      }
    }
  }
}
