// =============================================================================
// kudova_ctrl.sv   SAR sequencer, registers and code correction
// =============================================================================

module kudova_ctrl (
    input  logic       clk,
    input  logic       pd,
    input  logic       cmp1,
    input  logic       cmp2,

    output logic       sample1,
    output logic       tops1,
    output logic       hold1,
    output logic [4:0] up1,
    output logic [4:0] dn1,
    output logic       ck1,

    output logic       hold_a,
    output logic       rst_a,
    output logic       refresh,
    output logic       amp,

    output logic       park2,
    output logic       tops2,
    output logic       sample2,
    output logic       set2,
    output logic [4:0] dn2p,
    output logic [4:0] dn2n,
    output logic       ck2,

    output logic [9:0] code,
    output logic       valid
);

  // ---------------------------------------------------------------------------
  // Reset release and cycle count
  // ---------------------------------------------------------------------------

  // PD is asynchronous. The sequencer starts on the second rising edge after
  // PD falls, and that edge is 0r of the first frame.
  logic [1:0] wake;
  logic [3:0] cycle;
  logic [1:0] frames;

  logic       running_next;
  logic [3:0] cycle_next;

  assign running_next = wake[0];
  assign cycle_next   = wake[1] ? cycle + 4'd1 : 4'd0;

  // ---------------------------------------------------------------------------
  // Rising-edge registers
  // ---------------------------------------------------------------------------

  logic       sample1_rise, hold1_rise, rst_rise, tops2_rise, set2_rise;
  logic       amp_rise, park2_rise, sample2_rise, switch1_rise, switch2_rise;
  logic [4:0] d1, d1_previous;
  logic [5:0] d2;
  logic signed [11:0] sum;

  always_comb begin
    sum = $signed({2'b00, d1_previous, 5'b00000}) + $signed({6'b000000, d2}) - 12'sd16;
  end

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      wake         <= 2'b00;
      cycle        <= 4'd0;
      frames       <= 2'd0;
      sample1_rise <= 1'b0;
      hold1_rise   <= 1'b1;
      rst_rise     <= 1'b1;
      tops2_rise   <= 1'b1;
      set2_rise    <= 1'b0;
      amp_rise     <= 1'b0;
      park2_rise   <= 1'b1;
      sample2_rise <= 1'b0;
      switch1_rise <= 1'b0;
      switch2_rise <= 1'b0;
      d1_previous  <= 5'd0;
      code         <= 10'd0;
      valid        <= 1'b0;
    end else begin
      wake  <= {wake[0], 1'b1};
      cycle <= cycle_next;

      if (running_next) begin
        sample1_rise <= cycle_next <= 4'd2;
        hold1_rise   <= cycle_next != 4'd0;
        rst_rise     <= cycle_next <= 4'd8;
        tops2_rise   <= cycle_next >= 4'd7;
        set2_rise    <= cycle_next <= 4'd6;
        amp_rise     <= cycle_next >= 4'd9;
        park2_rise   <= cycle_next == 4'd7 || cycle_next == 4'd8;
        sample2_rise <= cycle_next >= 4'd9;
        switch1_rise <= cycle_next != 4'd0;
        switch2_rise <= cycle_next <= 4'd6;
      end

      // Stage 1 finished at 8n, so its code moves on at 0r.
      if (wake[1] && cycle_next == 4'd0) begin
        d1_previous <= d1;
        if (frames != 2'd3) frames <= frames + 2'd1;
      end

      valid <= 1'b0;
      if (wake[1] && cycle_next == 4'd8) begin
        if (sum < 0) code <= 10'd0;
        else if (sum > 1023) code <= 10'd1023;
        else code <= sum[9:0];
        valid <= frames >= 2'd2;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Falling-edge registers
  // ---------------------------------------------------------------------------

  logic       running;
  logic       sample1_fall, tops1_fall, hold1_fall, hold_a_fall, rst_fall;
  logic       tops2_fall, set2_fall, ck1_enable, ck2_enable, refresh_enable;
  logic [4:0] switched1, switched2, side2;

  logic [2:0] bit1, bit2, group2;

  assign running = wake[1];
  assign bit1    = 3'(4'd8 - cycle);
  assign bit2    = 3'(4'd6 - cycle);
  assign group2  = 3'(4'd5 - cycle);

  always_ff @(negedge clk or posedge pd) begin
    if (pd) begin
      sample1_fall   <= 1'b0;
      tops1_fall     <= 1'b1;
      hold1_fall     <= 1'b1;
      hold_a_fall    <= 1'b1;
      rst_fall       <= 1'b1;
      tops2_fall     <= 1'b1;
      set2_fall      <= 1'b0;
      ck1_enable     <= 1'b0;
      ck2_enable     <= 1'b0;
      refresh_enable <= 1'b0;
      switched1      <= 5'd0;
      switched2      <= 5'd0;
      side2          <= 5'd0;
      d1             <= 5'd0;
      d2             <= 6'd0;
    end else if (running) begin
      sample1_fall   <= cycle <= 4'd2;
      tops1_fall     <= cycle <= 4'd1;
      hold1_fall     <= cycle >= 4'd3;
      hold_a_fall    <= cycle <= 4'd7;
      rst_fall       <= cycle <= 4'd8;
      tops2_fall     <= cycle >= 4'd6 && cycle <= 4'd14;
      set2_fall      <= cycle <= 4'd6;
      ck1_enable     <= cycle >= 4'd3 && cycle <= 4'd7;
      ck2_enable     <= cycle <= 4'd5;
      refresh_enable <= cycle <= 4'd7;

      // Stage 1: decisions at 4n..8n, group 16 first
      if (cycle == 4'd0) switched1 <= 5'd0;
      if (cycle >= 4'd4 && cycle <= 4'd8) begin
        d1[bit1]        <= cmp1;
        switched1[bit1] <= 1'b1;
      end

      // Stage 2: decisions at 1n..6n, steps at 1n..5n
      if (cycle == 4'd7) switched2 <= 5'd0;
      if (cycle >= 4'd1 && cycle <= 4'd6) d2[bit2] <= cmp2;
      if (cycle >= 4'd1 && cycle <= 4'd5) begin
        switched2[group2] <= 1'b1;
        side2[group2]     <= cmp2;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------

  // Each two-edge output is the AND of a rising-edge and a falling-edge
  // register, of which only one changes at a time.
  assign sample1 = sample1_rise & sample1_fall;
  assign tops1   = tops1_fall;
  assign hold1   = hold1_rise & hold1_fall;
  assign up1     = switched1 & d1 & {5{switch1_rise}};
  assign dn1     = switched1 & ~d1 & {5{switch1_rise}};
  assign ck1     = clk & ck1_enable;

  assign hold_a  = hold_a_fall;
  assign rst_a   = rst_rise & rst_fall;
  assign refresh = clk & refresh_enable;
  assign amp     = amp_rise;

  assign park2   = park2_rise;
  assign tops2   = tops2_rise & tops2_fall;
  assign sample2 = sample2_rise;
  assign set2    = set2_rise & set2_fall;
  assign dn2p    = switched2 & ~side2 & {5{switch2_rise}};
  assign dn2n    = switched2 & side2 & {5{switch2_rise}};
  assign ck2     = clk & ck2_enable;

endmodule
