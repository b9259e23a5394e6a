// ----------------------------------------------------------------------------
// sar_logic_reset_tb.sv  sar_logic outputs known after reset from power-up
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_logic_reset_tb;

  localparam real PERIOD = 62.5;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       res8 = 1'b0;
  logic       cmp_p = 1'bx;
  logic       cmp_n = 1'bx;
  logic       sample;
  logic       merge;
  logic [8:0] p_up;
  logic [8:0] p_dn;
  logic [8:0] n_up;
  logic [8:0] n_dn;
  logic [9:0] dout;
  logic       drdy;

  sar_logic dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .res8   (res8),
    .cmp_p  (cmp_p),
    .cmp_n  (cmp_n),
    .sample (sample),
    .merge  (merge),
    .p_up   (p_up),
    .p_dn   (p_dn),
    .n_up   (n_up),
    .n_dn   (n_dn),
    .dout   (dout),
    .drdy   (drdy)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  logic [48:0] outputs;
  assign outputs = {drdy, dout, n_dn, n_up, p_dn, p_up, merge, sample};

  int unknown_outputs = 0;
  int reset_errors = 0;
  int checks = 0;
  int sample_rises = 0;

  always @(posedge sample) if (rst_n) sample_rises++;

  function automatic int unknown_bits();
    int count = 0;
    for (int i = 0; i < 49; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic count_unknown(string where);
    int bits;
    bits = unknown_bits();
    checks++;
    if (bits != 0) $display("%0d unknown output bits %s at %0t: %b", bits, where, $time, outputs);
    unknown_outputs += bits;
  endtask

  // Reset from power-up with the latch outputs still unknown, then two
  // conversions with a known comparator.
  initial begin
    #(2.0 * PERIOD + PERIOD / 4.0);

    // right after reset
    count_unknown("after reset");
    if (sample !== 1'b0) reset_errors++;
    if (drdy !== 1'b0) reset_errors++;
    if (merge !== 1'b1) reset_errors++;
    if (dout !== 10'd0) reset_errors++;
    if ({p_up, p_dn, n_up, n_dn} !== 36'd0) reset_errors++;

    rst_n = 1'b1;
    cmp_p = 1'b0;
    cmp_n = 1'b1;
    repeat (2 * 16) begin
      @(posedge clk);
      #1 count_unknown("after a rising edge");
      cmp_p = ~cmp_p;
      cmp_n = ~cmp_n;
      @(negedge clk);
      #1 count_unknown("after a falling edge");
    end

    // the sequencer must leave reset and track once a conversion
    if (sample_rises != 2) begin
      $display("SAMPLE rose %0d times in two conversions", sample_rises);
      reset_errors++;
    end

    if (checks != 1 + 2 * 2 * 16) begin
      $display("reset bench made %0d checks", checks);
      unknown_outputs++;
    end
    $display("reset_errors = %0d", reset_errors);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
