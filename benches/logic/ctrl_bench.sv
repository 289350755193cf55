// =============================================================================
// ctrl_bench.sv   Self-checking bench of kudova_ctrl
// =============================================================================

`timescale 1ps / 1ps

module ctrl_bench;

  localparam int PERIOD = 31250;
  localparam int HALF   = PERIOD / 2;
  localparam int DECIDE = 2000;
  localparam int READ   = 12500;
  localparam int PAIRS  = 2048;
  localparam int SHOWN  = 12;

  // ---------------------------------------------------------------------------
  // Device and clock
  // ---------------------------------------------------------------------------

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

  // ---------------------------------------------------------------------------
  // Reference schedule
  // ---------------------------------------------------------------------------
  // A frame is 32 half periods: 2k is the phase after kr, 2k + 1 after kn.

  typedef enum int {
    SAMPLE1, TOPS1, HOLD1, CK1, HOLD_A, RST_A, REFRESH, AMP,
    PARK2, TOPS2, SAMPLE2, SET2, CK2, CONTROLS
  } control_t;

  function automatic int rise(int k);
    return 2 * k;
  endfunction

  function automatic int fall(int k);
    return 2 * k + 1;
  endfunction

  // High from half period `on` up to `off`, across the frame's end when off <= on
  function automatic bit [31:0] span(int on, int off);
    bit [31:0] mask = '0;
    for (int half = on; half != off; half = (half + 1) % 32) mask[half] = 1'b1;
    return mask;
  endfunction

  // CLK high phase of cycles first to last
  function automatic bit [31:0] high_phases(int first, int last);
    bit [31:0] mask = '0;
    for (int k = first; k <= last; k++) mask[rise(k)] = 1'b1;
    return mask;
  endfunction

  bit [31:0] schedule [CONTROLS];
  bit        parked   [CONTROLS];
  int        settled  [CONTROLS];

  // Timing of "Kudova architecture", section 4. Where it gives no edge,
  // stage 1 keeps its switch words and its hold through amplification and
  // lets go at 0r, and stage 2's top-plate switch closes with the park at 7r,
  // where the set and the steps are released. REFRESH takes the CLK high
  // phases that lie wholly inside the amplifier's reset.
  initial begin
    schedule[SAMPLE1] = span(fall(0), rise(3));
    schedule[TOPS1]   = span(fall(0), fall(2));
    schedule[HOLD1]   = span(fall(3), rise(0));
    schedule[CK1]     = high_phases(4, 8);
    schedule[HOLD_A]  = span(fall(0), fall(8));
    schedule[RST_A]   = span(fall(0), rise(9));
    schedule[REFRESH] = high_phases(1, 8);
    schedule[AMP]     = span(rise(9), rise(0));
    schedule[PARK2]   = span(rise(7), rise(9));
    schedule[TOPS2]   = span(rise(7), fall(15));
    schedule[SAMPLE2] = span(rise(9), rise(0));
    schedule[SET2]    = span(fall(0), rise(7));
    schedule[CK2]     = high_phases(1, 6);

    // In PD every switched node sits at VCM and no clock runs
    parked = '{SAMPLE1: 1'b0, TOPS1: 1'b1, HOLD1: 1'b1, CK1: 1'b0, HOLD_A: 1'b1,
               RST_A: 1'b1, REFRESH: 1'b0, AMP: 1'b0, PARK2: 1'b1, TOPS2: 1'b1,
               SAMPLE2: 1'b0, SET2: 1'b0, CK2: 1'b0};

    // First half period of a frame at which the schedule moves each control
    foreach (schedule[index]) begin
      settled[index] = 0;
      while (settled[index] < 32
             && schedule[index][settled[index]] == schedule[index][(settled[index] + 31) % 32])
        settled[index]++;
    end
  end

  function automatic logic [9:0] corrected(bit [4:0] d1, bit [5:0] d2);
    int sum = 32 * int'(d1) + int'(d2) - 16;
    return sum < 0 ? 10'd0 : sum > 1023 ? 10'd1023 : 10'(sum);
  endfunction

  // ---------------------------------------------------------------------------
  // Decision plan
  // ---------------------------------------------------------------------------
  // After the first wake, frame f + 1 takes D1 of pair f and frame f + 2 its
  // D2, so all 2048 pairs leave in order. Every other frame gets a fixed-seed
  // draw.

  function automatic int unsigned mix(int unsigned value);
    value ^= value << 13;
    value ^= value >> 17;
    value ^= value << 5;
    return value;
  endfunction

  function automatic int unsigned draw(int wake, int frame, int stage);
    return mix(mix(32'h5EED_0000 ^ (wake << 20) ^ (frame << 2) ^ stage) + 32'h9E37_79B9);
  endfunction

  function automatic bit [4:0] pair_d1(int pair);
    return 5'(pair % 32);
  endfunction

  // 673 is odd, so D2 runs through all 64 patterns for each D1
  function automatic bit [5:0] pair_d2(int pair);
    return 6'((pair / 32 * 673 + pair % 32 * 21) % 64);
  endfunction

  function automatic bit [4:0] plan_d1(int wake, int frame);
    if (wake == 1 && frame >= 1 && frame <= PAIRS) return pair_d1(frame - 1);
    return 5'(draw(wake, frame, 1));
  endfunction

  function automatic bit [5:0] plan_d2(int wake, int frame);
    if (wake == 1 && frame >= 2 && frame <= PAIRS + 1) return pair_d2(frame - 2);
    return 6'(draw(wake, frame, 2));
  endfunction

  // ---------------------------------------------------------------------------
  // Position in the frame
  // ---------------------------------------------------------------------------
  // The sequencer starts on the second rising edge after PD falls, and that
  // edge is 0r of frame 0.

  int wakes = 0;
  int edges = 0;

  always @(negedge pd) wakes++;

  always @(posedge clk or posedge pd)
    if (pd) edges <= 0;
    else edges <= edges + 1;

  // ---------------------------------------------------------------------------
  // Comparators
  // ---------------------------------------------------------------------------
  // Both comparators decide in the CLK high phase. Outside their comparisons
  // they are driven with noise, so a decision read at the wrong edge is wrong.

  int unsigned noise = 32'h0BAD_5EED;

  always @(posedge clk) begin
    int       cycle, frame;
    bit [4:0] d1;
    bit [5:0] d2;

    #(DECIDE);
    noise = mix(noise);
    {cmp1, cmp2} = 2'(noise);
    if (!pd && edges >= 2) begin
      frame = (edges - 2) / 16;
      cycle = (edges - 2) % 16;
      d1    = plan_d1(wakes, frame);
      d2    = plan_d2(wakes, frame);
      if (cycle >= 4 && cycle <= 8) cmp1 = d1[5 - (cycle - 3)];
      if (cycle >= 1 && cycle <= 6) cmp2 = d2[6 - cycle];
    end
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int failures     = 0;
  int checks       = 0;
  int clipped_low  = 0;
  int clipped_high = 0;
  bit covered [32][64];

  int         held_wake = -1, held_interval = -1;
  logic [9:0] held_code;

  function automatic string where(bit asleep, int frame, int half);
    if (pd) return $sformatf("%0t ps, PD high", $time);
    if (asleep) return $sformatf("%0t ps, before 0r of wake %0d", $time, wakes);
    return $sformatf("%0t ps, wake %0d frame %0d after %0d%s", $time, wakes, frame, half / 2,
                     half % 2 != 0 ? "n" : "r");
  endfunction

  // A mismatch is shown where it starts, not again at every later sample
  int shown = 0;
  bit failing [string];

  task automatic compare(string name, logic [9:0] got, logic [9:0] want, string place);
    checks++;
    if (got === want) begin
      failing[name] = 1'b0;
      return;
    end
    failures++;
    if (!failing[name] && shown < SHOWN) begin
      shown++;
      $display("mismatch at %s: %s %b, expected %b", place, name, got, want);
    end
    failing[name] = 1'b1;
  endtask

  task automatic check();
    bit         asleep;
    int         frame, half, interval, source;
    bit         now [CONTROLS];
    bit   [4:0] d1;
    bit   [5:0] d2;
    logic [4:0] want_up1, want_dn1, want_dn2p, want_dn2n;
    logic [9:0] want_code;
    bit         want_valid;
    string      place;

    asleep = pd || edges < 2;
    frame  = asleep ? 0 : (edges - 2) / 16;
    half   = asleep ? 0 : rise((edges - 2) % 16) + (clk ? 0 : 1);
    place  = where(asleep, frame, half);

    // Single controls. Between 0r of frame 0 and an output's first scheduled
    // edge, the table fixes nothing, so the parked value is accepted too.
    now = '{sample1, tops1, hold1, ck1, hold_a, rst_a, refresh, amp, park2, tops2, sample2, set2, ck2};
    foreach (now[index]) begin
      control_t control = control_t'(index);
      bit       want;
      want = asleep ? parked[index] : schedule[index][half];
      if (!asleep && frame == 0 && half < settled[index] && now[index] == parked[index]) want = now[index];
      compare(control.name(), 10'(now[index]), 10'(want), place);
    end

    // Switch words. Group 2^b of stage 1 is switched after comparison
    // 5 - b. Stage 2's group 2^b is stepped after comparison 5 - b, whose
    // decision is D2 bit b + 1. CMP2 is high while TOP2N is above TOP2P, and
    // the higher plate steps down.
    want_up1  = '0;
    want_dn1  = '0;
    want_dn2p = '0;
    want_dn2n = '0;
    if (!asleep) begin
      d1 = plan_d1(wakes, frame);
      d2 = plan_d2(wakes, frame);
      for (int b = 0; b < 5; b++) begin
        if (half >= fall(3 + (5 - b))) begin
          want_up1[b] = d1[b];
          want_dn1[b] = !d1[b];
        end
        if (half >= fall(5 - b) && half < rise(7)) begin
          want_dn2n[b] = d2[b + 1];
          want_dn2p[b] = !d2[b + 1];
        end
      end
    end
    compare("up1", 10'(up1), 10'(want_up1), place);
    compare("dn1", 10'(dn1), 10'(want_dn1), place);
    compare("dn2p", 10'(dn2p), 10'(want_dn2p), place);
    compare("dn2n", 10'(dn2n), 10'(want_dn2n), place);

    // Code and VALID. Interval n follows the nth 8r of the wake, and carries
    // stage 1 of the frame before the 8r with stage 2 of the 8r's own frame.
    // The first two codes of a wake are dropped, so their value is free but
    // must hold for the frame.
    want_valid = !asleep && frame >= 2 && (half == rise(8) || half == fall(8));
    compare("valid", 10'(valid), 10'(want_valid), place);

    interval = (asleep || 32 * frame + half < rise(8)) ? 0 : (32 * frame + half - rise(8)) / 32 + 1;
    source   = interval - 1;
    if (interval == 0) begin
      compare("code", code, 10'd0, place);
    end else if (source < 2) begin
      if (held_wake == wakes && held_interval == interval) compare("code", code, held_code, place);
      held_wake     = wakes;
      held_interval = interval;
      held_code     = code;
    end else begin
      d1        = plan_d1(wakes, source - 1);
      d2        = plan_d2(wakes, source);
      want_code = corrected(d1, d2);
      compare("code", code, want_code, $sformatf("%s (D1 %0d, D2 %0d)", place, d1, d2));
      if (half == rise(8) && !covered[d1][d2]) begin
        covered[d1][d2] = 1'b1;
        if (32 * int'(d1) + int'(d2) < 16) clipped_low++;
        if (32 * int'(d1) + int'(d2) > 1039) clipped_high++;
      end
    end
  endtask

  always @(posedge clk) begin
    #(READ);
    check();
  end

  always @(negedge clk) begin
    #(READ);
    check();
  end

  // PD is asynchronous, so the parked values must follow it at once
  always @(posedge pd) begin
    #(100);
    check();
  end

  // ---------------------------------------------------------------------------
  // PD pulses
  // ---------------------------------------------------------------------------
  // Each pulse rises at an offset from the rising edge of a cycle and falls
  // at an offset from a rising edge some cycles later. No release lands on a
  // clock edge, where the recovery time would decide the outcome.

  typedef struct {
    int frame;
    int cycle;
    int rise_at;
    int cycles;
    int fall_at;
  } pulse_t;

  localparam int PULSES = 8;
  pulse_t pulses [PULSES] = '{
      '{PAIRS + 3, 3, 0, 2, 7812},       // on a rising edge, end of stage-1 sampling
      '{3, 5, HALF, 40, 23437},          // on a falling edge, long, stage-1 conversion
      '{3, 6, 7812, 1, 1000},            // mid-high, stage-1 conversion
      '{3, 10, 7812, 3, 23437},          // mid-high, amplification
      '{3, 12, 23437, 0, 29000},         // mid-low, amplification, no edge inside
      '{1, 10, 23437, 1, 7812},          // before the first valid code
      '{2, 8, 0, 1, 23437},              // on the 8r of the first valid code
      '{0, 0, 0, 0, 7812}                // on 0r of frame 0
  };

  task automatic reach(int wake, int frame, int cycle);
    wait (wakes == wake && !pd && edges == 16 * frame + cycle + 2);
  endtask

  initial begin
    int pairs;

    #(1000) pd = 1'b1;
    #(10 * PERIOD - 1000 + 7812) pd = 1'b0;

    foreach (pulses[index]) begin
      reach(index + 1, pulses[index].frame, pulses[index].cycle);
      #(pulses[index].rise_at) pd = 1'b1;
      #(pulses[index].cycles * PERIOD + pulses[index].fall_at - pulses[index].rise_at) pd = 1'b0;
    end
    reach(PULSES + 1, 4, 0);

    // Every pair must have reached the correction
    pairs = 0;
    foreach (covered[d1, d2]) pairs += int'(covered[d1][d2]);
    failures += PAIRS - pairs;
    $display("pairs %0d of %0d, %0d clipped to 0, %0d clipped to 1023, %0d wakes",
             pairs, PAIRS, clipped_low, clipped_high, wakes);
    $display("failures %0d checks %0d", failures, checks);
    $finish;
  end

endmodule
