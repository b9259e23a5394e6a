// ----------------------------------------------------------------------------
// sar_cosim.sv  sar_logic with vector ports for d_cosim
// ----------------------------------------------------------------------------

// d_cosim maps the instance's nets to each vector MSB first, so the instance
// lists in[4] down to in[0] and then out[48] down to out[0]:
//
//   adut [ cmp_n cmp_p res8 rst_n clk ]
//   +    [ drdy dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
//   +      ndn8 nup8 ndn7 nup7 ndn6 nup6 ndn5 nup5 ndn4 nup4
//   +      ndn3 nup3 ndn2 nup2 ndn1 nup1 ndn0 nup0
//   +      pdn8 pup8 pdn7 pup7 pdn6 pup6 pdn5 pup5 pdn4 pup4
//   +      pdn3 pup3 pdn2 pup2 pdn1 pup1 pdn0 pup0 merge sample ] sarmodel
//
// The output is split in two vectors because the vlnggen shim tests output
// bits with an int-wide mask, which misreads bit 31 and above of a wider
// vector. Declared high part first, the two read as one 49-bit vector.

`timescale 1ns / 1ps

module sar_cosim (
  input  logic [4:0]  in,
  output logic [16:0] out_hi,
  output logic [31:0] out_lo
);

  logic [48:0] out;
  logic [8:0]  p_up;
  logic [8:0]  p_dn;
  logic [8:0]  n_up;
  logic [8:0]  n_dn;

  assign {out_hi, out_lo} = out;

  sar_logic logic_core (
    .clk    (in[0]),
    .rst_n  (in[1]),
    .res8   (in[2]),
    .cmp_p  (in[3]),
    .cmp_n  (in[4]),
    .sample (out[0]),
    .merge  (out[1]),
    .p_up   (p_up),
    .p_dn   (p_dn),
    .n_up   (n_up),
    .n_dn   (n_dn),
    .dout   (out[47:38]),
    .drdy   (out[48])
  );

  // plate pairs
  for (genvar k = 0; k < 9; k++) begin : plate
    assign out[2 + 2*k]  = p_up[k];
    assign out[3 + 2*k]  = p_dn[k];
    assign out[20 + 2*k] = n_up[k];
    assign out[21 + 2*k] = n_dn[k];
  end

endmodule
