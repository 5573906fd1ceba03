library (asap7_seq_R_tt_rd_worst_1e8) {
  /* Written by wearsheet for run ci-5bc33fd. */
  /* Aged from tt by the reaction-diffusion model of bti.toml, workload worst of workloads.toml (idle off), lifetime 1e+08 s. The card's parameters are assumptions, not fitted to silicon. The tables are predicted by the regression of run ci-5bc33fd from the fresh tables at tt and 122 training samples, with no simulation of this corner. The pin capacitances are the fresh ones. DFFHQNx1_ASAP7_75t_R: hold left out, since the held-out comparison of run ci-5bc33fd missed its bounds. */
  /* Units, thresholds and index grids follow the kit header asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib. */
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0,ff);
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  default_max_transition : 320;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 0.7;
  nom_temperature : 25;
  operating_conditions (PVT_0P70V_25C) {
    process : 1;
    voltage : 0.7;
    temperature : 25;
  }
  default_operating_conditions : PVT_0P70V_25C;
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.7;
    vimin : 0;
    vimax : 0.7;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.7;
    vomin : 0;
    vomax : 0.7;
  }

  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.471034;
      rise_capacitance : 0.471034;
      fall_capacitance : 0.46959;
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.544164;
      rise_capacitance : 0.543457;
      fall_capacitance : 0.544164;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "9.06249, 7.60209, 5.57093, 2.39825, -2.10746, -8.80424, -18.4582", \
            "10.8406, 9.38025, 6.87408, 3.70141, -0.804303, -7.02608, -16.68", \
            "12.9887, 11.5282, 9.49709, 6.32441, 1.8187, -4.87808, -14.532", \
            "16.8263, 15.3659, 12.8598, 9.2121, 4.70639, -1.51539, -11.6443", \
            "22.1434, 20.208, 17.7018, 13.5792, 8.59845, 1.90167, -7.75224", \
            "28.5192, 27.0588, 24.0776, 19.48, 13.5493, 5.90248, -4.22643", \
            "36.0625, 34.6021, 31.1459, 26.0733, 19.6676, 11.0708, -0.483128" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.82487, 1.49328, -1.38858, -7.84595, -18.1293, -32.2648, -52.6795", \
            "4.09152, 2.75992, -0.121933, -6.57931, -16.3877, -30.5232, -50.9378", \
            "7.19476, 5.86317, 2.50631, -3.47606, -13.2844, -27.8949, -48.3096", \
            "13.0212, 11.6896, 8.33277, 2.3504, -7.93298, -22.5435, -43.4331", \
            "23.3441, 22.0125, 18.6556, 12.1983, 1.91486, -13.6456, -35.4852", \
            "40.2848, 38.9532, 35.5964, 28.664, 18.3806, 2.34508, -21.3945", \
            "68.0862, 66.2796, 62.9227, 56.4654, 45.707, 29.1965, 4.50686" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQN";
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "55.9609, 61.9049, 71.553, 87.6303, 116.36, 172.417, 286.533", \
            "57.4316, 63.3649, 72.9884, 89.0264, 117.643, 173.556, 286.705", \
            "60.6518, 66.5764, 76.1829, 92.1762, 120.734, 176.533, 289.537", \
            "66.8791, 72.8067, 82.4136, 98.4209, 126.909, 182.646, 295.638", \
            "76.643, 82.5974, 92.2143, 108.21, 136.773, 192.504, 305.668", \
            "90.6629, 96.6445, 106.323, 122.345, 151.007, 206.9, 320.465", \
            "110.598, 116.664, 126.426, 142.66, 171.559, 227.85, 342.279" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.9984, 29.2944, 44.3715, 72.6633, 129.578, 246.417, 483.648", \
            "21.0002, 29.3242, 44.2254, 72.3833, 129.591, 246.442, 483.739", \
            "20.9916, 29.3238, 44.3777, 72.7237, 129.598, 246.512, 483.823", \
            "21.0174, 29.2025, 44.3259, 72.6723, 129.581, 246.544, 483.946", \
            "21.0594, 29.306, 44.34, 72.773, 129.694, 246.652, 484.125", \
            "21.0974, 29.2935, 44.345, 72.8097, 129.649, 246.745, 484.342", \
            "21.071, 29.4019, 44.5348, 72.4764, 129.842, 247.02, 484.77" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.3241, 53.8241, 62.4949, 75.3852, 96.866, 136.501, 213.955", \
            "49.8714, 55.3746, 64.049, 76.9677, 98.4537, 138.159, 215.712", \
            "53.0236, 58.5139, 67.2026, 80.1497, 101.688, 141.45, 219.145", \
            "58.9485, 64.4987, 73.1897, 86.2054, 107.757, 147.686, 225.636", \
            "68.414, 73.9544, 82.6878, 95.7854, 117.471, 157.594, 236.016", \
            "82.2563, 87.8496, 96.6845, 109.909, 131.879, 172.395, 251.715", \
            "102.839, 108.505, 117.514, 131.009, 153.49, 194.87, 275.891" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.4913, 25.9226, 36.3111, 55.4276, 93.0019, 170.068, 326.755", \
            "19.4605, 25.8978, 36.3072, 55.4627, 93.2543, 170.14, 326.842", \
            "19.4695, 25.9036, 36.3316, 55.4226, 93.1889, 170.194, 326.991", \
            "19.494, 25.9648, 36.3582, 55.3224, 93.1752, 170.259, 327.092", \
            "19.5428, 25.8888, 36.3421, 55.4111, 93.1014, 170.301, 327.192", \
            "19.6036, 26.0358, 36.454, 55.5538, 93.1265, 170.367, 327.406", \
            "19.6745, 26.0541, 36.6222, 55.7678, 93.169, 170.441, 327.489" \
          );
        }
      }
    }
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
  }
}
