library (zeroripple_slow) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_temperature : 125 ;
  nom_voltage : 1.08 ;
  voltage_map (VDD, 1.08) ;
  voltage_map (VSS, 0) ;
  operating_conditions (slow) {
    process : 1 ;
    temperature : 125 ;
    voltage : 1.08 ;
  }
  default_operating_conditions : slow ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  default_max_transition : 1 ;
  cell (cml_buf_x1) {
    area : 130.6368 ;
    cell_leakage_power : 156008.1 ;
    pg_pin (VDD) {
      pg_type : primary_power ;
      voltage_name : VDD ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
    pin (A_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03604 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03604 ;
    }
    pin (VBIAS) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00000 ;
    }
    pin (Z_P) {
      direction : output ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      function : "A_P" ;
      timing () {
        related_pin : "A_P" ;
        timing_sense : positive_unate ;
        cell_rise (scalar) { values ("0.05283") ; }
        cell_fall (scalar) { values ("0.05283") ; }
        rise_transition (scalar) { values ("0.08954") ; }
        fall_transition (scalar) { values ("0.08954") ; }
      }
    }
    pin (Z_N) {
      direction : output ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      function : "A_N" ;
      timing () {
        related_pin : "A_N" ;
        timing_sense : positive_unate ;
        cell_rise (scalar) { values ("0.05283") ; }
        cell_fall (scalar) { values ("0.05283") ; }
        rise_transition (scalar) { values ("0.08954") ; }
        fall_transition (scalar) { values ("0.08954") ; }
      }
    }
  }
  cell (cml_sel2) {
    area : 353.8080 ;
    cell_leakage_power : 127436.7 ;
    pg_pin (VDD) {
      pg_type : primary_power ;
      voltage_name : VDD ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
    pin (D0_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.06800 ;
    }
    pin (D0_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.06800 ;
    }
    pin (D1_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.06273 ;
    }
    pin (D1_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.06273 ;
    }
    pin (S_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.04530 ;
    }
    pin (S_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.04530 ;
    }
    pin (VBIAS) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00000 ;
    }
    pin (Z_P) {
      direction : output ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      function : "(S_P & D1_P) | (!S_P & D0_P)" ;
      timing () {
        related_pin : "D0_P" ;
        timing_sense : positive_unate ;
        cell_rise (scalar) { values ("0.13430") ; }
        cell_fall (scalar) { values ("0.13430") ; }
        rise_transition (scalar) { values ("0.21884") ; }
        fall_transition (scalar) { values ("0.21884") ; }
      }
      timing () {
        related_pin : "D1_P" ;
        timing_sense : positive_unate ;
        cell_rise (scalar) { values ("0.13430") ; }
        cell_fall (scalar) { values ("0.13430") ; }
        rise_transition (scalar) { values ("0.21884") ; }
        fall_transition (scalar) { values ("0.21884") ; }
      }
      timing () {
        related_pin : "S_P" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("0.13430") ; }
        cell_fall (scalar) { values ("0.13430") ; }
        rise_transition (scalar) { values ("0.21884") ; }
        fall_transition (scalar) { values ("0.21884") ; }
      }
    }
    pin (Z_N) {
      direction : output ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      function : "(S_P & D1_N) | (!S_P & D0_N)" ;
      timing () {
        related_pin : "D0_N" ;
        timing_sense : positive_unate ;
        cell_rise (scalar) { values ("0.13430") ; }
        cell_fall (scalar) { values ("0.13430") ; }
        rise_transition (scalar) { values ("0.21884") ; }
        fall_transition (scalar) { values ("0.21884") ; }
      }
      timing () {
        related_pin : "D1_N" ;
        timing_sense : positive_unate ;
        cell_rise (scalar) { values ("0.13430") ; }
        cell_fall (scalar) { values ("0.13430") ; }
        rise_transition (scalar) { values ("0.21884") ; }
        fall_transition (scalar) { values ("0.21884") ; }
      }
      timing () {
        related_pin : "S_P" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("0.13430") ; }
        cell_fall (scalar) { values ("0.13430") ; }
        rise_transition (scalar) { values ("0.21884") ; }
        fall_transition (scalar) { values ("0.21884") ; }
      }
    }
  }
}
