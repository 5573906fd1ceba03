// SDFHx1 model of models/SDFHx1_ASAP7_75t_R/asap7_seq_R_tt.lib that also carries tsetup_SE_CLK_fall, the group without a when at the greater value of the conditions, written by hand for tests/test_specify_check.py
`timescale 1ps / 1ps

// fresh limits
`ifndef SDFHx1_ASAP7_75t_R_limits
`define SDFHx1_ASAP7_75t_R_limits "asap7_seq_R_tt"
`endif
`ifndef SDFHx1_ASAP7_75t_R_checks_setup
`define SDFHx1_ASAP7_75t_R_checks_setup 1
`endif
`ifndef SDFHx1_ASAP7_75t_R_checks_hold
`define SDFHx1_ASAP7_75t_R_checks_hold 1
`endif
`ifndef SDFHx1_ASAP7_75t_R_setup_D_CLK_rise_d_si_low
`define SDFHx1_ASAP7_75t_R_setup_D_CLK_rise_d_si_low 20.843
`endif
`ifndef SDFHx1_ASAP7_75t_R_setup_D_CLK_fall_d_si_low
`define SDFHx1_ASAP7_75t_R_setup_D_CLK_fall_d_si_low 9.64922
`endif
`ifndef SDFHx1_ASAP7_75t_R_setup_D_CLK_rise_d_si_high
`define SDFHx1_ASAP7_75t_R_setup_D_CLK_rise_d_si_high 20.843
`endif
`ifndef SDFHx1_ASAP7_75t_R_setup_D_CLK_fall_d_si_high
`define SDFHx1_ASAP7_75t_R_setup_D_CLK_fall_d_si_high 15.0086
`endif
`ifndef SDFHx1_ASAP7_75t_R_hold_D_CLK_rise_d_si_low
`define SDFHx1_ASAP7_75t_R_hold_D_CLK_rise_d_si_low -12.6
`endif
`ifndef SDFHx1_ASAP7_75t_R_hold_D_CLK_fall_d_si_low
`define SDFHx1_ASAP7_75t_R_hold_D_CLK_fall_d_si_low 3.925
`endif
`ifndef SDFHx1_ASAP7_75t_R_hold_D_CLK_rise_d_si_high
`define SDFHx1_ASAP7_75t_R_hold_D_CLK_rise_d_si_high -12.6367
`endif
`ifndef SDFHx1_ASAP7_75t_R_hold_D_CLK_fall_d_si_high
`define SDFHx1_ASAP7_75t_R_hold_D_CLK_fall_d_si_high 3.43672
`endif
`ifndef SDFHx1_ASAP7_75t_R_setup_SE_CLK_rise_se_d_high
`define SDFHx1_ASAP7_75t_R_setup_SE_CLK_rise_se_d_high 28.1539
`endif
`ifndef SDFHx1_ASAP7_75t_R_setup_SE_CLK_fall_se_d_high
`define SDFHx1_ASAP7_75t_R_setup_SE_CLK_fall_se_d_high 37.468
`endif
`ifndef SDFHx1_ASAP7_75t_R_setup_SE_CLK_rise_se_si_high
`define SDFHx1_ASAP7_75t_R_setup_SE_CLK_rise_se_si_high 15.9484
`endif
`ifndef SDFHx1_ASAP7_75t_R_setup_SE_CLK_fall_se_si_high
`define SDFHx1_ASAP7_75t_R_setup_SE_CLK_fall_se_si_high 10.1125
`endif
`ifndef SDFHx1_ASAP7_75t_R_hold_SE_CLK_rise_se_d_high
`define SDFHx1_ASAP7_75t_R_hold_SE_CLK_rise_se_d_high -8.70703
`endif
`ifndef SDFHx1_ASAP7_75t_R_hold_SE_CLK_fall_se_d_high
`define SDFHx1_ASAP7_75t_R_hold_SE_CLK_fall_se_d_high -29.2117
`endif
`ifndef SDFHx1_ASAP7_75t_R_hold_SE_CLK_rise_se_si_high
`define SDFHx1_ASAP7_75t_R_hold_SE_CLK_rise_se_si_high -8.70703
`endif
`ifndef SDFHx1_ASAP7_75t_R_hold_SE_CLK_fall_se_si_high
`define SDFHx1_ASAP7_75t_R_hold_SE_CLK_fall_se_si_high 6.83125
`endif
`ifndef SDFHx1_ASAP7_75t_R_setup_SI_CLK_rise_si_d_low
`define SDFHx1_ASAP7_75t_R_setup_SI_CLK_rise_si_d_low 15.9602
`endif
`ifndef SDFHx1_ASAP7_75t_R_setup_SI_CLK_fall_si_d_low
`define SDFHx1_ASAP7_75t_R_setup_SI_CLK_fall_si_d_low 6.71953
`endif
`ifndef SDFHx1_ASAP7_75t_R_setup_SI_CLK_rise_si_d_high
`define SDFHx1_ASAP7_75t_R_setup_SI_CLK_rise_si_d_high 17.425
`endif
`ifndef SDFHx1_ASAP7_75t_R_setup_SI_CLK_fall_si_d_high
`define SDFHx1_ASAP7_75t_R_setup_SI_CLK_fall_si_d_high 13.0555
`endif
`ifndef SDFHx1_ASAP7_75t_R_hold_SI_CLK_rise_si_d_low
`define SDFHx1_ASAP7_75t_R_hold_SI_CLK_rise_si_d_low -9.16875
`endif
`ifndef SDFHx1_ASAP7_75t_R_hold_SI_CLK_fall_si_d_low
`define SDFHx1_ASAP7_75t_R_hold_SI_CLK_fall_si_d_low 6.34141
`endif
`ifndef SDFHx1_ASAP7_75t_R_hold_SI_CLK_rise_si_d_high
`define SDFHx1_ASAP7_75t_R_hold_SI_CLK_rise_si_d_high -10.1586
`endif
`ifndef SDFHx1_ASAP7_75t_R_hold_SI_CLK_fall_si_d_high
`define SDFHx1_ASAP7_75t_R_hold_SI_CLK_fall_si_d_high 4.46328
`endif

module SDFHx1_ASAP7_75t_R (QN, CLK, D, SE, SI);
  output QN;
  input CLK, D, SE, SI;

  specify
    specparam tsetup_D_CLK_rise_d_si_low = 20.843;
    specparam tsetup_D_CLK_fall_d_si_low = 9.64922;
    specparam tsetup_D_CLK_rise_d_si_high = 20.843;
    specparam tsetup_D_CLK_fall_d_si_high = 15.0086;
    specparam thold_D_CLK_rise_d_si_low = -12.6;
    specparam thold_D_CLK_fall_d_si_low = 3.925;
    specparam thold_D_CLK_rise_d_si_high = -12.6367;
    specparam thold_D_CLK_fall_d_si_high = 3.43672;
    specparam tsetup_SE_CLK_rise_se_d_high = 28.1539;
    specparam tsetup_SE_CLK_fall_se_d_high = 37.468;
    specparam tsetup_SE_CLK_fall = 37.468;
    specparam tsetup_SE_CLK_rise_se_si_high = 15.9484;
    specparam tsetup_SE_CLK_fall_se_si_high = 10.1125;
    specparam thold_SE_CLK_rise_se_d_high = -8.70703;
    specparam thold_SE_CLK_fall_se_d_high = -29.2117;
    specparam thold_SE_CLK_rise_se_si_high = -8.70703;
    specparam thold_SE_CLK_fall_se_si_high = 6.83125;
    specparam tsetup_SI_CLK_rise_si_d_low = 15.9602;
    specparam tsetup_SI_CLK_fall_si_d_low = 6.71953;
    specparam tsetup_SI_CLK_rise_si_d_high = 17.425;
    specparam tsetup_SI_CLK_fall_si_d_high = 13.0555;
    specparam thold_SI_CLK_rise_si_d_low = -9.16875;
    specparam thold_SI_CLK_fall_si_d_low = 6.34141;
    specparam thold_SI_CLK_rise_si_d_high = -10.1586;
    specparam thold_SI_CLK_fall_si_d_high = 4.46328;
    specparam tpd_CLK_QN_rise = 68.368;
    specparam tpd_CLK_QN_fall = 68.8576;
  endspecify
endmodule
