library (slat_conventions) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  default_max_capacitance : 0.01;
  default_max_transition : 0.2;
  default_fanout_load : 1;
  default_max_fanout : 8;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2");
    index_2 ("0.001, 0.01");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2");
    index_2 ("0.001, 0.01");
  }
  cell (slat_inv_x1) {
    area : 4.8384;
    cell_footprint : "inv";
    cell_leakage_power : 45;
    leakage_power () {
      when : "!A";
      value : 37;
    }
    leakage_power () {
      when : "A";
      value : 53;
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.01;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.02, 0.05", "0.04, 0.08");
        }
        cell_fall (delay_2x2) {
          values ("0.02, 0.04", "0.04, 0.07");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("0.004, 0.004", "0.005, 0.005");
        }
        fall_power (energy_2x2) {
          values ("0.001, 0.001", "0.001, 0.001");
        }
      }
    }
  }
  cell (slat_mux2_gdi_x1) {
    area : 9.6768;
    cell_footprint : "mux2";
    cell_leakage_power : 120;
    pin (A0) {
      direction : input;
      capacitance : 0.004;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.004;
    }
    pin (S) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "(!S&A0)|(S&A1)";
      max_capacitance : 0.01;
      timing () {
        related_pin : "A0";
        when : "!A1 & !S";
        sdf_cond : "A1 == 1'b0 && S == 1'b0";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.10, 0.15", "0.12, 0.18");
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.11, 0.16", "0.13, 0.19");
        }
      }
    }
  }
  cell (slat_tie) {
    area : 6.4512;
    cell_footprint : "tie";
    cell_leakage_power : 21;
    pin (HI) {
      direction : output;
      function : "1";
      max_capacitance : 0.01;
    }
    pin (LO) {
      direction : output;
      function : "0";
      max_capacitance : 0.01;
    }
  }
  cell (slat_tap) {
    area : 4.8384;
    cell_footprint : "tap";
    cell_leakage_power : 0;
    dont_use : true;
  }
  cell (slat_fill1) {
    area : 1.6128;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    dont_use : true;
  }
}
