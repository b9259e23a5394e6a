* ----------------------------------------------------------------------------
* latch.spice  PMOS-input StrongARM latch with NAND SR output
* ----------------------------------------------------------------------------

.subckt latch INP INN CLK OUTP OUTN VDD VSS

* Clock buffer
XMKN  CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMKP  CLKB CLK VDD VDD sg13_lv_pmos w=1u   l=0.13u

* StrongARM core
* PMOS inputs suit the preamp's output common mode of 0.31 to 0.38 V. All inner nodes
* reset to ground while CLK is low, and the side of the lower input rises first.
XMT   TAIL CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u
XM1   DP   INP  TAIL VDD sg13_lv_pmos w=2u l=0.2u   $ offset 5 mV, a sixth of it at the input
XM2   DN   INN  TAIL VDD sg13_lv_pmos w=2u l=0.2u
XMP1  RP   RN   DP   VDD sg13_lv_pmos w=1u l=0.13u
XMP2  RN   RP   DN   VDD sg13_lv_pmos w=1u l=0.13u
XMN1  RP   RN   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
XMN2  RN   RP   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u

* Integrating capacitors
* One array unit on each input drain lowers the latch's own noise, which is set
* by the charge these nodes integrate, to under half of the preamp's at the input.
XCDP  DP   VSS cap_cmim w=2.2u l=2.2u
XCDN  DN   VSS cap_cmim w=2.2u l=2.2u

* Reset
XMR1  DP   CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMR2  DN   CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMR3  RP   CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMR4  RN   CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Output inverters
XMIN1 RESETB RP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMIP1 RESETB RP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMIN2 SETB   RN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMIP2 SETB   RN VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* SR latch
* Both inverter outputs are high during reset, so the decision holds through the low half.
XMSP1 OUTP SETB   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XMSP2 OUTP OUTN   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XMSN1 OUTP SETB   STACKP VSS sg13_lv_nmos w=0.6u l=0.13u
XMSN2 STACKP OUTN VSS   VSS sg13_lv_nmos w=0.6u l=0.13u
XMRP1 OUTN RESETB VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XMRP2 OUTN OUTP   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XMRN1 OUTN RESETB STACKN VSS sg13_lv_nmos w=0.6u l=0.13u
XMRN2 STACKN OUTP VSS   VSS sg13_lv_nmos w=0.6u l=0.13u

* Wire loads
XWDP  DP   VSS cparasitic c=1f
XWDN  DN   VSS cparasitic c=1f
XWRP  RP   VSS cparasitic c=1f
XWRN  RN   VSS cparasitic c=1f
XWCK  CLKB VSS cparasitic c=1f

.ends latch
