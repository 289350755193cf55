// =============================================================================
// ctrl_reset.sv   Unknown outputs of kudova_ctrl after PD
// =============================================================================

`timescale 1ps / 1ps

module ctrl_reset;

  localparam int PERIOD = 31250;
  localparam int HALF   = PERIOD / 2;
  localparam int FRAME  = 16 * PERIOD;
  localparam int READ   = 100;

  logic       clk  = 1'b0;
  logic       pd   = 1'b0;
  logic       cmp1 = 1'b0;
  logic       cmp2 = 1'b0;

  logic       sample1, tops1, hold1, ck1, hold_a, rst_a, refresh, amp;
  logic       park2, tops2, sample2, set2, ck2, valid;
  logic [4:0] up1, dn1, dn2p, dn2n;
  logic [9:0] code;

  kudova_ctrl dut (.*);

  always #(HALF) clk = ~clk;

  // Fixed-seed decisions, set after each rising edge
  integer seed = 20250;

  always @(posedge clk) #(2000) {cmp1, cmp2} = $random(seed);

  // ---------------------------------------------------------------------------
  // Count
  // ---------------------------------------------------------------------------

  wire [43:0] outputs = {sample1, tops1, hold1, up1, dn1, ck1, hold_a, rst_a, refresh, amp,
                         park2, tops2, sample2, set2, dn2p, dn2n, ck2, code, valid};

  bit     armed   = 1'b0;
  integer unknown = 0;
  integer samples = 0;

  always @(posedge pd) armed = 1'b1;

  always @(clk) begin
    if (armed) begin
      #(READ);
      samples = samples + 1;
      for (int index = 0; index < 44; index++)
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown = unknown + 1;
    end
  end

  // ---------------------------------------------------------------------------
  // PD sequence
  // ---------------------------------------------------------------------------
  // The logic starts unknown with the clock running, is put in PD in a low
  // phase, wakes in a high phase and gets a second pulse during amplification.

  initial begin
    #(3 * PERIOD + 7000) pd = 1'b1;
    #(4 * PERIOD + 16000) pd = 1'b0;
    #(12 * FRAME + 11 * PERIOD) pd = 1'b1;
    #(2 * PERIOD + 9000) pd = 1'b0;
    #(8 * FRAME);
    $display("unknown_outputs %0d samples %0d", unknown, samples);
    $finish;
  end

endmodule
