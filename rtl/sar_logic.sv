// ----------------------------------------------------------------------------
// sar_logic.sv  SAR sequencer, plate controls and result register
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       res8,
  input  logic       cmp_p,
  input  logic       cmp_n,
  output logic       sample,
  output logic       merge,
  output logic [8:0] p_up,
  output logic [8:0] p_dn,
  output logic [8:0] n_up,
  output logic [8:0] n_dn,
  output logic [9:0] dout,
  output logic       drdy
);

  // Plate index k: 0 C128, 1 C64, 2 C32, 3 C16, 4 C8, 5 C4, 6 C2, 7 D1, 8 D0.
  // The period counter holds period p from the falling edge that ends period
  // p-1 until the falling edge that ends period p, so the actions listed under
  // p below take effect at the end of period p.

  // ==========================================================================
  // Period counter
  // ==========================================================================

  // Reset loads period 16, so every conversion that reaches its DRDY period
  // has tracked from the rising edge of period 1.
  localparam logic [3:0] LAST = 4'd0;  // period 16

  logic [3:0] period;

  always_ff @(negedge clk) begin
    if (!rst_n) period <= LAST;
    else        period <= period + 4'd1;
  end

  // ==========================================================================
  // Track window and mode
  // ==========================================================================

  // Tracking must start on the rising edge of period 1 and end on the falling
  // edge of period 4, so SAMPLE is the AND of a posedge flop that spans periods
  // 1 to 4 and a negedge flop that spans period 16 to the end of period 4.
  // Each flop changes only while the other one is low, so the AND cannot glitch.
  logic track_rise;
  logic track_fall;
  logic mode8;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      track_rise <= 1'b0;
      mode8      <= 1'b0;
    end else begin
      track_rise <= period != LAST && period <= 4'd4;
      if (period == 4'd1) mode8 <= res8;
    end
  end

  assign sample = track_rise & track_fall;

  // ==========================================================================
  // Sequencer
  // ==========================================================================

  logic       decision;
  logic       high_p;
  logic [9:0] result;
  logic [8:0] move;

  // An unresolved latch (both outputs equal) reads as N higher.
  assign decision = cmp_p & ~cmp_n;

  // one capacitor a period, C128 first
  always_comb begin
    move = '0;
    case (period)
      4'd6:    move[0] = 1'b1;
      4'd7:    move[1] = 1'b1;
      4'd8:    move[2] = 1'b1;
      4'd9:    move[3] = 1'b1;
      4'd10:   move[4] = 1'b1;
      4'd11:   move[5] = 1'b1;
      4'd12:   move[6] = !mode8;
      4'd13:   move[7] = !mode8;
      default: ;
    endcase
  end

  // ==========================================================================
  // Control and result registers
  // ==========================================================================

  always_ff @(negedge clk) begin
    if (!rst_n) begin
      track_fall <= 1'b0;
      merge      <= 1'b1;
      high_p     <= 1'b0;
      result     <= '0;
      dout       <= '0;
      drdy       <= 1'b0;
    end else begin
      case (period)

        // end of track, sub-DAC split
        4'd4: begin
          track_fall <= 1'b0;
          merge      <= 1'b0;
        end

        // MSB
        4'd5: begin
          result[9] <= decision;
          high_p    <= decision;
        end

        // sub-DAC merged for comparison 3 onwards
        4'd6: begin
          result[8] <= decision;
          merge     <= 1'b1;
        end

        4'd7:  result[7] <= decision;
        4'd8:  result[6] <= decision;
        4'd9:  result[5] <= decision;
        4'd10: result[4] <= decision;
        4'd11: result[3] <= decision;
        4'd12: result[2] <= decision;

        // 8-bit result out
        4'd13: begin
          result[1] <= decision;
          if (mode8) begin
            dout <= {result[9:2], 2'b00};
            drdy <= 1'b1;
          end
        end

        4'd14: begin
          result[0] <= decision;
          drdy      <= 1'b0;
        end

        // 10-bit result out
        4'd15: begin
          if (!mode8) begin
            dout <= result;
            drdy <= 1'b1;
          end
        end

        LAST: begin
          track_fall <= 1'b1;
          drdy       <= 1'b0;
        end

        default: ;
      endcase
    end
  end

  // ==========================================================================
  // Plate controls
  // ==========================================================================

  always_ff @(negedge clk) begin
    if (!rst_n || period == LAST) begin
      p_up <= '0;
      p_dn <= '0;
      n_up <= '0;
      n_dn <= '0;
    end else if (period == 4'd5) begin
      if (decision) p_dn <= '1;
      else          n_dn <= '1;
    end else if (decision) begin
      // Each move raises the side found lower. A capacitor of the H side
      // returns from ground to VCM, one of the L side goes from VCM to VREF.
      if (high_p) n_up <= n_up | move;
      else        n_dn <= n_dn & ~move;
    end else begin
      if (high_p) p_dn <= p_dn & ~move;
      else        p_up <= p_up | move;
    end
  end

endmodule
