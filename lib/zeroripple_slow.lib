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
  cell (cml_and2) {
    area : 332.0352 ;
    cell_leakage_power : 129791.5 ;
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
      capacitance : 0.04891 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.04891 ;
    }
    pin (B_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03846 ;
    }
    pin (B_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03846 ;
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
        cell_rise (scalar) { values ("0.10364") ; }
        cell_fall (scalar) { values ("0.10364") ; }
        rise_transition (scalar) { values ("0.15652") ; }
        fall_transition (scalar) { values ("0.15652") ; }
      }
      timing () {
        related_pin : "B_P" ;
        timing_sense : positive_unate ;
        cell_rise (scalar) { values ("0.10364") ; }
        cell_fall (scalar) { values ("0.10364") ; }
        rise_transition (scalar) { values ("0.15652") ; }
        fall_transition (scalar) { values ("0.15652") ; }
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
        cell_rise (scalar) { values ("0.10364") ; }
        cell_fall (scalar) { values ("0.10364") ; }
        rise_transition (scalar) { values ("0.15652") ; }
        fall_transition (scalar) { values ("0.15652") ; }
      }
      timing () {
        related_pin : "B_P" ;
        timing_sense : negative_unate ;
        cell_rise (scalar) { values ("0.10364") ; }
        cell_fall (scalar) { values ("0.10364") ; }
        rise_transition (scalar) { values ("0.15652") ; }
        fall_transition (scalar) { values ("0.15652") ; }
      }
    }
  }
  cell (cml_buf_x1) {
    area : 136.0800 ;
    cell_leakage_power : 155997.2 ;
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
      capacitance : 0.02896 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.02896 ;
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
        cell_rise (scalar) { values ("0.04114") ; }
        cell_fall (scalar) { values ("0.04114") ; }
        rise_transition (scalar) { values ("0.06754") ; }
        fall_transition (scalar) { values ("0.06754") ; }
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
        cell_rise (scalar) { values ("0.04114") ; }
        cell_fall (scalar) { values ("0.04114") ; }
        rise_transition (scalar) { values ("0.06754") ; }
        fall_transition (scalar) { values ("0.06754") ; }
      }
    }
  }
  cell (cml_buf_x2) {
    area : 228.6144 ;
    cell_leakage_power : 311954.4 ;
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
      capacitance : 0.05270 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.05270 ;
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
        cell_rise (scalar) { values ("0.03656") ; }
        cell_fall (scalar) { values ("0.03656") ; }
        rise_transition (scalar) { values ("0.05854") ; }
        fall_transition (scalar) { values ("0.05854") ; }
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
        cell_rise (scalar) { values ("0.03656") ; }
        cell_fall (scalar) { values ("0.03656") ; }
        rise_transition (scalar) { values ("0.05854") ; }
        fall_transition (scalar) { values ("0.05854") ; }
      }
    }
  }
  cell (cml_latch) {
    area : 337.4784 ;
    cell_leakage_power : 126918.1 ;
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
      capacitance : 0.06475 ;
    }
    pin (D_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.06475 ;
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
        cell_rise (scalar) { values ("0.18314") ; }
        cell_fall (scalar) { values ("0.18314") ; }
        rise_transition (scalar) { values ("0.24054") ; }
        fall_transition (scalar) { values ("0.24054") ; }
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
        cell_rise (scalar) { values ("0.18314") ; }
        cell_fall (scalar) { values ("0.18314") ; }
        rise_transition (scalar) { values ("0.24054") ; }
        fall_transition (scalar) { values ("0.24054") ; }
      }
    }
  }
  cell (cml_sel2) {
    area : 359.2512 ;
    cell_leakage_power : 127458.7 ;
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
      capacitance : 0.05109 ;
    }
    pin (D0_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.05109 ;
    }
    pin (D1_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.04878 ;
    }
    pin (D1_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.04878 ;
    }
    pin (S_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03806 ;
    }
    pin (S_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03806 ;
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
        cell_rise (scalar) { values ("0.10971") ; }
        cell_fall (scalar) { values ("0.10971") ; }
        rise_transition (scalar) { values ("0.18232") ; }
        fall_transition (scalar) { values ("0.18232") ; }
      }
      timing () {
        related_pin : "D1_P" ;
        timing_sense : positive_unate ;
        cell_rise (scalar) { values ("0.10971") ; }
        cell_fall (scalar) { values ("0.10971") ; }
        rise_transition (scalar) { values ("0.18232") ; }
        fall_transition (scalar) { values ("0.18232") ; }
      }
      timing () {
        related_pin : "S_P" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("0.10971") ; }
        cell_fall (scalar) { values ("0.10971") ; }
        rise_transition (scalar) { values ("0.18232") ; }
        fall_transition (scalar) { values ("0.18232") ; }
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
        cell_rise (scalar) { values ("0.10971") ; }
        cell_fall (scalar) { values ("0.10971") ; }
        rise_transition (scalar) { values ("0.18232") ; }
        fall_transition (scalar) { values ("0.18232") ; }
      }
      timing () {
        related_pin : "D1_N" ;
        timing_sense : positive_unate ;
        cell_rise (scalar) { values ("0.10971") ; }
        cell_fall (scalar) { values ("0.10971") ; }
        rise_transition (scalar) { values ("0.18232") ; }
        fall_transition (scalar) { values ("0.18232") ; }
      }
      timing () {
        related_pin : "S_P" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("0.10971") ; }
        cell_fall (scalar) { values ("0.10971") ; }
        rise_transition (scalar) { values ("0.18232") ; }
        fall_transition (scalar) { values ("0.18232") ; }
      }
    }
  }
  cell (cml_sf) {
    area : 228.6144 ;
    cell_leakage_power : 302746.8 ;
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
      capacitance : 0.04572 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.04572 ;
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
        cell_rise (scalar) { values ("0.01635") ; }
        cell_fall (scalar) { values ("0.01635") ; }
        rise_transition (scalar) { values ("0.05048") ; }
        fall_transition (scalar) { values ("0.05048") ; }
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
        cell_rise (scalar) { values ("0.01635") ; }
        cell_fall (scalar) { values ("0.01635") ; }
        rise_transition (scalar) { values ("0.05048") ; }
        fall_transition (scalar) { values ("0.05048") ; }
      }
    }
  }
  cell (cml_sf_cp) {
    area : 326.5920 ;
    cell_leakage_power : 303074.4 ;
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
      capacitance : 0.07525 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.07525 ;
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
        cell_rise (scalar) { values ("0.01753") ; }
        cell_fall (scalar) { values ("0.01753") ; }
        rise_transition (scalar) { values ("0.07948") ; }
        fall_transition (scalar) { values ("0.07948") ; }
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
        cell_rise (scalar) { values ("0.01753") ; }
        cell_fall (scalar) { values ("0.01753") ; }
        rise_transition (scalar) { values ("0.07948") ; }
        fall_transition (scalar) { values ("0.07948") ; }
      }
    }
  }
  cell (cml_xor2) {
    area : 348.3648 ;
    cell_leakage_power : 127442.1 ;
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
      capacitance : 0.06447 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.06447 ;
    }
    pin (B_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03800 ;
    }
    pin (B_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03800 ;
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
        cell_rise (scalar) { values ("0.11959") ; }
        cell_fall (scalar) { values ("0.11959") ; }
        rise_transition (scalar) { values ("0.20794") ; }
        fall_transition (scalar) { values ("0.20794") ; }
      }
      timing () {
        related_pin : "B_P" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("0.11959") ; }
        cell_fall (scalar) { values ("0.11959") ; }
        rise_transition (scalar) { values ("0.20794") ; }
        fall_transition (scalar) { values ("0.20794") ; }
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
        cell_rise (scalar) { values ("0.11959") ; }
        cell_fall (scalar) { values ("0.11959") ; }
        rise_transition (scalar) { values ("0.20794") ; }
        fall_transition (scalar) { values ("0.20794") ; }
      }
      timing () {
        related_pin : "B_P" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("0.11959") ; }
        cell_fall (scalar) { values ("0.11959") ; }
        rise_transition (scalar) { values ("0.20794") ; }
        fall_transition (scalar) { values ("0.20794") ; }
      }
    }
  }
}
