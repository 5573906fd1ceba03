// Include of tests/cases/specify/asap7_seq_R_tt_rd_worst_1e8_no_setup.lib, whose library holds no setup, with checks_setup 0 and the setup value setup_D_CLK_rise kept, written by hand for tests/test_specify_check.py
`define DFFHQNx1_ASAP7_75t_R_limits "asap7_seq_R_tt_rd_worst_1e8"
`define DFFHQNx1_ASAP7_75t_R_checks_setup 0
`define DFFHQNx1_ASAP7_75t_R_checks_hold 1
`define DFFHQNx1_ASAP7_75t_R_setup_D_CLK_rise 9.43931
`define DFFHQNx1_ASAP7_75t_R_hold_D_CLK_rise -2.68228
`define DFFHQNx1_ASAP7_75t_R_hold_D_CLK_fall 11.083
