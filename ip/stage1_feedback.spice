.subckt stage1_feedback vdd vss vref in sum out ibias

* INPUT CAPACITOR C1
XC1_1 in sum cap_cmim w=25.8u l=25.8u ; 100 units of 1 pF, gain 40 dB
XC1_2 in sum cap_cmim w=25.8u l=25.8u
XC1_3 in sum cap_cmim w=25.8u l=25.8u
XC1_4 in sum cap_cmim w=25.8u l=25.8u
XC1_5 in sum cap_cmim w=25.8u l=25.8u
XC1_6 in sum cap_cmim w=25.8u l=25.8u
XC1_7 in sum cap_cmim w=25.8u l=25.8u
XC1_8 in sum cap_cmim w=25.8u l=25.8u
XC1_9 in sum cap_cmim w=25.8u l=25.8u
XC1_10 in sum cap_cmim w=25.8u l=25.8u
XC1_11 in sum cap_cmim w=25.8u l=25.8u
XC1_12 in sum cap_cmim w=25.8u l=25.8u
XC1_13 in sum cap_cmim w=25.8u l=25.8u
XC1_14 in sum cap_cmim w=25.8u l=25.8u
XC1_15 in sum cap_cmim w=25.8u l=25.8u
XC1_16 in sum cap_cmim w=25.8u l=25.8u
XC1_17 in sum cap_cmim w=25.8u l=25.8u
XC1_18 in sum cap_cmim w=25.8u l=25.8u
XC1_19 in sum cap_cmim w=25.8u l=25.8u
XC1_20 in sum cap_cmim w=25.8u l=25.8u
XC1_21 in sum cap_cmim w=25.8u l=25.8u
XC1_22 in sum cap_cmim w=25.8u l=25.8u
XC1_23 in sum cap_cmim w=25.8u l=25.8u
XC1_24 in sum cap_cmim w=25.8u l=25.8u
XC1_25 in sum cap_cmim w=25.8u l=25.8u
XC1_26 in sum cap_cmim w=25.8u l=25.8u
XC1_27 in sum cap_cmim w=25.8u l=25.8u
XC1_28 in sum cap_cmim w=25.8u l=25.8u
XC1_29 in sum cap_cmim w=25.8u l=25.8u
XC1_30 in sum cap_cmim w=25.8u l=25.8u
XC1_31 in sum cap_cmim w=25.8u l=25.8u
XC1_32 in sum cap_cmim w=25.8u l=25.8u
XC1_33 in sum cap_cmim w=25.8u l=25.8u
XC1_34 in sum cap_cmim w=25.8u l=25.8u
XC1_35 in sum cap_cmim w=25.8u l=25.8u
XC1_36 in sum cap_cmim w=25.8u l=25.8u
XC1_37 in sum cap_cmim w=25.8u l=25.8u
XC1_38 in sum cap_cmim w=25.8u l=25.8u
XC1_39 in sum cap_cmim w=25.8u l=25.8u
XC1_40 in sum cap_cmim w=25.8u l=25.8u
XC1_41 in sum cap_cmim w=25.8u l=25.8u
XC1_42 in sum cap_cmim w=25.8u l=25.8u
XC1_43 in sum cap_cmim w=25.8u l=25.8u
XC1_44 in sum cap_cmim w=25.8u l=25.8u
XC1_45 in sum cap_cmim w=25.8u l=25.8u
XC1_46 in sum cap_cmim w=25.8u l=25.8u
XC1_47 in sum cap_cmim w=25.8u l=25.8u
XC1_48 in sum cap_cmim w=25.8u l=25.8u
XC1_49 in sum cap_cmim w=25.8u l=25.8u
XC1_50 in sum cap_cmim w=25.8u l=25.8u
XC1_51 in sum cap_cmim w=25.8u l=25.8u
XC1_52 in sum cap_cmim w=25.8u l=25.8u
XC1_53 in sum cap_cmim w=25.8u l=25.8u
XC1_54 in sum cap_cmim w=25.8u l=25.8u
XC1_55 in sum cap_cmim w=25.8u l=25.8u
XC1_56 in sum cap_cmim w=25.8u l=25.8u
XC1_57 in sum cap_cmim w=25.8u l=25.8u
XC1_58 in sum cap_cmim w=25.8u l=25.8u
XC1_59 in sum cap_cmim w=25.8u l=25.8u
XC1_60 in sum cap_cmim w=25.8u l=25.8u
XC1_61 in sum cap_cmim w=25.8u l=25.8u
XC1_62 in sum cap_cmim w=25.8u l=25.8u
XC1_63 in sum cap_cmim w=25.8u l=25.8u
XC1_64 in sum cap_cmim w=25.8u l=25.8u
XC1_65 in sum cap_cmim w=25.8u l=25.8u
XC1_66 in sum cap_cmim w=25.8u l=25.8u
XC1_67 in sum cap_cmim w=25.8u l=25.8u
XC1_68 in sum cap_cmim w=25.8u l=25.8u
XC1_69 in sum cap_cmim w=25.8u l=25.8u
XC1_70 in sum cap_cmim w=25.8u l=25.8u
XC1_71 in sum cap_cmim w=25.8u l=25.8u
XC1_72 in sum cap_cmim w=25.8u l=25.8u
XC1_73 in sum cap_cmim w=25.8u l=25.8u
XC1_74 in sum cap_cmim w=25.8u l=25.8u
XC1_75 in sum cap_cmim w=25.8u l=25.8u
XC1_76 in sum cap_cmim w=25.8u l=25.8u
XC1_77 in sum cap_cmim w=25.8u l=25.8u
XC1_78 in sum cap_cmim w=25.8u l=25.8u
XC1_79 in sum cap_cmim w=25.8u l=25.8u
XC1_80 in sum cap_cmim w=25.8u l=25.8u
XC1_81 in sum cap_cmim w=25.8u l=25.8u
XC1_82 in sum cap_cmim w=25.8u l=25.8u
XC1_83 in sum cap_cmim w=25.8u l=25.8u
XC1_84 in sum cap_cmim w=25.8u l=25.8u
XC1_85 in sum cap_cmim w=25.8u l=25.8u
XC1_86 in sum cap_cmim w=25.8u l=25.8u
XC1_87 in sum cap_cmim w=25.8u l=25.8u
XC1_88 in sum cap_cmim w=25.8u l=25.8u
XC1_89 in sum cap_cmim w=25.8u l=25.8u
XC1_90 in sum cap_cmim w=25.8u l=25.8u
XC1_91 in sum cap_cmim w=25.8u l=25.8u
XC1_92 in sum cap_cmim w=25.8u l=25.8u
XC1_93 in sum cap_cmim w=25.8u l=25.8u
XC1_94 in sum cap_cmim w=25.8u l=25.8u
XC1_95 in sum cap_cmim w=25.8u l=25.8u
XC1_96 in sum cap_cmim w=25.8u l=25.8u
XC1_97 in sum cap_cmim w=25.8u l=25.8u
XC1_98 in sum cap_cmim w=25.8u l=25.8u
XC1_99 in sum cap_cmim w=25.8u l=25.8u
XC1_100 in sum cap_cmim w=25.8u l=25.8u

* FEEDBACK
XC2 out sum cap_cmim w=25.8u l=25.8u ; one 1 pF unit, shot noise of the gate current into 100 pF
XPR sum out vref ibias vdd vss pseudores

* LOAD
XCL1 out vss cap_cmim w=12.91u l=12.91u ; 22 units of 250 fF, with the 18 units of stage 2 C1b, CL = 40 units (10 pF)
XCL2 out vss cap_cmim w=12.91u l=12.91u
XCL3 out vss cap_cmim w=12.91u l=12.91u
XCL4 out vss cap_cmim w=12.91u l=12.91u
XCL5 out vss cap_cmim w=12.91u l=12.91u
XCL6 out vss cap_cmim w=12.91u l=12.91u
XCL7 out vss cap_cmim w=12.91u l=12.91u
XCL8 out vss cap_cmim w=12.91u l=12.91u
XCL9 out vss cap_cmim w=12.91u l=12.91u
XCL10 out vss cap_cmim w=12.91u l=12.91u
XCL11 out vss cap_cmim w=12.91u l=12.91u
XCL12 out vss cap_cmim w=12.91u l=12.91u
XCL13 out vss cap_cmim w=12.91u l=12.91u
XCL14 out vss cap_cmim w=12.91u l=12.91u
XCL15 out vss cap_cmim w=12.91u l=12.91u
XCL16 out vss cap_cmim w=12.91u l=12.91u
XCL17 out vss cap_cmim w=12.91u l=12.91u
XCL18 out vss cap_cmim w=12.91u l=12.91u
XCL19 out vss cap_cmim w=12.91u l=12.91u
XCL20 out vss cap_cmim w=12.91u l=12.91u
XCL21 out vss cap_cmim w=12.91u l=12.91u
XCL22 out vss cap_cmim w=12.91u l=12.91u

* WIRE LOADS
XW1 sum vss cparasitic c=20f
XW2 out vss cparasitic c=20f
XW3 in vss cparasitic c=20f
.ends
