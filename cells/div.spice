* div: feedback divider and supervisor taps
.subckt div VOUT FB RAILLO RAILHI VSS

* 33 units of 10 kOhm, 2.85 x 87 um, chosen for area: 0.2 % sigma a unit
* upper leg, 21 units, RAILLO one unit above FB
XR1 VOUT t1 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR2 t1 t2 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR3 t2 t3 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR4 t3 t4 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR5 t4 t5 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR6 t5 t6 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR7 t6 t7 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR8 t7 t8 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR9 t8 t9 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR10 t9 t10 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR11 t10 t11 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR12 t11 t12 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR13 t12 t13 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR14 t13 t14 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR15 t14 t15 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR16 t15 t16 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR17 t16 t17 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR18 t17 t18 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR19 t18 t19 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR20 t19 RAILLO VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR21 RAILLO FB VSS sky130_fd_pr__res_high_po w=2.85 l=87
* lower leg, 12 units, RAILHI one unit below FB
XR22 FB RAILHI VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR23 RAILHI b10 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR24 b10 b9 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR25 b9 b8 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR26 b8 b7 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR27 b7 b6 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR28 b6 b5 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR29 b5 b4 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR30 b4 b3 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR31 b3 b2 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR32 b2 b1 VSS sky130_fd_pr__res_high_po w=2.85 l=87
XR33 b1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=87

* dummies at both ends
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po w=2.85 l=87
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po w=2.85 l=87

* CT: 0.4 pF feed-forward across the upper leg
* Twice the former 0.2 pF, because the 33 units carry twice the former body area and capacitance.
XCT VOUT FB sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* estimated wire capacitance
CW_FB FB VSS 10f
CW_RAILLO RAILLO VSS 5f
CW_RAILHI RAILHI VSS 5f
.ends div
