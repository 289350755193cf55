// =============================================================================
// kudova_cosim.sv   One-vector wrapper of kudova_ctrl for d_cosim
// =============================================================================

// d_cosim's Verilator shim reads at most 32 bits of an output vector, so the
// wrapper is built twice and PART picks the half that each copy drives. Both
// copies see the same inputs, so they stay in step.
module kudova_cosim #(
    parameter int PART = 0
) (
    input  logic [3:0]  in,
    output logic [25:0] out
);

  logic       sample1, tops1, hold1, ck1, hold_a, rst_a, refresh, amp;
  logic       park2, tops2, sample2, set2, ck2, valid;
  logic [4:0] up1, dn1, dn2p, dn2n;
  logic [9:0] code;

  kudova_ctrl ctrl (
      .clk(in[3]), .pd(in[2]), .cmp1(in[1]), .cmp2(in[0]),
      .sample1, .tops1, .hold1, .up1, .dn1, .ck1,
      .hold_a, .rst_a, .refresh, .amp,
      .park2, .tops2, .sample2, .set2, .dn2p, .dn2n, .ck2,
      .code, .valid
  );

  generate
    if (PART == 0) begin : front
      assign out = {8'd0, sample1, tops1, hold1, up1, dn1, ck1, hold_a, rst_a, refresh, amp};
    end else begin : back
      assign out = {ck2, tops2, sample2, set2, park2, dn2p, dn2n, code, valid};
    end
  endgenerate

endmodule
