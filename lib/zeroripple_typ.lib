library (zeroripple_typ) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_temperature : 25 ;
  nom_voltage : 1.2 ;
  voltage_map (VDD, 1.2) ;
  voltage_map (VSS, 0) ;
  operating_conditions (typ) {
    process : 1 ;
    temperature : 25 ;
    voltage : 1.2 ;
  }
  default_operating_conditions : typ ;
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
    cell_leakage_power : 189176.5 ;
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
      capacitance : 0.03689 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03689 ;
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
        cell_rise (scalar) { values ("0.04879") ; }
        cell_fall (scalar) { values ("0.04879") ; }
        rise_transition (scalar) { values ("0.08303") ; }
        fall_transition (scalar) { values ("0.08303") ; }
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
        cell_rise (scalar) { values ("0.04879") ; }
        cell_fall (scalar) { values ("0.04879") ; }
        rise_transition (scalar) { values ("0.08303") ; }
        fall_transition (scalar) { values ("0.08303") ; }
      }
    }
  }
  cell (cml_sel2) {
    area : 353.8080 ;
    cell_leakage_power : 160308.0 ;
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
      capacitance : 0.06966 ;
    }
    pin (D0_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.06966 ;
    }
    pin (D1_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.06442 ;
    }
    pin (D1_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.06442 ;
    }
    pin (S_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.04639 ;
    }
    pin (S_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.04639 ;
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
        cell_rise (scalar) { values ("0.12404") ; }
        cell_fall (scalar) { values ("0.12404") ; }
        rise_transition (scalar) { values ("0.20248") ; }
        fall_transition (scalar) { values ("0.20248") ; }
      }
      timing () {
        related_pin : "D1_P" ;
        timing_sense : positive_unate ;
        cell_rise (scalar) { values ("0.12404") ; }
        cell_fall (scalar) { values ("0.12404") ; }
        rise_transition (scalar) { values ("0.20248") ; }
        fall_transition (scalar) { values ("0.20248") ; }
      }
      timing () {
        related_pin : "S_P" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("0.12404") ; }
        cell_fall (scalar) { values ("0.12404") ; }
        rise_transition (scalar) { values ("0.20248") ; }
        fall_transition (scalar) { values ("0.20248") ; }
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
        cell_rise (scalar) { values ("0.12404") ; }
        cell_fall (scalar) { values ("0.12404") ; }
        rise_transition (scalar) { values ("0.20248") ; }
        fall_transition (scalar) { values ("0.20248") ; }
      }
      timing () {
        related_pin : "D1_N" ;
        timing_sense : positive_unate ;
        cell_rise (scalar) { values ("0.12404") ; }
        cell_fall (scalar) { values ("0.12404") ; }
        rise_transition (scalar) { values ("0.20248") ; }
        fall_transition (scalar) { values ("0.20248") ; }
      }
      timing () {
        related_pin : "S_P" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("0.12404") ; }
        cell_fall (scalar) { values ("0.12404") ; }
        rise_transition (scalar) { values ("0.20248") ; }
        fall_transition (scalar) { values ("0.20248") ; }
      }
    }
  }
}
