* ----------------------------------------------------------------------------
* trim_bank.spice  3-bit binary trim bank on one DAC capacitor
* ----------------------------------------------------------------------------

.subckt trim_bank TOP PLATE T0 T1 T2 VDD VSS

* Trim elements
XC0 TOP E0 cap_cmim w=1.15u l=1.15u       $ 0.29 Cu, the smallest MIM of 1.3 um2 (MIM.f)
XC1 TOP E1 cap_cmim w=1.6u  l=1.6u        $ 0.54 Cu
XC2 TOP E2 cap_cmim w=2.2u  l=2.2u        $ 1 Cu, one unit: code 4 is nominal

* Control inverters
XMI0N T0B T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u    $ static pin, minimum size
XMI0P T0B T0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI1N T1B T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI1P T1B T1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI2N T2B T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI2P T2B T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* Enabled element follows the capacitor's bottom plate
* The NMOS is 0.5 um long because its threshold is lower there, so it still passes VCM at slow_cold.
XMG0N E0 T0  PLATE VSS sg13_lv_nmos w=0.5u l=0.5u   $ 20 kohm at slow_cold, 0.1 ns on 8 fF
XMG0P E0 T0B PLATE VDD sg13_lv_pmos w=0.5u l=0.13u  $ passes VREF
XMG1N E1 T1  PLATE VSS sg13_lv_nmos w=0.5u l=0.5u
XMG1P E1 T1B PLATE VDD sg13_lv_pmos w=0.5u l=0.13u
XMG2N E2 T2  PLATE VSS sg13_lv_nmos w=0.5u l=0.5u
XMG2P E2 T2B PLATE VDD sg13_lv_pmos w=0.5u l=0.13u

* Disabled element held at ground
XMD0 E0 T0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u     $ minimum, static
XMD1 E1 T1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMD2 E2 T2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends trim_bank
