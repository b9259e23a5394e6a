* ----------------------------------------------------------------------------
* plate_driver.spice  three-level bottom-plate driver, break-before-make
* ----------------------------------------------------------------------------

.subckt plate_driver UP DN PLATE VREF VCM VDD VSS

* Input inverters
XMUN UPB UP VSS VSS sg13_lv_nmos w=0.3u l=0.13u     $ bridge load, minimum
XMUP UPB UP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMDN DNB DN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMDP DNB DN VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* Decode with skewed gates
* Each gate turns its switch off through wide devices and on through narrow long ones,
* so the old level is released before the new one closes. Code 11 decodes to VCM.

* VREF gate: GREF = !(UP & DNB), low turns the PMOS switch on
XMRP1 GREF UP  VDD VDD sg13_lv_pmos w=1u   l=0.13u  $ fast off
XMRP2 GREF DNB VDD VDD sg13_lv_pmos w=1u   l=0.13u  $ fast off
XMRN1 GREF UP  RN  VSS sg13_lv_nmos w=0.3u l=0.4u   $ slow on
XMRN2 RN   DNB VSS VSS sg13_lv_nmos w=0.3u l=0.4u   $ slow on

* Ground gate: GGND = DN & UPB = !(DNB | UP), high turns the NMOS switch on
XMGN1 GGND DNB VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ fast off
XMGN2 GGND UP  VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ fast off
XMGP1 GP   DNB VDD VDD sg13_lv_pmos w=0.3u l=0.4u   $ slow on
XMGP2 GGND UP  GP  VDD sg13_lv_pmos w=0.3u l=0.4u   $ slow on

* VCM gate: GCM = !(UP & DNB | DN & UPB), high turns the NMOS switch on
XMCN1 GCM UP  CN1 VSS sg13_lv_nmos w=1u   l=0.13u   $ fast off, 50 fF gate
XMCN2 CN1 DNB VSS VSS sg13_lv_nmos w=1u   l=0.13u
XMCN3 GCM DN  CN2 VSS sg13_lv_nmos w=1u   l=0.13u
XMCN4 CN2 UPB VSS VSS sg13_lv_nmos w=1u   l=0.13u
XMCP1 CP  UP  VDD VDD sg13_lv_pmos w=0.4u l=0.3u    $ slow on
XMCP2 CP  DNB VDD VDD sg13_lv_pmos w=0.4u l=0.3u
XMCP3 GCM DN  CP  VDD sg13_lv_pmos w=0.4u l=0.3u
XMCP4 GCM UPB CP  VDD sg13_lv_pmos w=0.4u l=0.3u

* Switches
* Sized for C128 (1 pF): each level settles a half-scale step within the 28 ns budget at slow_cold.
XSREF PLATE GREF VREF VDD sg13_lv_pmos w=4u  l=0.13u  $ 730 ohm at slow_cold
XSGND PLATE GGND VSS  VSS sg13_lv_nmos w=2u  l=0.13u  $ 430 ohm at slow_cold
* The VCM switch is 0.5 um long because its threshold is lowest there; at slow_cold its gate
* has only 0.58 V over VCM.
XSCM  PLATE GCM  VCM  VSS sg13_lv_nmos w=10u l=0.5u   $ 1 kohm at slow_cold

* Wire loads
XWREF GREF VSS cparasitic c=1f
XWGND GGND VSS cparasitic c=1f
XWCM  GCM  VSS cparasitic c=2f
XWPL  PLATE VSS cparasitic c=2f

.ends plate_driver
