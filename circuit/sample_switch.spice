* ----------------------------------------------------------------------------
* sample_switch.spice  bootstrapped NMOS sampling switch, one side
* ----------------------------------------------------------------------------

.subckt sample_switch VIN VOUT SAMPLE VDD VSS

* Control buffer
XMB1N SAMPLEB SAMPLE  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB1P SAMPLEB SAMPLE  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMB2N SAMPLEI SAMPLEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB2P SAMPLEI SAMPLEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMB3N HOLD    SAMPLEI VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMB3P HOLD    SAMPLEI VDD VDD sg13_lv_pmos w=1.2u l=0.13u

* Delayed hold for the bottom plate
* MBN must wait until MI is off, or it pulls the input down through MI while the
* main switch is still closing.
XMD1N HOLDBD  HOLD    VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMD1P HOLDBD  HOLD    VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCD   HOLDBD  VSS     cap_cmim w=3u l=3u                 $ 13 fF, about 0.3 ns
XMD2N HOLDD   HOLDBD  VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMD2P HOLDD   HOLDBD  VDD VDD sg13_lv_pmos w=1.2u l=0.13u

* Main switch
* Minimum length leaks least here (reverse short-channel effect). The width is set by hold
* leakage at fast_hot with the top plate near ground after step 2. At slow_cold Ron is about
* 2.4 kohm on 2 pF, a 5 ns time constant against the 250 ns track.
XMS   VOUT GATE VIN VSS sg13_lv_nmos w=0.65u l=0.13u

* Boost capacitor, recharged to VDD in hold
* Its bottom plate carries the larger parasitic, so it sits on the driven node.
XCB   BOOST  BOTTOM cap_cmim w=12u l=12u                 $ 216 fF, about 20 times the gate node
XMCH  BOOST  GATE  VDD    BOOST sg13_lv_pmos w=0.3u l=1u $ weak, so it barely moves BOTTOM at turn-off
XMBN  BOTTOM HOLDD VSS    VSS   sg13_lv_nmos w=0.5u l=0.13u

* Bootstrap loop
* MXS starts the loop through a PMOS, so no gate at VDD faces an input below ground.
XMI   BOTTOM GATE  VIN    VSS   sg13_lv_nmos w=0.5u l=0.13u
XMGT  GATE   PGATE BOOST  BOOST sg13_lv_pmos w=0.5u l=0.13u
XMXN  PGATE  GATE  BOTTOM VSS   sg13_lv_nmos w=0.3u l=0.13u
XMXS  PGATE  HOLD  BOTTOM BOOST sg13_lv_pmos w=0.3u l=0.13u
XMXP  PGATE  GATE  BOOST  BOOST sg13_lv_pmos w=0.3u l=0.5u  $ weak, loses to MXS at turn-on

* Cascoded gate pull-down
* MPK holds CASC at VDD while sampling, so MPDC sees no more than the input across it.
XMPDC GATE   VDD   CASC   VSS   sg13_lv_nmos w=0.6u l=0.13u
XMPD  CASC   HOLD  VSS    VSS   sg13_lv_nmos w=0.6u l=0.13u
XMPK  CASC   HOLD  VDD    VDD   sg13_lv_pmos w=0.3u l=0.13u

* Wire loads
* BOOST includes the well of the boosted PMOS devices.
XWBOOST  BOOST  VSS cparasitic c=4f
XWBOTTOM BOTTOM VSS cparasitic c=2f
XWGATE   GATE   VSS cparasitic c=1f
XWPGATE  PGATE  VSS cparasitic c=0.5f
XWHOLD   HOLD   VSS cparasitic c=1f

.ends sample_switch
