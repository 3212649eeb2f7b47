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
    cell_leakage_power : 129777.1 ;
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
      capacitance : 0.04899 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.04899 ;
    }
    pin (B_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03842 ;
    }
    pin (B_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03842 ;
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
        cell_rise (scalar) { values ("0.09159") ; }
        cell_fall (scalar) { values ("0.09159") ; }
        rise_transition (scalar) { values ("0.13446") ; }
        fall_transition (scalar) { values ("0.13446") ; }
      }
      timing () {
        related_pin : "B_P" ;
        timing_sense : positive_unate ;
        cell_rise (scalar) { values ("0.09159") ; }
        cell_fall (scalar) { values ("0.09159") ; }
        rise_transition (scalar) { values ("0.13446") ; }
        fall_transition (scalar) { values ("0.13446") ; }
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
        cell_rise (scalar) { values ("0.09159") ; }
        cell_fall (scalar) { values ("0.09159") ; }
        rise_transition (scalar) { values ("0.13446") ; }
        fall_transition (scalar) { values ("0.13446") ; }
      }
      timing () {
        related_pin : "B_P" ;
        timing_sense : negative_unate ;
        cell_rise (scalar) { values ("0.09159") ; }
        cell_fall (scalar) { values ("0.09159") ; }
        rise_transition (scalar) { values ("0.13446") ; }
        fall_transition (scalar) { values ("0.13446") ; }
      }
    }
  }
  cell (cml_buf_x1) {
    area : 136.0800 ;
    cell_leakage_power : 155987.2 ;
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
      capacitance : 0.02890 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.02890 ;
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
        cell_rise (scalar) { values ("0.03778") ; }
        cell_fall (scalar) { values ("0.03778") ; }
        rise_transition (scalar) { values ("0.05902") ; }
        fall_transition (scalar) { values ("0.05902") ; }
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
        cell_rise (scalar) { values ("0.03778") ; }
        cell_fall (scalar) { values ("0.03778") ; }
        rise_transition (scalar) { values ("0.05902") ; }
        fall_transition (scalar) { values ("0.05902") ; }
      }
    }
  }
  cell (cml_buf_x2) {
    area : 228.6144 ;
    cell_leakage_power : 311936.1 ;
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
      capacitance : 0.05264 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.05264 ;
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
        cell_rise (scalar) { values ("0.03353") ; }
        cell_fall (scalar) { values ("0.03353") ; }
        rise_transition (scalar) { values ("0.05202") ; }
        fall_transition (scalar) { values ("0.05202") ; }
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
        cell_rise (scalar) { values ("0.03353") ; }
        cell_fall (scalar) { values ("0.03353") ; }
        rise_transition (scalar) { values ("0.05202") ; }
        fall_transition (scalar) { values ("0.05202") ; }
      }
    }
  }
  cell (cml_dff) {
    area : 674.9568 ;
    cell_leakage_power : 254074.7 ;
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
      capacitance : 0.05664 ;
      timing () {
        related_pin : "CLK_P" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("0.21250") ; }
        fall_constraint (scalar) { values ("0.21250") ; }
      }
      timing () {
        related_pin : "CLK_P" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("-0.11563") ; }
        fall_constraint (scalar) { values ("-0.11563") ; }
      }
    }
    pin (D_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.05664 ;
      timing () {
        related_pin : "CLK_P" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("0.21250") ; }
        fall_constraint (scalar) { values ("0.21250") ; }
      }
      timing () {
        related_pin : "CLK_P" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("-0.11563") ; }
        fall_constraint (scalar) { values ("-0.11563") ; }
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
        cell_rise (scalar) { values ("0.21822") ; }
        cell_fall (scalar) { values ("0.21822") ; }
        rise_transition (scalar) { values ("0.66349") ; }
        fall_transition (scalar) { values ("0.66349") ; }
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
        cell_rise (scalar) { values ("0.21822") ; }
        cell_fall (scalar) { values ("0.21822") ; }
        rise_transition (scalar) { values ("0.66349") ; }
        fall_transition (scalar) { values ("0.66349") ; }
      }
    }
  }
  cell (cml_latch) {
    area : 337.4784 ;
    cell_leakage_power : 127151.4 ;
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
      capacitance : 0.05668 ;
      timing () {
        related_pin : "CLK_P" ;
        timing_type : setup_falling ;
        rise_constraint (scalar) { values ("0.06250") ; }
        fall_constraint (scalar) { values ("0.06250") ; }
      }
      timing () {
        related_pin : "CLK_P" ;
        timing_type : hold_falling ;
        rise_constraint (scalar) { values ("-0.01250") ; }
        fall_constraint (scalar) { values ("-0.01250") ; }
      }
    }
    pin (D_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.05668 ;
      timing () {
        related_pin : "CLK_P" ;
        timing_type : setup_falling ;
        rise_constraint (scalar) { values ("0.06250") ; }
        fall_constraint (scalar) { values ("0.06250") ; }
      }
      timing () {
        related_pin : "CLK_P" ;
        timing_type : hold_falling ;
        rise_constraint (scalar) { values ("-0.01250") ; }
        fall_constraint (scalar) { values ("-0.01250") ; }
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
        cell_rise (scalar) { values ("0.17824") ; }
        cell_fall (scalar) { values ("0.17824") ; }
        rise_transition (scalar) { values ("0.23051") ; }
        fall_transition (scalar) { values ("0.23051") ; }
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
        cell_rise (scalar) { values ("0.17824") ; }
        cell_fall (scalar) { values ("0.17824") ; }
        rise_transition (scalar) { values ("0.23051") ; }
        fall_transition (scalar) { values ("0.23051") ; }
      }
    }
  }
  cell (cml_sel2) {
    area : 359.2512 ;
    cell_leakage_power : 127455.2 ;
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
      capacitance : 0.04522 ;
    }
    pin (D0_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.04522 ;
    }
    pin (D1_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.04431 ;
    }
    pin (D1_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.04431 ;
    }
    pin (S_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03814 ;
    }
    pin (S_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03814 ;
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
        cell_rise (scalar) { values ("0.09945") ; }
        cell_fall (scalar) { values ("0.09945") ; }
        rise_transition (scalar) { values ("0.15382") ; }
        fall_transition (scalar) { values ("0.15382") ; }
      }
      timing () {
        related_pin : "D1_P" ;
        timing_sense : positive_unate ;
        cell_rise (scalar) { values ("0.09945") ; }
        cell_fall (scalar) { values ("0.09945") ; }
        rise_transition (scalar) { values ("0.15382") ; }
        fall_transition (scalar) { values ("0.15382") ; }
      }
      timing () {
        related_pin : "S_P" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("0.09945") ; }
        cell_fall (scalar) { values ("0.09945") ; }
        rise_transition (scalar) { values ("0.15382") ; }
        fall_transition (scalar) { values ("0.15382") ; }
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
        cell_rise (scalar) { values ("0.09945") ; }
        cell_fall (scalar) { values ("0.09945") ; }
        rise_transition (scalar) { values ("0.15382") ; }
        fall_transition (scalar) { values ("0.15382") ; }
      }
      timing () {
        related_pin : "D1_N" ;
        timing_sense : positive_unate ;
        cell_rise (scalar) { values ("0.09945") ; }
        cell_fall (scalar) { values ("0.09945") ; }
        rise_transition (scalar) { values ("0.15382") ; }
        fall_transition (scalar) { values ("0.15382") ; }
      }
      timing () {
        related_pin : "S_P" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("0.09945") ; }
        cell_fall (scalar) { values ("0.09945") ; }
        rise_transition (scalar) { values ("0.15382") ; }
        fall_transition (scalar) { values ("0.15382") ; }
      }
    }
  }
  cell (cml_sf) {
    area : 228.6144 ;
    cell_leakage_power : 302647.6 ;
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
      capacitance : 0.04517 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.04517 ;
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
        cell_rise (scalar) { values ("0.01415") ; }
        cell_fall (scalar) { values ("0.01415") ; }
        rise_transition (scalar) { values ("0.04449") ; }
        fall_transition (scalar) { values ("0.04449") ; }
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
        cell_rise (scalar) { values ("0.01415") ; }
        cell_fall (scalar) { values ("0.01415") ; }
        rise_transition (scalar) { values ("0.04449") ; }
        fall_transition (scalar) { values ("0.04449") ; }
      }
    }
  }
  cell (cml_sf_cp) {
    area : 326.5920 ;
    cell_leakage_power : 302941.6 ;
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
      capacitance : 0.07358 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.07358 ;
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
        cell_rise (scalar) { values ("0.01426") ; }
        cell_fall (scalar) { values ("0.01426") ; }
        rise_transition (scalar) { values ("0.07249") ; }
        fall_transition (scalar) { values ("0.07249") ; }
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
        cell_rise (scalar) { values ("0.01426") ; }
        cell_fall (scalar) { values ("0.01426") ; }
        rise_transition (scalar) { values ("0.07249") ; }
        fall_transition (scalar) { values ("0.07249") ; }
      }
    }
  }
  cell (cml_xor2) {
    area : 348.3648 ;
    cell_leakage_power : 127435.1 ;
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
      capacitance : 0.06441 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.06441 ;
    }
    pin (B_P) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.03806 ;
    }
    pin (B_N) {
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
      function : "A_P ^ B_P" ;
      timing () {
        related_pin : "A_P" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("0.10870") ; }
        cell_fall (scalar) { values ("0.10870") ; }
        rise_transition (scalar) { values ("0.16592") ; }
        fall_transition (scalar) { values ("0.16592") ; }
      }
      timing () {
        related_pin : "B_P" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("0.10870") ; }
        cell_fall (scalar) { values ("0.10870") ; }
        rise_transition (scalar) { values ("0.16592") ; }
        fall_transition (scalar) { values ("0.16592") ; }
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
        cell_rise (scalar) { values ("0.10870") ; }
        cell_fall (scalar) { values ("0.10870") ; }
        rise_transition (scalar) { values ("0.16592") ; }
        fall_transition (scalar) { values ("0.16592") ; }
      }
      timing () {
        related_pin : "B_P" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("0.10870") ; }
        cell_fall (scalar) { values ("0.10870") ; }
        rise_transition (scalar) { values ("0.16592") ; }
        fall_transition (scalar) { values ("0.16592") ; }
      }
    }
  }
}
