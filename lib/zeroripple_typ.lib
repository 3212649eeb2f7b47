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
  cell (cml_and2) {
    area : 332.0352 ;
    cell_leakage_power : 162551.5 ;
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
      capacitance : 0.05042 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.05042 ;
    }
    pin (B_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03945 ;
    }
    pin (B_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03945 ;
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
      function : "A_P & B_P" ;
      timing () {
        related_pin : "A_P" ;
        timing_sense : positive_unate ;
        cell_rise (scalar) { values ("0.09429") ; }
        cell_fall (scalar) { values ("0.09429") ; }
        rise_transition (scalar) { values ("0.14250") ; }
        fall_transition (scalar) { values ("0.14250") ; }
      }
      timing () {
        related_pin : "B_P" ;
        timing_sense : positive_unate ;
        cell_rise (scalar) { values ("0.09429") ; }
        cell_fall (scalar) { values ("0.09429") ; }
        rise_transition (scalar) { values ("0.14250") ; }
        fall_transition (scalar) { values ("0.14250") ; }
      }
    }
    pin (Z_N) {
      direction : output ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      function : "!(A_P & B_P)" ;
      timing () {
        related_pin : "A_P" ;
        timing_sense : negative_unate ;
        cell_rise (scalar) { values ("0.09429") ; }
        cell_fall (scalar) { values ("0.09429") ; }
        rise_transition (scalar) { values ("0.14250") ; }
        fall_transition (scalar) { values ("0.14250") ; }
      }
      timing () {
        related_pin : "B_P" ;
        timing_sense : negative_unate ;
        cell_rise (scalar) { values ("0.09429") ; }
        cell_fall (scalar) { values ("0.09429") ; }
        rise_transition (scalar) { values ("0.14250") ; }
        fall_transition (scalar) { values ("0.14250") ; }
      }
    }
  }
  cell (cml_buf_x1) {
    area : 136.0800 ;
    cell_leakage_power : 189167.8 ;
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
      capacitance : 0.02978 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.02978 ;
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
        cell_rise (scalar) { values ("0.03785") ; }
        cell_fall (scalar) { values ("0.03785") ; }
        rise_transition (scalar) { values ("0.06154") ; }
        fall_transition (scalar) { values ("0.06154") ; }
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
        cell_rise (scalar) { values ("0.03785") ; }
        cell_fall (scalar) { values ("0.03785") ; }
        rise_transition (scalar) { values ("0.06154") ; }
        fall_transition (scalar) { values ("0.06154") ; }
      }
    }
  }
  cell (cml_buf_x2) {
    area : 228.6144 ;
    cell_leakage_power : 378295.3 ;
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
      capacitance : 0.05434 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.05434 ;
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
        cell_rise (scalar) { values ("0.03365") ; }
        cell_fall (scalar) { values ("0.03365") ; }
        rise_transition (scalar) { values ("0.05403") ; }
        fall_transition (scalar) { values ("0.05403") ; }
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
        cell_rise (scalar) { values ("0.03365") ; }
        cell_fall (scalar) { values ("0.03365") ; }
        rise_transition (scalar) { values ("0.05403") ; }
        fall_transition (scalar) { values ("0.05403") ; }
      }
    }
  }
  cell (cml_latch) {
    area : 337.4784 ;
    cell_leakage_power : 159838.5 ;
    pg_pin (VDD) {
      pg_type : primary_power ;
      voltage_name : VDD ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
    latch (IQ, IQN) {
      enable : "CLK_P" ;
      data_in : "D_P" ;
    }
    pin (D_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.06801 ;
    }
    pin (D_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.06801 ;
    }
    pin (CLK_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00000 ;
    }
    pin (CLK_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00000 ;
    }
    pin (VBIAS) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00000 ;
    }
    pin (Q_P) {
      direction : output ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      function : "IQ" ;
      timing () {
        related_pin : "CLK_P" ;
        timing_sense : non_unate ;
        timing_type : rising_edge ;
        cell_rise (scalar) { values ("0.17235") ; }
        cell_fall (scalar) { values ("0.17235") ; }
        rise_transition (scalar) { values ("0.22603") ; }
        fall_transition (scalar) { values ("0.22603") ; }
      }
    }
    pin (Q_N) {
      direction : output ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      function : "IQN" ;
      timing () {
        related_pin : "CLK_P" ;
        timing_sense : non_unate ;
        timing_type : rising_edge ;
        cell_rise (scalar) { values ("0.17235") ; }
        cell_fall (scalar) { values ("0.17235") ; }
        rise_transition (scalar) { values ("0.22603") ; }
        fall_transition (scalar) { values ("0.22603") ; }
      }
    }
  }
  cell (cml_sel2) {
    area : 359.2512 ;
    cell_leakage_power : 160333.1 ;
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
      capacitance : 0.05277 ;
    }
    pin (D0_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.05277 ;
    }
    pin (D1_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.05044 ;
    }
    pin (D1_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.05044 ;
    }
    pin (S_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03909 ;
    }
    pin (S_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03909 ;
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
        cell_rise (scalar) { values ("0.10054") ; }
        cell_fall (scalar) { values ("0.10054") ; }
        rise_transition (scalar) { values ("0.15495") ; }
        fall_transition (scalar) { values ("0.15495") ; }
      }
      timing () {
        related_pin : "D1_P" ;
        timing_sense : positive_unate ;
        cell_rise (scalar) { values ("0.10054") ; }
        cell_fall (scalar) { values ("0.10054") ; }
        rise_transition (scalar) { values ("0.15495") ; }
        fall_transition (scalar) { values ("0.15495") ; }
      }
      timing () {
        related_pin : "S_P" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("0.10054") ; }
        cell_fall (scalar) { values ("0.10054") ; }
        rise_transition (scalar) { values ("0.15495") ; }
        fall_transition (scalar) { values ("0.15495") ; }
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
        cell_rise (scalar) { values ("0.10054") ; }
        cell_fall (scalar) { values ("0.10054") ; }
        rise_transition (scalar) { values ("0.15495") ; }
        fall_transition (scalar) { values ("0.15495") ; }
      }
      timing () {
        related_pin : "D1_N" ;
        timing_sense : positive_unate ;
        cell_rise (scalar) { values ("0.10054") ; }
        cell_fall (scalar) { values ("0.10054") ; }
        rise_transition (scalar) { values ("0.15495") ; }
        fall_transition (scalar) { values ("0.15495") ; }
      }
      timing () {
        related_pin : "S_P" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("0.10054") ; }
        cell_fall (scalar) { values ("0.10054") ; }
        rise_transition (scalar) { values ("0.15495") ; }
        fall_transition (scalar) { values ("0.15495") ; }
      }
    }
  }
  cell (cml_sf) {
    area : 228.6144 ;
    cell_leakage_power : 367282.9 ;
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
      capacitance : 0.04637 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.04637 ;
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
        cell_rise (scalar) { values ("0.01401") ; }
        cell_fall (scalar) { values ("0.01401") ; }
        rise_transition (scalar) { values ("0.04398") ; }
        fall_transition (scalar) { values ("0.04398") ; }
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
        cell_rise (scalar) { values ("0.01401") ; }
        cell_fall (scalar) { values ("0.01401") ; }
        rise_transition (scalar) { values ("0.04398") ; }
        fall_transition (scalar) { values ("0.04398") ; }
      }
    }
  }
  cell (cml_sf_cp) {
    area : 326.5920 ;
    cell_leakage_power : 367530.4 ;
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
      capacitance : 0.07636 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.07636 ;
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
        cell_rise (scalar) { values ("0.01314") ; }
        cell_fall (scalar) { values ("0.01314") ; }
        rise_transition (scalar) { values ("0.06748") ; }
        fall_transition (scalar) { values ("0.06748") ; }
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
        cell_rise (scalar) { values ("0.01314") ; }
        cell_fall (scalar) { values ("0.01314") ; }
        rise_transition (scalar) { values ("0.06748") ; }
        fall_transition (scalar) { values ("0.06748") ; }
      }
    }
  }
  cell (cml_xor2) {
    area : 348.3648 ;
    cell_leakage_power : 160309.1 ;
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
      capacitance : 0.06629 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.06629 ;
    }
    pin (B_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03907 ;
    }
    pin (B_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03907 ;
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
      function : "A_P ^ B_P" ;
      timing () {
        related_pin : "A_P" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("0.10889") ; }
        cell_fall (scalar) { values ("0.10889") ; }
        rise_transition (scalar) { values ("0.17055") ; }
        fall_transition (scalar) { values ("0.17055") ; }
      }
      timing () {
        related_pin : "B_P" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("0.10889") ; }
        cell_fall (scalar) { values ("0.10889") ; }
        rise_transition (scalar) { values ("0.17055") ; }
        fall_transition (scalar) { values ("0.17055") ; }
      }
    }
    pin (Z_N) {
      direction : output ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      function : "!(A_P ^ B_P)" ;
      timing () {
        related_pin : "A_P" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("0.10889") ; }
        cell_fall (scalar) { values ("0.10889") ; }
        rise_transition (scalar) { values ("0.17055") ; }
        fall_transition (scalar) { values ("0.17055") ; }
      }
      timing () {
        related_pin : "B_P" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("0.10889") ; }
        cell_fall (scalar) { values ("0.10889") ; }
        rise_transition (scalar) { values ("0.17055") ; }
        fall_transition (scalar) { values ("0.17055") ; }
      }
    }
  }
}
