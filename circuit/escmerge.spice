* ----------------------------------------------------------------------------
* escmerge.spice  converter top level with cosimulated SAR logic
* ----------------------------------------------------------------------------
* Included by the testbenches after every cell file. The logic runs as a
* Verilator model built by `make cosim`.

.subckt escmerge VDD VSS VREF VCM INP INN CLK RST_N RES8
+ TRIM128_0 TRIM128_1 TRIM128_2 TRIM64_0 TRIM64_1 TRIM64_2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DRDY

* ----------------------------------------------------------------------------
* Sampling
* ----------------------------------------------------------------------------

XSWP INP TOPP SAMPLE VDD VSS sample_switch
XSWN INN TOPN SAMPLE VDD VSS sample_switch

* ----------------------------------------------------------------------------
* DAC arrays, one trim word for both sides
* ----------------------------------------------------------------------------

XARP TOPP BP128 BP64 BP32 BP16 BP8 BP4 BP2 BPD1 BPD0 MERGE
+ TRIM128_0 TRIM128_1 TRIM128_2 TRIM64_0 TRIM64_1 TRIM64_2 VDD VSS cap_array
XARN TOPN BN128 BN64 BN32 BN16 BN8 BN4 BN2 BND1 BND0 MERGE
+ TRIM128_0 TRIM128_1 TRIM128_2 TRIM64_0 TRIM64_1 TRIM64_2 VDD VSS cap_array

* ----------------------------------------------------------------------------
* Plate drivers
* ----------------------------------------------------------------------------
* The VCM switch width follows the capacitor down to a 2 um floor. Narrower
* switches sit near threshold at slow_cold with 9 to 16 mV of threshold mismatch,
* and their plates then settled tenfold slower on some mismatch draws.

XDP128 PU0 PD0 BP128 VREF VCM VDD VSS plate_driver wcm=8u
XDP64  PU1 PD1 BP64  VREF VCM VDD VSS plate_driver wcm=4u
XDP32  PU2 PD2 BP32  VREF VCM VDD VSS plate_driver wcm=2u
XDP16  PU3 PD3 BP16  VREF VCM VDD VSS plate_driver wcm=2u
XDP8   PU4 PD4 BP8   VREF VCM VDD VSS plate_driver wcm=2u
XDP4   PU5 PD5 BP4   VREF VCM VDD VSS plate_driver wcm=2u
XDP2   PU6 PD6 BP2   VREF VCM VDD VSS plate_driver wcm=2u
XDPD1  PU7 PD7 BPD1  VREF VCM VDD VSS plate_driver wcm=2u
XDPD0  PU8 PD8 BPD0  VREF VCM VDD VSS plate_driver wcm=2u

XDN128 NU0 ND0 BN128 VREF VCM VDD VSS plate_driver wcm=8u
XDN64  NU1 ND1 BN64  VREF VCM VDD VSS plate_driver wcm=4u
XDN32  NU2 ND2 BN32  VREF VCM VDD VSS plate_driver wcm=2u
XDN16  NU3 ND3 BN16  VREF VCM VDD VSS plate_driver wcm=2u
XDN8   NU4 ND4 BN8   VREF VCM VDD VSS plate_driver wcm=2u
XDN4   NU5 ND5 BN4   VREF VCM VDD VSS plate_driver wcm=2u
XDN2   NU6 ND6 BN2   VREF VCM VDD VSS plate_driver wcm=2u
XDND1  NU7 ND7 BND1  VREF VCM VDD VSS plate_driver wcm=2u
XDND0  NU8 ND8 BND0  VREF VCM VDD VSS plate_driver wcm=2u

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

XPRE TOPP TOPN PREP PREN VDD VSS preamp
XLAT PREP PREN CLK CMPP CMPN VDD VSS latch

* Top-node routing, estimated
XWTP TOPP VSS cparasitic c=3f
XWTN TOPN VSS cparasitic c=3f

* ----------------------------------------------------------------------------
* SAR logic
* ----------------------------------------------------------------------------

AIN [CLK RST_N RES8 CMPP CMPN] [DCLK DRST DRES8 DCMPP DCMPN] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* The model lists each vector most significant bit first.
ASAR [DCMPN DCMPP DRES8 DRST DCLK]
+ [DDRDY DD9 DD8 DD7 DD6 DD5 DD4 DD3 DD2 DD1 DD0
+  DND8 DNU8 DND7 DNU7 DND6 DNU6 DND5 DNU5 DND4 DNU4 DND3 DNU3 DND2 DNU2 DND1 DNU1 DND0 DNU0
+  DPD8 DPU8 DPD7 DPU7 DPD6 DPU6 DPD5 DPU5 DPD4 DPU4 DPD3 DPU3 DPD2 DPU2 DPD1 DPU1 DPD0 DPU0
+  DMERGE DSAMPLE] sar_logic
.model sar_logic d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"

AOUT [DSAMPLE DMERGE
+  DPU0 DPD0 DPU1 DPD1 DPU2 DPD2 DPU3 DPD3 DPU4 DPD4 DPU5 DPD5 DPU6 DPD6 DPU7 DPD7 DPU8 DPD8
+  DNU0 DND0 DNU1 DND1 DNU2 DND2 DNU3 DND3 DNU4 DND4 DNU5 DND5 DNU6 DND6 DNU7 DND7 DNU8 DND8
+  DD0 DD1 DD2 DD3 DD4 DD5 DD6 DD7 DD8 DD9 DDRDY]
+ [SAMPLE MERGE
+  PU0 PD0 PU1 PD1 PU2 PD2 PU3 PD3 PU4 PD4 PU5 PD5 PU6 PD6 PU7 PD7 PU8 PD8
+  NU0 ND0 NU1 ND1 NU2 ND2 NU3 ND3 NU4 ND4 NU5 ND5 NU6 ND6 NU7 ND7 NU8 ND8
+  DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DRDY] logic_out
* Edges of a small standard cell into its load
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

.ends escmerge
