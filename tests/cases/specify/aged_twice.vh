// Aged include of models/asap7_seq_R_tt_rd_worst_1e8.lib that defines hold_D_CLK_rise twice, at the right value both times, written by hand for tests/test_specify_check.py
`define DFFHQNx1_ASAP7_75t_R_limits "asap7_seq_R_tt_rd_worst_1e8"
`define DFFHQNx1_ASAP7_75t_R_checks_setup 1
`define DFFHQNx1_ASAP7_75t_R_checks_hold 1
`define DFFHQNx1_ASAP7_75t_R_setup_D_CLK_rise 9.43931
`define DFFHQNx1_ASAP7_75t_R_setup_D_CLK_fall 2.47167
`define DFFHQNx1_ASAP7_75t_R_hold_D_CLK_rise -2.68228
`define DFFHQNx1_ASAP7_75t_R_hold_D_CLK_rise -2.68228
`define DFFHQNx1_ASAP7_75t_R_hold_D_CLK_fall 11.083
