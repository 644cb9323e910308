/* Excerpt of a typical Liberty that zarcol/liberty.py wrote from a zarcol.char run on the CDL netlists */
/* (M read as XM) at commit fade944 with uncommitted changes: every table cut to the slews 0.0186 and */
/* 0.0966 ns and the loads 0.02 and 0.05 pF, for tests/test_datasheet.py. */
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
    area : 43.5456;
    dont_use : true;
    cell_leakage_power : 263097;
    pin (VBIAS) {
      direction : output;
      capacitance : 0.0152137;
    }
    pin (VPBIAS) {
      direction : output;
      capacitance : 0.0919918;
    }
  }
  cell (zarcol_pfbuf_t3_1) {
    area : 18.144;
    cell_leakage_power : 29002.4;
    leakage_power () {
      value : 58016;
      when : "A&!ENB";
    }
    leakage_power () {
      value : 57993.3;
      when : "!A&!ENB";
    }
    leakage_power () {
      value : 0.109617;
      when : "A&ENB";
    }
    leakage_power () {
      value : 0.111246;
      when : "!A&ENB";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00123825;
      rise_capacitance : 0.00123825;
      fall_capacitance : 0.00123753;
      max_transition : 2.5074;
    }
    pin (ENB) {
      direction : input;
      capacitance : 0.00415902;
      rise_capacitance : 0.00415902;
      fall_capacitance : 0.0041456;
      max_transition : 2.5074;
    }
    pin (VBIAS) {
      direction : input;
      capacitance : 0.00585152;
    }
    pin (VPBIAS) {
      direction : input;
      capacitance : 0.0143498;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "ENB";
      max_capacitance : 0.2;
      capacitance : 0.00101049;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (bus_delay) {
          values ( \
          "0.195524, 0.378221", \
          "0.238384, 0.42024" );
        }
        rise_transition (bus_delay) {
          values ( \
          "0.269669, 0.582784", \
          "0.270008, 0.582758" );
        }
        cell_fall (bus_delay) {
          values ( \
          "0.232689, 0.521463", \
          "0.189682, 0.479603" );
        }
        fall_transition (bus_delay) {
          values ( \
          "0.60999, 1.37823", \
          "0.603694, 1.37758" );
        }
      }
      timing () {
        related_pin : "ENB";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (bus_delay) {
          values ( \
          "0.289316, 0.668488", \
          "0.308683, 0.687808" );
        }
        rise_transition (bus_delay) {
          values ( \
          "0.389287, 0.881774", \
          "0.390609, 0.881822" );
        }
        cell_fall (bus_delay) {
          values ( \
          "0.33127, 0.606892", \
          "0.360558, 0.637258" );
        }
        fall_transition (bus_delay) {
          values ( \
          "0.653173, 1.38571", \
          "0.652266, 1.38543" );
        }
      }
      timing () {
        related_pin : "ENB";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (bus_delay) {
          values ( \
          "-0.00848531, 0.000190938", \
          "-0.0501521, -0.0233146" );
        }
        rise_transition (bus_delay) {
          values ( \
          "0.212537, 0.603712", \
          "0.205383, 0.582232" );
        }
        cell_fall (bus_delay) {
          values ( \
          "0.0510659, 0.0802733", \
          "0.0286948, 0.0643488" );
        }
        fall_transition (bus_delay) {
          values ( \
          "0.247415, 0.602744", \
          "0.253339, 0.602795" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (bus_energy) {
          values ( \
          "-0.0193338, -0.0476215", \
          "-0.0193915, -0.0476851" );
        }
        fall_power (bus_energy) {
          values ( \
          "-0.00951815, -0.0238327", \
          "-0.00934068, -0.0236588" );
        }
      }
      internal_power () {
        related_pin : "ENB";
        rise_power (bus_energy) {
          values ( \
          "0.00049102, 0.000451307", \
          "-0.00111223, -0.00115228" );
        }
        fall_power (bus_energy) {
          values ( \
          "-0.0104074, -0.0243454", \
          "-0.0119917, -0.0259335" );
        }
      }
    }
  }
}
