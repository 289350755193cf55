// =============================================================================
// activity_tb.sv   Converting frames for the logic's switching activity
// =============================================================================

`timescale 1ns / 1ps

module activity_tb;

  localparam real PERIOD = 31.25;
  localparam int  FRAME  = 16;

  logic       clk = 1'b0;
  logic       pd = 1'b0;
  logic       cmp1 = 1'b0;
  logic       cmp2 = 1'b0;
  logic       sample1, tops1, hold1, ck1, hold_a, rst_a, refresh, amp;
  logic       park2, tops2, sample2, set2, ck2, valid;
  logic [4:0] up1, dn1, dn2p, dn2n;
  logic [9:0] code;

  integer frames, seed, trace;
  string  trace_name, vcd_name;

  kudova_ctrl dut (
      .clk, .pd, .cmp1, .cmp2,
      .sample1, .tops1, .hold1, .up1, .dn1, .ck1,
      .hold_a, .rst_a, .refresh, .amp,
      .park2, .tops2, .sample2, .set2, .dn2p, .dn2n, .ck2,
      .code, .valid
  );

  always #(PERIOD / 2) clk = ~clk;

  // Random decisions, each settled a few ns into the high phase
  always @(posedge clk) begin
    #3.0;
    cmp1 <= $random(seed);
    cmp2 <= $random(seed);
  end

  // Outputs just before every edge, for the comparison with the RTL
  always @(clk) begin
    #(PERIOD / 2 - 1.0);
    $fdisplay(trace, "%0t %b", $time,
              {sample1, tops1, hold1, up1, dn1, ck1, hold_a, rst_a, refresh, amp,
               park2, tops2, sample2, set2, dn2p, dn2n, ck2, code, valid});
  end

  initial begin
    if (!$value$plusargs("trace=%s", trace_name)) $fatal(1, "no +trace= file");
    if (!$value$plusargs("frames=%d", frames)) $fatal(1, "no +frames= count");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed= value");
    trace = $fopen(trace_name, "w");

    // The power analysis divides toggles by the time from zero, so the dump
    // starts there and covers the short reset too.
    if ($value$plusargs("vcd=%s", vcd_name)) begin
      $dumpfile(vcd_name);
      $dumpvars(2, dut);
    end

    // PD rises once so that the RTL sees a reset edge, and falls between
    // clock edges as it does from outside
    #1.0 pd = 1'b1;
    #(2.3 * PERIOD) pd = 1'b0;

    #(frames * FRAME * PERIOD);
    $fclose(trace);
    $finish;
  end

endmodule
