// Correct model of DFFHQNx3_ASAP7_75t_R from models/DFFHQNx3_ASAP7_75t_R/asap7_seq_R_tt.lib, its delays at the stated load of 5.76 fF that its load_factor of 2 gives, written by hand for tests/test_specify_check.py
`timescale 1ps / 1ps

// fresh limits
`ifndef DFFHQNx3_ASAP7_75t_R_limits
`define DFFHQNx3_ASAP7_75t_R_limits "asap7_seq_R_tt"
`endif
`ifndef DFFHQNx3_ASAP7_75t_R_checks_setup
`define DFFHQNx3_ASAP7_75t_R_checks_setup 1
`endif
`ifndef DFFHQNx3_ASAP7_75t_R_checks_hold
`define DFFHQNx3_ASAP7_75t_R_checks_hold 1
`endif
`ifndef DFFHQNx3_ASAP7_75t_R_setup_D_CLK_rise
`define DFFHQNx3_ASAP7_75t_R_setup_D_CLK_rise 10.0609
`endif
`ifndef DFFHQNx3_ASAP7_75t_R_setup_D_CLK_fall
`define DFFHQNx3_ASAP7_75t_R_setup_D_CLK_fall 0.810156
`endif
`ifndef DFFHQNx3_ASAP7_75t_R_hold_D_CLK_rise
`define DFFHQNx3_ASAP7_75t_R_hold_D_CLK_rise -3.81094
`endif
`ifndef DFFHQNx3_ASAP7_75t_R_hold_D_CLK_fall
`define DFFHQNx3_ASAP7_75t_R_hold_D_CLK_fall 12.7141
`endif

module DFFHQNx3_ASAP7_75t_R (QN, CLK, D);
  output QN;
  input CLK, D;

  specify
    specparam tpd_CLK_QN_rise = 79.8327;
    specparam tpd_CLK_QN_fall = 88.1055;
    specparam tsetup_D_CLK_rise = 10.0609;
    specparam tsetup_D_CLK_fall = 0.810156;
    specparam thold_D_CLK_rise = -3.81094;
    specparam thold_D_CLK_fall = 12.7141;
  endspecify
endmodule
