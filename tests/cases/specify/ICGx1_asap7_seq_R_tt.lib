/* Copy of the library models/ICGx1_ASAP7_75t_R/asap7_seq_R_tt.lib of run release-ICGx1_ASAP7_75t_R-b9f77f6, kept for tests/test_specify_check.py so that its cases stay those of this library when the cell is released again */
library (asap7_seq_R_tt) {
  /* Written by wearsheet for run release-ICGx1_ASAP7_75t_R-b9f77f6. The tables come from wearsheet's own ngspice runs. */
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

  cell (ICGx1_ASAP7_75t_R) {
    area : 0.26244;
    clock_gating_integrated_cell : latch_posedge_precontrol;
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
      clock_gate_clock_pin : true;
      capacitance : 2.11076;
      rise_capacitance : 2.11072;
      fall_capacitance : 2.11076;
    }
    pin (ENA) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_enable_pin : true;
      capacitance : 0.422508;
      rise_capacitance : 0.421935;
      fall_capacitance : 0.422508;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!SE";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "35.8398, 36.3148, 38.2148, 43.4398, 54.3648, 71.9398, 95.6898", \
            "37.3398, 37.8148, 39.7148, 44.9398, 55.8648, 73.4398, 96.7148", \
            "39.7898, 40.7398, 42.6398, 47.8648, 58.7898, 76.3648, 99.6398", \
            "45.0898, 45.5648, 47.4648, 52.6898, 63.6148, 81.1898, 104.465", \
            "51.8148, 52.2898, 54.6648, 59.4148, 70.3398, 87.9148, 111.19", \
            "60.9148, 61.8648, 63.7648, 68.9898, 79.9148, 97.0148, 119.815", \
            "73.8148, 74.2898, 76.1898, 81.4148, 91.8648, 108.49, 131.29" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "33.3984, 31.9734, 31.0234, 29.5984, 28.6484, 28.6484, 29.5984", \
            "34.3984, 33.4484, 32.0234, 31.0734, 29.6484, 29.6484, 30.5984", \
            "36.8234, 35.8734, 34.9234, 33.4984, 32.5484, 32.5484, 33.4984", \
            "42.5734, 41.6234, 40.1984, 39.2484, 37.8234, 37.8234, 38.7734", \
            "51.6484, 50.6984, 49.2734, 47.8484, 46.4234, 46.4234, 47.3734", \
            "64.0484, 63.0984, 62.1484, 60.2484, 58.8234, 58.3484, 59.2984", \
            "81.6734, 80.7234, 79.2984, 77.8734, 75.4984, 74.5484, 75.0234" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "35.8398, 36.3148, 38.2148, 43.4398, 54.3648, 71.9398, 95.6898", \
            "37.3398, 37.8148, 39.7148, 44.9398, 55.8648, 73.4398, 96.7148", \
            "39.7898, 40.7398, 42.6398, 47.8648, 58.7898, 76.3648, 99.6398", \
            "45.0898, 45.5648, 47.4648, 52.6898, 63.6148, 81.1898, 104.465", \
            "51.8148, 52.2898, 54.6648, 59.4148, 70.3398, 87.9148, 111.19", \
            "60.9148, 61.8648, 63.7648, 68.9898, 79.9148, 97.0148, 119.815", \
            "73.8148, 74.2898, 76.1898, 81.4148, 91.8648, 108.49, 131.29" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "33.3984, 31.9734, 31.0234, 29.5984, 28.6484, 28.6484, 29.5984", \
            "34.3984, 33.4484, 32.0234, 31.0734, 29.6484, 29.6484, 30.5984", \
            "36.8234, 35.8734, 34.9234, 33.4984, 32.5484, 32.5484, 33.4984", \
            "42.5734, 41.6234, 40.1984, 39.2484, 37.8234, 37.8234, 38.7734", \
            "51.6484, 50.6984, 49.2734, 47.8484, 46.4234, 46.4234, 47.3734", \
            "64.0484, 63.0984, 62.1484, 60.2484, 58.8234, 58.3484, 59.2984", \
            "81.6734, 80.7234, 79.2984, 77.8734, 75.4984, 74.5484, 75.0234" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!SE";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-29.1016, -30.0516, -31.9516, -37.6516, -48.1016, -62.8266, -81.8266", \
            "-30.6016, -31.5516, -33.4516, -39.1516, -49.6016, -64.3266, -83.3266", \
            "-33.5266, -34.4766, -36.3766, -42.0766, -52.5266, -67.2516, -86.2516", \
            "-38.3516, -38.8266, -41.2016, -46.9016, -56.8766, -72.0766, -90.6016", \
            "-45.0766, -45.5516, -47.9266, -53.6266, -63.6016, -78.3266, -96.8516", \
            "-54.1766, -55.1266, -57.0266, -62.7266, -72.2266, -86.9516, -105.477", \
            "-66.6016, -67.0766, -69.4516, -74.6766, -84.1766, -98.9016, -116.952" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-22.2656, -21.7906, -21.7906, -20.8406, -19.8906, -19.4156, -17.9906", \
            "-23.5156, -23.0406, -22.5656, -21.6156, -21.1406, -20.1906, -19.2406", \
            "-26.1906, -25.7156, -25.2406, -24.2906, -23.8156, -22.8656, -21.9156", \
            "-31.7156, -31.2406, -30.7656, -29.8156, -29.3406, -28.3906, -27.4406", \
            "-40.5656, -40.0906, -39.6156, -38.6656, -37.7156, -36.7656, -35.8156", \
            "-52.7406, -51.7906, -51.3156, -50.3656, -48.9406, -48.4656, -47.5156", \
            "-69.1906, -68.7156, -67.7656, -66.3406, -64.9156, -64.4406, -63.4906" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-29.1016, -30.0516, -31.9516, -37.6516, -48.1016, -62.8266, -81.8266", \
            "-30.6016, -31.5516, -33.4516, -39.1516, -49.6016, -64.3266, -83.3266", \
            "-33.5266, -34.4766, -36.3766, -42.0766, -52.5266, -67.2516, -86.2516", \
            "-38.3516, -38.8266, -41.2016, -46.9016, -56.8766, -72.0766, -90.6016", \
            "-45.0766, -45.5516, -47.9266, -53.6266, -63.6016, -78.3266, -96.8516", \
            "-54.1766, -55.1266, -57.0266, -62.7266, -72.2266, -86.9516, -105.477", \
            "-66.6016, -67.0766, -69.4516, -74.6766, -84.1766, -98.9016, -116.952" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-22.2656, -21.7906, -21.7906, -20.8406, -19.8906, -19.4156, -17.9906", \
            "-23.5156, -23.0406, -22.5656, -21.6156, -21.1406, -20.1906, -19.2406", \
            "-26.1906, -25.7156, -25.2406, -24.2906, -23.8156, -22.8656, -21.9156", \
            "-31.7156, -31.2406, -30.7656, -29.8156, -29.3406, -28.3906, -27.4406", \
            "-40.5656, -40.0906, -39.6156, -38.6656, -37.7156, -36.7656, -35.8156", \
            "-52.7406, -51.7906, -51.3156, -50.3656, -48.9406, -48.4656, -47.5156", \
            "-69.1906, -68.7156, -67.7656, -66.3406, -64.9156, -64.4406, -63.4906" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_test_pin : true;
      capacitance : 0.414909;
      rise_capacitance : 0.41272;
      fall_capacitance : 0.414909;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!ENA";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "36.3281, 36.8031, 38.7031, 43.9281, 54.8531, 72.4281, 95.7031", \
            "37.8281, 38.3031, 40.2031, 45.4281, 56.3531, 73.9281, 97.2031", \
            "40.7531, 41.2281, 43.6031, 48.3531, 59.7531, 76.8531, 100.128", \
            "45.5781, 46.5281, 48.4281, 53.6531, 64.5781, 82.1531, 105.428", \
            "53.2531, 54.2031, 56.1031, 60.8531, 71.7781, 89.3531, 112.628", \
            "63.3031, 64.2531, 66.1531, 71.3781, 82.3031, 99.4031, 122.203", \
            "77.1531, 78.1031, 80.0031, 85.2281, 95.6781, 112.303, 135.578" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "33.8867, 32.4617, 31.5117, 30.0867, 29.1367, 29.1367, 30.0867", \
            "34.8867, 33.9367, 32.5117, 31.5617, 30.1367, 30.1367, 31.0867", \
            "37.3117, 36.3617, 34.9367, 33.9867, 32.5617, 32.5617, 33.5117", \
            "41.6367, 40.6867, 39.7367, 38.3117, 36.8867, 36.8867, 37.8367", \
            "48.8117, 47.8617, 46.9117, 45.4867, 44.0617, 44.0617, 45.0117", \
            "59.7867, 58.3617, 57.4117, 55.9867, 54.0867, 53.6117, 54.5617", \
            "75.0367, 74.0867, 72.6617, 70.7617, 68.8617, 67.9117, 68.8617" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "36.3281, 36.8031, 38.7031, 43.9281, 54.8531, 72.4281, 95.7031", \
            "37.8281, 38.3031, 40.2031, 45.4281, 56.3531, 73.9281, 97.2031", \
            "40.7531, 41.2281, 43.6031, 48.3531, 59.7531, 76.8531, 100.128", \
            "45.5781, 46.5281, 48.4281, 53.6531, 64.5781, 82.1531, 105.428", \
            "53.2531, 54.2031, 56.1031, 60.8531, 71.7781, 89.3531, 112.628", \
            "63.3031, 64.2531, 66.1531, 71.3781, 82.3031, 99.4031, 122.203", \
            "77.1531, 78.1031, 80.0031, 85.2281, 95.6781, 112.303, 135.578" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "33.8867, 32.4617, 31.5117, 30.0867, 29.1367, 29.1367, 30.0867", \
            "34.8867, 33.9367, 32.5117, 31.5617, 30.1367, 30.1367, 31.0867", \
            "37.3117, 36.3617, 34.9367, 33.9867, 32.5617, 32.5617, 33.5117", \
            "41.6367, 40.6867, 39.7367, 38.3117, 36.8867, 36.8867, 37.8367", \
            "48.8117, 47.8617, 46.9117, 45.4867, 44.0617, 44.0617, 45.0117", \
            "59.7867, 58.3617, 57.4117, 55.9867, 54.0867, 53.6117, 54.5617", \
            "75.0367, 74.0867, 72.6617, 70.7617, 68.8617, 67.9117, 68.8617" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!ENA";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-29.5898, -30.5398, -32.4398, -38.1398, -48.5898, -63.3148, -82.3148", \
            "-31.0898, -32.0398, -33.9398, -39.6398, -50.0898, -64.8148, -83.8148", \
            "-34.0148, -34.9648, -37.3398, -42.5648, -53.0148, -67.7398, -86.7398", \
            "-39.3148, -39.7898, -42.1648, -47.8648, -57.8398, -72.5648, -91.5648", \
            "-46.5148, -47.4648, -49.3648, -55.0648, -65.0398, -79.7648, -98.2898", \
            "-56.5648, -57.5148, -59.4148, -65.1148, -74.6148, -89.8148, -107.865", \
            "-69.9398, -70.8898, -73.2648, -78.4898, -87.9898, -102.715, -120.765" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-22.7539, -22.2789, -21.8039, -21.3289, -20.3789, -19.4289, -18.4789", \
            "-24.0039, -23.5289, -23.0539, -22.1039, -21.6289, -20.6789, -19.7289", \
            "-26.2039, -25.7289, -25.2539, -24.3039, -23.8289, -22.8789, -21.9289", \
            "-30.7789, -30.3039, -29.8289, -28.8789, -27.9289, -27.4539, -26.5039", \
            "-37.7289, -37.2539, -36.7789, -35.8289, -34.8789, -34.4039, -33.4539", \
            "-48.0039, -47.5289, -46.5789, -45.6289, -44.6789, -43.7289, -42.7789", \
            "-62.5539, -62.0789, -61.6039, -60.1789, -58.7539, -57.8039, -57.3289" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-29.5898, -30.5398, -32.4398, -38.1398, -48.5898, -63.3148, -82.3148", \
            "-31.0898, -32.0398, -33.9398, -39.6398, -50.0898, -64.8148, -83.8148", \
            "-34.0148, -34.9648, -37.3398, -42.5648, -53.0148, -67.7398, -86.7398", \
            "-39.3148, -39.7898, -42.1648, -47.8648, -57.8398, -72.5648, -91.5648", \
            "-46.5148, -47.4648, -49.3648, -55.0648, -65.0398, -79.7648, -98.2898", \
            "-56.5648, -57.5148, -59.4148, -65.1148, -74.6148, -89.8148, -107.865", \
            "-69.9398, -70.8898, -73.2648, -78.4898, -87.9898, -102.715, -120.765" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-22.7539, -22.2789, -21.8039, -21.3289, -20.3789, -19.4289, -18.4789", \
            "-24.0039, -23.5289, -23.0539, -22.1039, -21.6289, -20.6789, -19.7289", \
            "-26.2039, -25.7289, -25.2539, -24.3039, -23.8289, -22.8789, -21.9289", \
            "-30.7789, -30.3039, -29.8289, -28.8789, -27.9289, -27.4539, -26.5039", \
            "-37.7289, -37.2539, -36.7789, -35.8289, -34.8789, -34.4039, -33.4539", \
            "-48.0039, -47.5289, -46.5789, -45.6289, -44.6789, -43.7289, -42.7789", \
            "-62.5539, -62.0789, -61.6039, -60.1789, -58.7539, -57.8039, -57.3289" \
          );
        }
      }
    }
    pin (GCLK) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      state_function : "CLK & IQ";
      clock_gate_out_pin : true;
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_type : combinational_rise;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.2458, 16.4098, 22.4304, 34.2644, 57.5742, 104.166, 197.409", \
            "14.5728, 17.7545, 23.8073, 35.6167, 58.9979, 105.582, 198.833", \
            "17.1585, 20.3578, 26.4192, 38.2154, 61.6612, 108.272, 201.499", \
            "20.5524, 23.906, 30.1155, 41.9913, 65.4012, 112.077, 205.314", \
            "25.1903, 28.5005, 34.7102, 46.7753, 70.3512, 117.07, 210.329", \
            "31.3531, 34.7319, 40.8997, 52.9215, 76.6036, 123.518, 216.784", \
            "38.9814, 42.6646, 48.9477, 60.92, 84.5748, 131.476, 225.079" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.1148, 16.2791, 28.9282, 54.4458, 105.278, 207.216, 411.195", \
            "10.0285, 16.3325, 29.122, 54.7899, 105.244, 207.224, 411.192", \
            "10.3481, 16.4658, 29.0208, 54.8087, 105.397, 207.275, 411.172", \
            "10.8705, 17.0283, 29.5168, 54.6985, 105.5, 207.264, 411.18", \
            "11.419, 17.3419, 29.9162, 55.3538, 106.007, 207.591, 411.207", \
            "12.8048, 18.3404, 30.5581, 55.7018, 106.054, 207.953, 411.607", \
            "15.4981, 20.6803, 31.7927, 56.5945, 106.385, 208.3, 411.972" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : combinational_fall;
        timing_sense : positive_unate;
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.7077, 15.3893, 20.4358, 30.3177, 49.9887, 88.5879, 163.703", \
            "14.1206, 16.8032, 21.8802, 31.7824, 51.4485, 90.1131, 165.372", \
            "17.03, 19.7268, 24.8287, 34.7618, 54.4681, 93.2274, 168.718", \
            "21.4917, 24.3245, 29.5068, 39.4288, 59.1273, 98.1179, 174.045", \
            "27.692, 30.6272, 35.9073, 46.0303, 65.7989, 104.919, 181.579", \
            "36.3123, 39.4725, 44.8962, 54.9772, 74.8839, 114.239, 191.868", \
            "48.3989, 51.9908, 57.7597, 67.9876, 87.844, 127.227, 205.774" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.92697, 12.8086, 22.6369, 42.4359, 82.5008, 162.133, 321.48", \
            "7.9469, 12.8104, 22.624, 42.4251, 82.4963, 162.138, 321.487", \
            "8.08814, 12.8841, 22.6632, 42.4317, 82.5082, 161.934, 321.455", \
            "8.82414, 13.4968, 23.1072, 42.704, 82.4015, 162.072, 321.397", \
            "9.80562, 14.3326, 23.821, 43.18, 82.8828, 162.264, 321.482", \
            "11.5213, 15.8452, 24.8925, 43.8655, 83.1818, 162.656, 321.736", \
            "14.0729, 18.3741, 26.9291, 45.2948, 84.0401, 162.908, 322.144" \
          );
        }
      }
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    statetable ("CLK ENA SE", "IQ") {
      table : "L L L : - : L, \
               L L H : - : H, \
               L H L : - : H, \
               L H H : - : H, \
               H - - : - : N";
    }
  }
}
