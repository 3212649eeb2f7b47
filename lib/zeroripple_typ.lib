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
    cell_leakage_power : 162537.4 ;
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
      capacitance : 0.05047 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.05047 ;
    }
    pin (B_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03941 ;
    }
    pin (B_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03941 ;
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
        cell_rise (scalar) { values ("0.08316") ; }
        cell_fall (scalar) { values ("0.08316") ; }
        rise_transition (scalar) { values ("0.12161") ; }
        fall_transition (scalar) { values ("0.12161") ; }
      }
      timing () {
        related_pin : "B_P" ;
        timing_sense : positive_unate ;
        cell_rise (scalar) { values ("0.08316") ; }
        cell_fall (scalar) { values ("0.08316") ; }
        rise_transition (scalar) { values ("0.12161") ; }
        fall_transition (scalar) { values ("0.12161") ; }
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
        cell_rise (scalar) { values ("0.08316") ; }
        cell_fall (scalar) { values ("0.08316") ; }
        rise_transition (scalar) { values ("0.12161") ; }
        fall_transition (scalar) { values ("0.12161") ; }
      }
      timing () {
        related_pin : "B_P" ;
        timing_sense : negative_unate ;
        cell_rise (scalar) { values ("0.08316") ; }
        cell_fall (scalar) { values ("0.08316") ; }
        rise_transition (scalar) { values ("0.12161") ; }
        fall_transition (scalar) { values ("0.12161") ; }
      }
    }
  }
  cell (cml_buf_x1) {
    area : 136.0800 ;
    cell_leakage_power : 189158.7 ;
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
      capacitance : 0.02973 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.02973 ;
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
        cell_rise (scalar) { values ("0.03476") ; }
        cell_fall (scalar) { values ("0.03476") ; }
        rise_transition (scalar) { values ("0.05451") ; }
        fall_transition (scalar) { values ("0.05451") ; }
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
        cell_rise (scalar) { values ("0.03476") ; }
        cell_fall (scalar) { values ("0.03476") ; }
        rise_transition (scalar) { values ("0.05451") ; }
        fall_transition (scalar) { values ("0.05451") ; }
      }
    }
  }
  cell (cml_buf_x2) {
    area : 228.6144 ;
    cell_leakage_power : 378279.0 ;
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
      capacitance : 0.05429 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.05429 ;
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
        cell_rise (scalar) { values ("0.03086") ; }
        cell_fall (scalar) { values ("0.03086") ; }
        rise_transition (scalar) { values ("0.04751") ; }
        fall_transition (scalar) { values ("0.04751") ; }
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
        cell_rise (scalar) { values ("0.03086") ; }
        cell_fall (scalar) { values ("0.03086") ; }
        rise_transition (scalar) { values ("0.04751") ; }
        fall_transition (scalar) { values ("0.04751") ; }
      }
    }
  }
  cell (cml_dff) {
    area : 674.9568 ;
    cell_leakage_power : 319881.7 ;
    pg_pin (VDD) {
      pg_type : primary_power ;
      voltage_name : VDD ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK_P" ;
      next_state : "D_P" ;
    }
    pin (D_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.05952 ;
      timing () {
        related_pin : "CLK_P" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("0.14688") ; }
        fall_constraint (scalar) { values ("0.14688") ; }
      }
      timing () {
        related_pin : "CLK_P" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("-0.10625") ; }
        fall_constraint (scalar) { values ("-0.10625") ; }
      }
    }
    pin (D_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.05952 ;
      timing () {
        related_pin : "CLK_P" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("0.14688") ; }
        fall_constraint (scalar) { values ("0.14688") ; }
      }
      timing () {
        related_pin : "CLK_P" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("-0.10625") ; }
        fall_constraint (scalar) { values ("-0.10625") ; }
      }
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
        cell_rise (scalar) { values ("0.19796") ; }
        cell_fall (scalar) { values ("0.19796") ; }
        rise_transition (scalar) { values ("0.60721") ; }
        fall_transition (scalar) { values ("0.60721") ; }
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
        cell_rise (scalar) { values ("0.19796") ; }
        cell_fall (scalar) { values ("0.19796") ; }
        rise_transition (scalar) { values ("0.60721") ; }
        fall_transition (scalar) { values ("0.60721") ; }
      }
    }
  }
  cell (cml_latch) {
    area : 337.4784 ;
    cell_leakage_power : 160045.1 ;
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
      capacitance : 0.05966 ;
      timing () {
        related_pin : "CLK_P" ;
        timing_type : setup_falling ;
        rise_constraint (scalar) { values ("0.06250") ; }
        fall_constraint (scalar) { values ("0.06250") ; }
      }
      timing () {
        related_pin : "CLK_P" ;
        timing_type : hold_falling ;
        rise_constraint (scalar) { values ("-0.02188") ; }
        fall_constraint (scalar) { values ("-0.02188") ; }
      }
    }
    pin (D_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.05966 ;
      timing () {
        related_pin : "CLK_P" ;
        timing_type : setup_falling ;
        rise_constraint (scalar) { values ("0.06250") ; }
        fall_constraint (scalar) { values ("0.06250") ; }
      }
      timing () {
        related_pin : "CLK_P" ;
        timing_type : hold_falling ;
        rise_constraint (scalar) { values ("-0.02188") ; }
        fall_constraint (scalar) { values ("-0.02188") ; }
      }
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
        cell_rise (scalar) { values ("0.16630") ; }
        cell_fall (scalar) { values ("0.16630") ; }
        rise_transition (scalar) { values ("0.21697") ; }
        fall_transition (scalar) { values ("0.21697") ; }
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
        cell_rise (scalar) { values ("0.16630") ; }
        cell_fall (scalar) { values ("0.16630") ; }
        rise_transition (scalar) { values ("0.21697") ; }
        fall_transition (scalar) { values ("0.21697") ; }
      }
    }
  }
  cell (cml_sel2) {
    area : 359.2512 ;
    cell_leakage_power : 160334.7 ;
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
      capacitance : 0.04687 ;
    }
    pin (D0_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.04687 ;
    }
    pin (D1_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.04594 ;
    }
    pin (D1_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.04594 ;
    }
    pin (S_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03918 ;
    }
    pin (S_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03918 ;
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
        cell_rise (scalar) { values ("0.09097") ; }
        cell_fall (scalar) { values ("0.09097") ; }
        rise_transition (scalar) { values ("0.13653") ; }
        fall_transition (scalar) { values ("0.13653") ; }
      }
      timing () {
        related_pin : "D1_P" ;
        timing_sense : positive_unate ;
        cell_rise (scalar) { values ("0.09097") ; }
        cell_fall (scalar) { values ("0.09097") ; }
        rise_transition (scalar) { values ("0.13653") ; }
        fall_transition (scalar) { values ("0.13653") ; }
      }
      timing () {
        related_pin : "S_P" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("0.09097") ; }
        cell_fall (scalar) { values ("0.09097") ; }
        rise_transition (scalar) { values ("0.13653") ; }
        fall_transition (scalar) { values ("0.13653") ; }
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
        cell_rise (scalar) { values ("0.09097") ; }
        cell_fall (scalar) { values ("0.09097") ; }
        rise_transition (scalar) { values ("0.13653") ; }
        fall_transition (scalar) { values ("0.13653") ; }
      }
      timing () {
        related_pin : "D1_N" ;
        timing_sense : positive_unate ;
        cell_rise (scalar) { values ("0.09097") ; }
        cell_fall (scalar) { values ("0.09097") ; }
        rise_transition (scalar) { values ("0.13653") ; }
        fall_transition (scalar) { values ("0.13653") ; }
      }
      timing () {
        related_pin : "S_P" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("0.09097") ; }
        cell_fall (scalar) { values ("0.09097") ; }
        rise_transition (scalar) { values ("0.13653") ; }
        fall_transition (scalar) { values ("0.13653") ; }
      }
    }
  }
  cell (cml_sf) {
    area : 228.6144 ;
    cell_leakage_power : 367185.9 ;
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
      capacitance : 0.04575 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.04575 ;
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
        cell_rise (scalar) { values ("0.01210") ; }
        cell_fall (scalar) { values ("0.01210") ; }
        rise_transition (scalar) { values ("0.03949") ; }
        fall_transition (scalar) { values ("0.03949") ; }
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
        cell_rise (scalar) { values ("0.01210") ; }
        cell_fall (scalar) { values ("0.01210") ; }
        rise_transition (scalar) { values ("0.03949") ; }
        fall_transition (scalar) { values ("0.03949") ; }
      }
    }
  }
  cell (cml_sf_cp) {
    area : 326.5920 ;
    cell_leakage_power : 367402.1 ;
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
      capacitance : 0.07440 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.07440 ;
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
        cell_rise (scalar) { values ("0.01041") ; }
        cell_fall (scalar) { values ("0.01041") ; }
        rise_transition (scalar) { values ("0.05949") ; }
        fall_transition (scalar) { values ("0.05949") ; }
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
        cell_rise (scalar) { values ("0.01041") ; }
        cell_fall (scalar) { values ("0.01041") ; }
        rise_transition (scalar) { values ("0.05949") ; }
        fall_transition (scalar) { values ("0.05949") ; }
      }
    }
  }
  cell (cml_xor2) {
    area : 348.3648 ;
    cell_leakage_power : 160306.3 ;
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
      capacitance : 0.06621 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.06621 ;
    }
    pin (B_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03912 ;
    }
    pin (B_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03912 ;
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
        cell_rise (scalar) { values ("0.09858") ; }
        cell_fall (scalar) { values ("0.09858") ; }
        rise_transition (scalar) { values ("0.15027") ; }
        fall_transition (scalar) { values ("0.15027") ; }
      }
      timing () {
        related_pin : "B_P" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("0.09858") ; }
        cell_fall (scalar) { values ("0.09858") ; }
        rise_transition (scalar) { values ("0.15027") ; }
        fall_transition (scalar) { values ("0.15027") ; }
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
        cell_rise (scalar) { values ("0.09858") ; }
        cell_fall (scalar) { values ("0.09858") ; }
        rise_transition (scalar) { values ("0.15027") ; }
        fall_transition (scalar) { values ("0.15027") ; }
      }
      timing () {
        related_pin : "B_P" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("0.09858") ; }
        cell_fall (scalar) { values ("0.09858") ; }
        rise_transition (scalar) { values ("0.15027") ; }
        fall_transition (scalar) { values ("0.15027") ; }
      }
    }
  }
}
