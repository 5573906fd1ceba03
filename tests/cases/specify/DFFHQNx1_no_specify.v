// DFFHQNx1 model of models/asap7_seq_R_tt.lib with no specify block, written by hand for tests/test_specify_check.py
`timescale 1ps / 1ps

// fresh limits
`ifndef DFFHQNx1_ASAP7_75t_R_limits
`define DFFHQNx1_ASAP7_75t_R_limits "asap7_seq_R_tt"
`endif
`ifndef DFFHQNx1_ASAP7_75t_R_checks_setup
`define DFFHQNx1_ASAP7_75t_R_checks_setup 1
`endif
`ifndef DFFHQNx1_ASAP7_75t_R_checks_hold
`define DFFHQNx1_ASAP7_75t_R_checks_hold 1
`endif
`ifndef DFFHQNx1_ASAP7_75t_R_setup_D_CLK_rise
`define DFFHQNx1_ASAP7_75t_R_setup_D_CLK_rise 10.043
`endif
`ifndef DFFHQNx1_ASAP7_75t_R_setup_D_CLK_fall
`define DFFHQNx1_ASAP7_75t_R_setup_D_CLK_fall 0.765625
`endif
`ifndef DFFHQNx1_ASAP7_75t_R_hold_D_CLK_rise
`define DFFHQNx1_ASAP7_75t_R_hold_D_CLK_rise -4.26953
`endif
`ifndef DFFHQNx1_ASAP7_75t_R_hold_D_CLK_fall
`define DFFHQNx1_ASAP7_75t_R_hold_D_CLK_fall 11.8203
`endif

module DFFHQNx1_ASAP7_75t_R (QN, CLK, D);
  output QN;
  input CLK, D;

endmodule
