* ----------------------------------------------------------------------------
* preamp.spice  PMOS-input preamplifier with ratio-set gain
* ----------------------------------------------------------------------------

.subckt preamp INP INN OUTP OUTN VDD VSS

* Bias
* The tail current comes from a plain resistor, so nothing here needs a start-up.
XRB   BIAS VSS VSS   rhigh        w=0.5u l=192u  $ 0.62 Mohm, 1.1 uA at typical
XMB   BIAS BIAS VDD VDD sg13_lv_pmos w=1u  l=1u
XMT   TAIL BIAS VDD VDD sg13_lv_pmos w=16u l=1u  $ 1:16, weak inversion for a low saturation voltage

* Input pair
* The wells sit on TAIL to remove the body effect. At slow_cold and 0.55 V common mode
* the tail keeps only 60 mV and its current falls by a quarter. The pair stays near weak
* inversion, so the ratio-set gain below and the offset hardly move.
XM1   OUTN INP TAIL TAIL sg13_lv_pmos w=10u l=0.2u  $ noise against input capacitance, 22 fF
XM2   OUTP INN TAIL TAIL sg13_lv_pmos w=10u l=0.2u

* Loads
* Diodes with a cross-coupled pair of 0.76 of their width set the gain near 6 by a width
* ratio, so it holds over corners and common mode. Long channels keep the ratio matched.
XMD1  OUTN OUTN VSS VSS sg13_lv_nmos w=2.5u l=1u
XMD2  OUTP OUTP VSS VSS sg13_lv_nmos w=2.5u l=1u
XMC1  OUTN OUTP VSS VSS sg13_lv_nmos w=1.9u l=1u
XMC2  OUTP OUTN VSS VSS sg13_lv_nmos w=1.9u l=1u

* Wire loads
XWT   TAIL VSS cparasitic c=2f
XWP   OUTP VSS cparasitic c=2f
XWN   OUTN VSS cparasitic c=2f

.ends preamp
