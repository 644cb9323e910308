/* Excerpt of views/lib/zarcol_typ_1p20V_25C.lib at commit 17a6096: every table cut to the slews 0.0186 and */
/* 0.0966 ns and the loads 0.02 and 0.05 pF, for tests/test_datasheet.py. */
/* Garbled: the closing brace of the library is cut off. */
/* Bus pin delays and slews are taken at the mid-swing of the pin's own levels. */
library (zarcol_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_fanout_load : 1;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (bus_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.02, 0.05");
  }
  power_lut_template (bus_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.02, 0.05");
  }
  cell (zarcol_pfbias) {
    area : 63.504;
    dont_use : true;
    cell_leakage_power : 59187.3;
    pin (VBIAS) {
      direction : output;
      capacitance : 0.0229097;
    }
  }
  cell (zarcol_pfbuf_t3_1) {
    area : 47.1744;
    cell_leakage_power : 28993.7;
    leakage_power () {
      value : 57988;
      when : "A&!ENB";
    }
    leakage_power () {
      value : 57985.7;
      when : "!A&!ENB";
    }
    leakage_power () {
      value : 0.572734;
      when : "A&ENB";
    }
    leakage_power () {
      value : 0.574713;
      when : "!A&ENB";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00340764;
      rise_capacitance : 0.00340764;
      fall_capacitance : 0.00339648;
      max_transition : 2.5074;
    }
    pin (ENB) {
      direction : input;
      capacitance : 0.00444897;
      rise_capacitance : 0.00443622;
      fall_capacitance : 0.00444897;
      max_transition : 2.5074;
    }
    pin (VBIAS) {
      direction : input;
      capacitance : 0.0349725;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "ENB";
      max_capacitance : 0.2;
      capacitance : 0.00132629;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (bus_delay) {
          values ( \
          "0.286667, 0.450422", \
          "0.324974, 0.488231" );
        }
        rise_transition (bus_delay) {
          values ( \
          "0.397735, 0.667065", \
          "0.393301, 0.665592" );
        }
        cell_fall (bus_delay) {
          values ( \
          "0.226927, 0.402288", \
          "0.178177, 0.352372" );
        }
        fall_transition (bus_delay) {
          values ( \
          "0.399613, 0.857639", \
          "0.392553, 0.854075" );
        }
      }
      timing () {
        related_pin : "ENB";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (bus_delay) {
          values ( \
          "0.182005, 0.51999", \
          "0.20675, 0.545161" );
        }
        rise_transition (bus_delay) {
          values ( \
          "0.38961, 0.846708", \
          "0.379994, 0.847135" );
        }
        cell_fall (bus_delay) {
          values ( \
          "0.24536, 0.405797", \
          "0.276373, 0.437101" );
        }
        fall_transition (bus_delay) {
          values ( \
          "0.365407, 0.827552", \
          "0.364497, 0.827634" );
        }
      }
      timing () {
        related_pin : "ENB";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (bus_delay) {
          values ( \
          "-0.00828554, -0.000120341", \
          "-0.0482963, -0.0250051" );
        }
        rise_transition (bus_delay) {
          values ( \
          "0.175339, 0.508566", \
          "0.170453, 0.483833" );
        }
        cell_fall (bus_delay) {
          values ( \
          "0.0507521, 0.0767492", \
          "0.0225143, 0.0565858" );
        }
        fall_transition (bus_delay) {
          values ( \
          "0.212825, 0.512092", \
          "0.223079, 0.512182" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (bus_energy) {
          values ( \
          "-0.0240249, -0.0546939", \
          "-0.0240438, -0.0547139" );
        }
        fall_power (bus_energy) {
          values ( \
          "-0.00513635, -0.0175746", \
          "-0.00503315, -0.0174639" );
        }
      }
      internal_power () {
        related_pin : "ENB";
        rise_power (bus_energy) {
          values ( \
          "0.00569365, 0.00565871", \
          "0.00387011, 0.00383953" );
        }
        fall_power (bus_energy) {
          values ( \
          "-0.00330852, -0.01571", \
          "-0.00505794, -0.0174575" );
        }
      }
    }
  }
