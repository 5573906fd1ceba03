// Icarus bench of the model DFFHQNx1_ASAP7_75t_R for tests/flow/test_icarus.py. Compile a library's include,
// the model and this bench together with -gspecify, and run it with +lead=PS, the time by which D falls before
// the last clock edge.
`timescale 1ps/1fs

module flip_flop_bench;
  reg CLK = 1'b0;
  reg D = 1'b0;
  wire QN;
  real lead;

  DFFHQNx1_ASAP7_75t_R dut (.CLK(CLK), .D(D), .QN(QN));

  // print each edge
  always @(posedge CLK)
    $display("CLK rise at %0.6f", $realtime);
  always @(D)
    $display("D %b at %0.6f", D, $realtime);
  always @(QN)
    $display("QN %b at %0.6f", QN, $realtime);

  initial begin
    if (!$value$plusargs("lead=%f", lead)) begin
      $display("no +lead given");
      $finish;
    end
    $display("limits %s checks_setup %0d checks_hold %0d setup_D_CLK_fall %0.6f", dut.limits, dut.checks_setup,
             dut.checks_hold, dut.setup_D_CLK_fall);

    // store a 0, then a 1 and a 0 with D long before the clock, so that QN falls and rises
    #1000 CLK = 1'b1;
    #500 CLK = 1'b0;
    #500 D = 1'b1;
    #1000 CLK = 1'b1;
    #500 CLK = 1'b0;
    #500 D = 1'b0;
    #1000 CLK = 1'b1;
    #500 CLK = 1'b0;

    // store a 1, then let D fall lead before the clock
    #500 D = 1'b1;
    #1000 CLK = 1'b1;
    #500 CLK = 1'b0;
    #(1500 - lead) D = 1'b0;
    #(lead) CLK = 1'b1;
    #500 $display("QN settled %b at %0.6f", QN, $realtime);
    $finish;
  end
endmodule
