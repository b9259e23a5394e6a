* ----------------------------------------------------------------------------
* cap_array.spice  one side of the split DAC, generated
* ----------------------------------------------------------------------------
* Typed out by tools/gen_cap_array.py; edit the script, not this file.
* Wire loads come from the extracted layout (tools/draw_cap_array.py).

.include trim_bank.spice

.subckt cap_array TOP B128 B64 B32 B16 B8 B4 B2 BD1 BD0 MERGE TR128_0 TR128_1 TR128_2 TR64_0 TR64_1 TR64_2 VDD VSS

* MERGE buffer
XMIN MERGEB   MERGE  VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ first stage, minimum
XMIP MERGEB   MERGE  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMBN MERGEBUF MERGEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives one small gate
XMBP MERGEBUF MERGEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* Merging switch
* The NMOS carries the top plate near mid-rail after step 2, where the PMOS is
* nearly off at slow_cold, so it is the wider device. Two fingers each, with the
* shared diffusion on the sub-DAC node. Every extra width adds channel charge at
* the merge.
XMMN SUB MERGEBUF TOP VSS sg13_lv_nmos w=0.9u l=0.13u ng=2 $ settles the merged sub-DAC in 31 ns at slow_cold
XMMP SUB MERGEB   TOP VDD sg13_lv_pmos w=0.6u l=0.13u ng=2 $ passes the top plate near 1.0 V

* Charge dummies
* Each returns the channel charge of its switch device at the merge, so the
* top-plate step halves.
XMDN TOP MERGEB   TOP VSS sg13_lv_nmos w=0.9u l=0.13u
XMDP TOP MERGEBUF TOP VDD sg13_lv_pmos w=0.6u l=0.13u

* Trim banks
* C128 and C64 are drawn one unit short, so trim code 4 makes them whole.
XT128 TOP B128 TR128_0 TR128_1 TR128_2 VDD VSS trim_bank
XT64  TOP B64  TR64_0  TR64_1  TR64_2  VDD VSS trim_bank

* Units of 2.2 x 2.2 um (7.6 fF) match to 0.45%, so the untrimmed DNL stays near 0.2 LSB.

* C128, 127 units
XUC128_1 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_2 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_3 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_4 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_5 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_6 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_7 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_8 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_9 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_10 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_11 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_12 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_13 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_14 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_15 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_16 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_17 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_18 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_19 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_20 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_21 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_22 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_23 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_24 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_25 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_26 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_27 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_28 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_29 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_30 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_31 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_32 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_33 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_34 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_35 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_36 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_37 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_38 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_39 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_40 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_41 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_42 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_43 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_44 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_45 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_46 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_47 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_48 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_49 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_50 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_51 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_52 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_53 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_54 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_55 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_56 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_57 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_58 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_59 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_60 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_61 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_62 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_63 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_64 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_65 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_66 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_67 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_68 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_69 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_70 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_71 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_72 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_73 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_74 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_75 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_76 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_77 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_78 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_79 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_80 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_81 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_82 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_83 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_84 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_85 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_86 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_87 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_88 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_89 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_90 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_91 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_92 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_93 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_94 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_95 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_96 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_97 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_98 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_99 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_100 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_101 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_102 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_103 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_104 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_105 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_106 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_107 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_108 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_109 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_110 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_111 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_112 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_113 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_114 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_115 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_116 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_117 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_118 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_119 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_120 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_121 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_122 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_123 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_124 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_125 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_126 TOP B128 cap_cmim w=2.2u l=2.2u
XUC128_127 TOP B128 cap_cmim w=2.2u l=2.2u

* C64, 63 units
XUC64_1 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_2 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_3 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_4 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_5 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_6 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_7 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_8 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_9 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_10 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_11 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_12 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_13 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_14 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_15 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_16 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_17 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_18 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_19 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_20 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_21 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_22 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_23 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_24 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_25 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_26 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_27 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_28 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_29 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_30 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_31 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_32 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_33 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_34 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_35 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_36 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_37 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_38 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_39 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_40 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_41 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_42 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_43 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_44 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_45 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_46 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_47 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_48 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_49 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_50 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_51 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_52 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_53 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_54 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_55 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_56 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_57 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_58 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_59 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_60 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_61 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_62 TOP B64 cap_cmim w=2.2u l=2.2u
XUC64_63 TOP B64 cap_cmim w=2.2u l=2.2u

* C32, 32 units
XUC32_1 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_2 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_3 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_4 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_5 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_6 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_7 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_8 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_9 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_10 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_11 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_12 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_13 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_14 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_15 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_16 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_17 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_18 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_19 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_20 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_21 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_22 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_23 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_24 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_25 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_26 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_27 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_28 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_29 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_30 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_31 TOP B32 cap_cmim w=2.2u l=2.2u
XUC32_32 TOP B32 cap_cmim w=2.2u l=2.2u

* C16, 16 units
XUC16_1 TOP B16 cap_cmim w=2.2u l=2.2u
XUC16_2 TOP B16 cap_cmim w=2.2u l=2.2u
XUC16_3 TOP B16 cap_cmim w=2.2u l=2.2u
XUC16_4 TOP B16 cap_cmim w=2.2u l=2.2u
XUC16_5 TOP B16 cap_cmim w=2.2u l=2.2u
XUC16_6 TOP B16 cap_cmim w=2.2u l=2.2u
XUC16_7 TOP B16 cap_cmim w=2.2u l=2.2u
XUC16_8 TOP B16 cap_cmim w=2.2u l=2.2u
XUC16_9 TOP B16 cap_cmim w=2.2u l=2.2u
XUC16_10 TOP B16 cap_cmim w=2.2u l=2.2u
XUC16_11 TOP B16 cap_cmim w=2.2u l=2.2u
XUC16_12 TOP B16 cap_cmim w=2.2u l=2.2u
XUC16_13 TOP B16 cap_cmim w=2.2u l=2.2u
XUC16_14 TOP B16 cap_cmim w=2.2u l=2.2u
XUC16_15 TOP B16 cap_cmim w=2.2u l=2.2u
XUC16_16 TOP B16 cap_cmim w=2.2u l=2.2u

* C8, 8 units
XUC8_1 TOP B8 cap_cmim w=2.2u l=2.2u
XUC8_2 TOP B8 cap_cmim w=2.2u l=2.2u
XUC8_3 TOP B8 cap_cmim w=2.2u l=2.2u
XUC8_4 TOP B8 cap_cmim w=2.2u l=2.2u
XUC8_5 TOP B8 cap_cmim w=2.2u l=2.2u
XUC8_6 TOP B8 cap_cmim w=2.2u l=2.2u
XUC8_7 TOP B8 cap_cmim w=2.2u l=2.2u
XUC8_8 TOP B8 cap_cmim w=2.2u l=2.2u

* C4, 4 units
XUC4_1 TOP B4 cap_cmim w=2.2u l=2.2u
XUC4_2 TOP B4 cap_cmim w=2.2u l=2.2u
XUC4_3 TOP B4 cap_cmim w=2.2u l=2.2u
XUC4_4 TOP B4 cap_cmim w=2.2u l=2.2u

* C2, 2 units
XUC2_1 SUB B2 cap_cmim w=2.2u l=2.2u
XUC2_2 SUB B2 cap_cmim w=2.2u l=2.2u

* D1, 1 unit
XUD1_1 SUB BD1 cap_cmim w=2.2u l=2.2u

* D0, 1 unit
XUD0_1 SUB BD0 cap_cmim w=2.2u l=2.2u

.ends cap_array
