// ----------------------------------------------------------------------------
// sar_logic_tb.sv  sar_logic against a charge model and ideal comparator
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_logic_tb;

  // ==========================================================================
  // Constants
  // ==========================================================================

  localparam real PERIOD      = 62.5;
  localparam real VREF        = 1.0;
  localparam real VCM_NOMINAL = 0.5;
  localparam real CP          = 0.0;   // top-node parasitic in Cu
  localparam real LSB         = 2.0 * VREF / 1024.0;
  localparam int  SHOW        = 10;    // failures printed in full

  localparam int P = 0;
  localparam int N = 1;

  // ==========================================================================
  // Device under test
  // ==========================================================================

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       res8 = 1'b0;
  logic       cmp_p = 1'b0;
  logic       cmp_n = 1'b1;
  logic       sample;
  logic       merge;
  logic [8:0] p_up;
  logic [8:0] p_dn;
  logic [8:0] n_up;
  logic [8:0] n_dn;
  logic [9:0] dout;
  logic       drdy;

  sar_logic dut (.*);

  always #(PERIOD / 2.0) clk = ~clk;

  // ==========================================================================
  // Charge model
  // ==========================================================================

  // Plates 0 to 5 hang on the top node, 6 to 8 on the sub-DAC node, which
  // joins the top node while MERGE is high. Node charges are kept as
  // sum C (Vnode - Vplate), so a plate move shifts the node voltage.

  real vcm = VCM_NOMINAL;
  real vin [2];
  real top [2];
  real sub [2];
  real charge_top [2];
  real charge_sub [2];

  function automatic real weight(int k);
    case (k)
      0:       return 128.0;
      1:       return 64.0;
      2:       return 32.0;
      3:       return 16.0;
      4:       return 8.0;
      5:       return 4.0;
      6:       return 2.0;
      default: return 1.0;
    endcase
  endfunction

  function automatic logic [1:0] plate_code(int side, int k);
    if (side == P) return {p_up[k], p_dn[k]};
    else           return {n_up[k], n_dn[k]};
  endfunction

  function automatic real plate_voltage(int side, int k);
    case (plate_code(side, k))
      2'b10:   return VREF;
      2'b01:   return 0.0;
      default: return vcm;
    endcase
  endfunction

  task automatic update_model();
    real c_top, c_sub, cv_top, cv_sub, v;
    for (int side = 0; side < 2; side++) begin
      c_top  = CP;
      c_sub  = 0.0;
      cv_top = 0.0;
      cv_sub = 0.0;
      for (int k = 0; k < 9; k++) begin
        if (k < 6) begin
          c_top  += weight(k);
          cv_top += weight(k) * plate_voltage(side, k);
        end else begin
          c_sub  += weight(k);
          cv_sub += weight(k) * plate_voltage(side, k);
        end
      end

      if (sample) begin
        top[side] = vin[side];
        sub[side] = vin[side];
      end else if (merge) begin
        v         = (charge_top[side] + charge_sub[side] + cv_top + cv_sub) / (c_top + c_sub);
        top[side] = v;
        sub[side] = v;
      end else begin
        top[side] = (charge_top[side] + cv_top) / c_top;
        sub[side] = (charge_sub[side] + cv_sub) / c_sub;
      end

      charge_top[side] = c_top * top[side] - cv_top;
      charge_sub[side] = c_sub * sub[side] - cv_sub;
    end
  endtask

  // latch evaluates on the rising edge, SR stage holds
  always @(posedge clk) begin
    cmp_p <= top[P] > top[N];
    cmp_n <= !(top[P] > top[N]);
  end

  // ==========================================================================
  // Period map monitor
  // ==========================================================================

  // The bench keeps its own period count, started from the release of reset,
  // and checks SAMPLE, MERGE, DRDY and the plate codes just after every edge.

  int  period       = 0;
  bit  mode8_now    = 1'b0;
  int  reset_edges  = 0;
  int  map_failures = 0;
  int  drdy_pulses  = 0;
  int  drdy_period  = 0;
  int  captured     = 0;
  bit  drdy_before  = 1'b0;
  logic [3:0] d0_step2 = '0;

  function automatic bit all_vcm();
    return (p_up | p_dn | n_up | n_dn) == '0;
  endfunction

  task automatic map_fail(string what);
    map_failures++;
    if (map_failures <= SHOW)
      $display("period map: %s at %0t, period %0d (sample %b merge %b drdy %b)",
               what, $time, period, sample, merge, drdy);
  endtask

  task automatic check_outputs(bit falling);
    bit sample_expected, merge_expected, drdy_expected, vcm_expected;

    if ((p_up & p_dn) != '0 || (n_up & n_dn) != '0) map_fail("plate code 11");

    if (!rst_n) begin
      if (reset_edges >= 2) begin
        if (sample || !merge || drdy || dout != '0 || !all_vcm()) map_fail("reset state");
      end
      return;
    end
    if (period == 0) return;

    if (falling) begin
      sample_expected = period >= 1 && period <= 3;
      merge_expected  = !(period == 4 || period == 5);
      drdy_expected   = mode8_now ? period == 13 : period == 15;
      vcm_expected    = period == 16 || period <= 3;
    end else begin
      sample_expected = period >= 1 && period <= 4;
      merge_expected  = !(period == 5 || period == 6);
      drdy_expected   = mode8_now ? period == 14 : period == 16;
      vcm_expected    = period <= 4;
    end

    if (sample != sample_expected) map_fail("SAMPLE");
    if (merge != merge_expected)   map_fail("MERGE");
    if (drdy != drdy_expected)     map_fail("DRDY");
    if (vcm_expected && !all_vcm()) map_fail("plates not at VCM");
    if (sample && !all_vcm())       map_fail("plate driven while tracking");

    // D0 keeps its step 2 code to the end of the conversion
    if (falling && period == 5) d0_step2 = {plate_code(P, 8), plate_code(N, 8)};
    if (falling && period >= 6 && period <= 15 && {plate_code(P, 8), plate_code(N, 8)} != d0_step2)
      map_fail("D0 moved after step 2");
  endtask

  always @(posedge clk) begin
    if (!rst_n) begin
      reset_edges++;
      period = 0;
    end else if (period != 0) begin
      period = period % 16 + 1;
      if (period == 1) mode8_now = res8;
    end
    #1;
    update_model();
    check_outputs(1'b0);
  end

  always @(negedge clk) begin
    if (!rst_n) reset_edges++;
    #1;
    update_model();
    check_outputs(1'b1);
    if (drdy && !drdy_before) begin
      drdy_pulses++;
      drdy_period = period;
      captured    = int'(dout);
    end
    drdy_before = drdy;
  end

  // ==========================================================================
  // Conversion helpers
  // ==========================================================================

  int conversions = 0;

  function automatic int reference(real vd, bit mode8);
    real lsb;
    int  top_code, code;
    lsb      = mode8 ? 4.0 * LSB : LSB;
    top_code = mode8 ? 255 : 1023;
    code     = int'($floor(vd / lsb)) + (top_code + 1) / 2;
    if (code < 0)        code = 0;
    if (code > top_code) code = top_code;
    return mode8 ? code << 2 : code;
  endfunction

  // Waits for the middle of the high half of the next period 16.
  task automatic align();
    do begin
      @(posedge clk);
      #(PERIOD / 4.0);
    end while (period != 16);
  endtask

  // One conversion from period 16 to period 16. Result -1 means no DRDY or
  // more than one, and the DRDY period is returned for the caller's check.
  task automatic convert(input real vd, input bit mode8, output int code, output int at_period);
    vin[P] = VCM_NOMINAL + vd / 2.0;
    vin[N] = VCM_NOMINAL - vd / 2.0;
    res8   = mode8;
    run_conversion(code, at_period);
  endtask

  // Sixteen periods; result -1 means no DRDY or more than one
  task automatic run_conversion(output int code, output int at_period);
    int pulses;
    pulses = drdy_pulses;
    repeat (16) @(posedge clk);
    #(PERIOD / 4.0);
    conversions++;
    code      = drdy_pulses - pulses == 1 ? captured : -1;
    at_period = drdy_period;
  endtask

  task automatic reset_for(int periods);
    rst_n       = 1'b0;
    reset_edges = 0;
    repeat (periods) @(posedge clk);
    #(PERIOD / 4.0);
    rst_n  = 1'b1;
    period = 16;
  endtask

  // ==========================================================================
  // Checks
  // ==========================================================================

  int ramp_failures  = 0;
  int res8_failures  = 0;
  int vcm_failures   = 0;
  int reset_failures = 0;

  task automatic ramp_fail(string what, real vd, int code, int expected);
    ramp_failures++;
    if (ramp_failures <= SHOW)
      $display("ramp: %s at vd = %.6f V, code %0d, expected %0d", what, vd, code, expected);
  endtask

  // (a) codes at their centres and a fine ramp over both signs
  task automatic check_ramp(bit mode8);
    int  codes, shift, code, at_period, expected;
    int  hits [];
    real lsb, vd;

    codes = mode8 ? 256 : 1024;
    shift = mode8 ? 2 : 0;
    lsb   = mode8 ? 4.0 * LSB : LSB;
    hits  = new[codes];
    foreach (hits[i]) hits[i] = 0;

    for (int c = 0; c < codes; c++) begin
      vd = (real'(c - codes / 2) + 0.5) * lsb;
      convert(vd, mode8, code, at_period);
      if (code < 0) ramp_fail("no single DRDY", vd, code, c);
      else if ((code & ((1 << shift) - 1)) != 0) ramp_fail("low bits set", vd, code, c);
      else hits[code >> shift]++;
    end
    foreach (hits[i])
      if (hits[i] != 1) ramp_fail("code hit count", (real'(i - codes / 2) + 0.5) * lsb, hits[i], 1);

    // eighth-LSB steps, offset to stay off the transitions
    for (int i = 0; i < 8 * (codes + 8); i++) begin
      vd       = (real'(i) + 0.5) * lsb / 8.0 - (real'(codes / 2) + 4.0) * lsb;
      expected = reference(vd, mode8);
      convert(vd, mode8, code, at_period);
      if (code != expected) ramp_fail("transition", vd, code, expected);
    end
  endtask

  // (b) RES8 changed in each period of a conversion
  task automatic check_res8();
    int  code, at_period;
    bit  mode8;
    real vd;

    vd = 0.3137;
    for (int first = 0; first < 2; first++) begin
      for (int offset = 1; offset <= 16; offset++) begin
        mode8 = first[0];
        align();
        vin[P] = VCM_NOMINAL + vd / 2.0;
        vin[N] = VCM_NOMINAL - vd / 2.0;
        res8   = mode8;

        // toggle in period offset of the conversion that starts next
        fork
          begin
            do begin
              @(posedge clk);
              #(PERIOD / 4.0);
            end while (period != offset);
            res8 = !mode8;
          end
        join_none

        for (int turn = 0; turn < 2; turn++) begin
          bit mode_expected;
          mode_expected = turn == 0 ? mode8 : !mode8;
          run_conversion(code, at_period);
          if (code != reference(vd, mode_expected) || at_period != (mode_expected ? 13 : 15)) begin
            res8_failures++;
            if (res8_failures <= SHOW)
              $display("res8: offset %0d, conversion %0d in mode %0d: code %0d, DRDY in period %0d",
                       offset, turn, mode_expected ? 8 : 10, code, at_period);
          end
        end
        wait fork;
      end
    end
  endtask

  // (c) reset in mid-conversion: the cut conversion raises no DRDY
  task automatic check_reset();
    int  code, at_period, pulses;
    real vd;

    vd = -0.4321;
    align();
    vin[P] = VCM_NOMINAL + vd / 2.0;
    vin[N] = VCM_NOMINAL - vd / 2.0;
    res8   = 1'b0;
    pulses = drdy_pulses;
    repeat (9) @(posedge clk);
    #(PERIOD / 4.0);
    reset_for(2);
    if (drdy_pulses != pulses) begin
      reset_failures++;
      $display("reset: DRDY raised by the conversion cut by reset");
    end
    convert(vd, 1'b0, code, at_period);
    if (code != reference(vd, 1'b0)) begin
      reset_failures++;
      $display("reset: first conversion after reset gave %0d, expected %0d", code, reference(vd, 1'b0));
    end
  endtask

  // (d) VCM off VREF/2 by 0.5 mV both ways, near codes 768 and 256
  task automatic check_vcm();
    int  code, at_period, expected;
    int  found [1024];
    real vd;

    for (int sign = -1; sign <= 1; sign += 2) begin
      vcm = VCM_NOMINAL + real'(sign) * 0.0005;
      foreach (found[i]) found[i] = 0;
      for (int centre = 256; centre <= 768; centre += 512) begin
        for (int i = 0; i < 64; i++) begin
          vd       = (real'(centre - 512 - 4) + (real'(i) + 0.5) / 8.0) * LSB;
          expected = reference(vd, 1'b0);
          convert(vd, 1'b0, code, at_period);
          if (code < 0 || code > 1023 || code - expected > 1 || expected - code > 1) begin
            vcm_failures++;
            if (vcm_failures <= SHOW)
              $display("vcm: VCM = %.4f V, vd = %.6f V, code %0d, expected %0d", vcm, vd, code, expected);
          end else begin
            found[code]++;
          end
        end
        for (int c = centre - 1; c <= centre + 1; c++) begin
          if (found[c] == 0) begin
            vcm_failures++;
            $display("vcm: VCM = %.4f V, code %0d never occurs", vcm, c);
          end
        end
      end
    end
    vcm = VCM_NOMINAL;
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  initial begin
    int expected_conversions;
    int failures;

    vin[P] = VCM_NOMINAL;
    vin[N] = VCM_NOMINAL;
    reset_for(3);

    check_ramp(1'b0);
    check_ramp(1'b1);
    check_res8();
    check_reset();
    check_vcm();

    // a bench that stopped early must not read as clean
    expected_conversions = (1024 + 8 * 1032) + (256 + 8 * 264) + 2 * 16 * 2 + 1 + 2 * 2 * 64;
    if (conversions != expected_conversions) begin
      $display("bench ran %0d conversions, expected %0d", conversions, expected_conversions);
      map_failures++;
    end

    failures = ramp_failures + res8_failures + map_failures + reset_failures + vcm_failures;
    $display("conversions = %0d", conversions);
    $display("ramp_failures = %0d", ramp_failures);
    $display("res8_failures = %0d", res8_failures);
    $display("period_map_failures = %0d", map_failures);
    $display("reset_failures = %0d", reset_failures);
    $display("vcm_failures = %0d", vcm_failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
