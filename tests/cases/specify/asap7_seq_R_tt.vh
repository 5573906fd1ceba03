// Correct include of models/asap7_seq_R_tt.lib at the stated point, written by hand for tests/test_specify_check.py
`define DFFHQNx1_ASAP7_75t_R_limits "asap7_seq_R_tt"
`define DFFHQNx1_ASAP7_75t_R_checks_setup 1
`define DFFHQNx1_ASAP7_75t_R_checks_hold 1
`define DFFHQNx1_ASAP7_75t_R_setup_D_CLK_rise 10.043
`define DFFHQNx1_ASAP7_75t_R_setup_D_CLK_fall 0.765625
`define DFFHQNx1_ASAP7_75t_R_hold_D_CLK_rise -4.26953
`define DFFHQNx1_ASAP7_75t_R_hold_D_CLK_fall 11.8203
