* ----------------------------------------------------------------------------
* plate_driver.spice  three-level bottom-plate driver, break-before-make
* ----------------------------------------------------------------------------

* The VCM switch width is set per capacitor by the instance (wcm); the default fits C128.
.subckt plate_driver UP DN PLATE VREF VCM VDD VSS wcm=8u

* Input inverter
XMDN DNB DN VSS VSS sg13_lv_nmos w=0.3u l=0.13u     $ bridge load, minimum
XMDP DNB DN VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* Decode with skewed gates
* Each gate turns its switch off through wide devices and on through narrow long ones,
* so the old level is released before the new one closes. The logic never sends code 11,
* and the decode gives it to VREF alone, so no code can short VREF to ground.

* VREF gate: GREF = !UP, low turns the PMOS switch on
XMRP  GREF UP  VDD VDD sg13_lv_pmos w=1u   l=0.13u  $ fast off
XMRN  GREF UP  VSS VSS sg13_lv_nmos w=0.3u l=0.8u   $ slow on

* Ground gate: GGND = DN & UPB = !(DNB | UP), high turns the NMOS switch on
XMGN1 GGND DNB VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ fast off
XMGN2 GGND UP  VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ fast off
XMGP1 GP   DNB VDD VDD sg13_lv_pmos w=0.3u l=0.4u   $ slow on
XMGP2 GGND UP  GP  VDD sg13_lv_pmos w=0.3u l=0.4u   $ slow on

* VCM gate: GCM = !(UP | DN), high turns the NMOS switch on
XMCN1 GCM UP  VSS VSS sg13_lv_nmos w=1u   l=0.13u   $ fast off
XMCN2 GCM DN  VSS VSS sg13_lv_nmos w=1u   l=0.13u   $ fast off
XMCP1 CP  UP  VDD VDD sg13_lv_pmos w=0.4u l=0.3u    $ slow on
XMCP2 GCM DN  CP  VDD sg13_lv_pmos w=0.4u l=0.3u    $ slow on

* Switches
* VREF and ground are sized for C128 (1 pF): each settles a half-scale step within the
* 28 ns budget at slow_cold.
XSREF PLATE GREF VREF VDD sg13_lv_pmos w=4u  l=0.13u  $ 730 ohm at slow_cold
XSGND PLATE GGND VSS  VSS sg13_lv_nmos w=2u  l=0.13u  $ 430 ohm at slow_cold
* An off VCM switch with its plate at ground leaks from VCM, 11 nA/um for 8/0.2 um at
* fast_hot, and every plate of the H side sits at ground after step 2. L = 0.2 um gives the
* least leakage for a given on-resistance at slow_cold. wcm follows the capacitor down to 2 um.
XSCM  PLATE GCM  VCM  VSS sg13_lv_nmos w={wcm} l=0.2u  $ 1.05 kohm at slow_cold for 8 um

* Wire loads
XWREF GREF VSS cparasitic c=1f
XWGND GGND VSS cparasitic c=1f
XWCM  GCM  VSS cparasitic c=2f
XWPL  PLATE VSS cparasitic c=2f

.ends plate_driver
