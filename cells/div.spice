* div: feedback divider, FB = VOUT / 2.75
.subckt div VOUT FB VSS
* top leg, seven units
XRT1 VOUT n1 VSS sky130_fd_pr__res_high_po w=2 l=180
XRT2 n1 n2 VSS sky130_fd_pr__res_high_po w=2 l=180
XRT3 n2 n3 VSS sky130_fd_pr__res_high_po w=2 l=180
XRT4 n3 n4 VSS sky130_fd_pr__res_high_po w=2 l=180
XRT5 n4 n5 VSS sky130_fd_pr__res_high_po w=2 l=180
XRT6 n5 n6 VSS sky130_fd_pr__res_high_po w=2 l=180
XRT7 n6 FB VSS sky130_fd_pr__res_high_po w=2 l=180
* bottom leg, four units
XRB1 FB m1 VSS sky130_fd_pr__res_high_po w=2 l=180
XRB2 m1 m2 VSS sky130_fd_pr__res_high_po w=2 l=180
XRB3 m2 m3 VSS sky130_fd_pr__res_high_po w=2 l=180
XRB4 m3 VSS VSS sky130_fd_pr__res_high_po w=2 l=180
* dummies at both ends
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po w=2 l=180
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po w=2 l=180
* CT: 0.2 pF feed-forward, above the 0.13 pF that cancels the FB pole
XCT VOUT FB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* FB wire, ~100 um to the amplifier
CW_FB FB VSS 10f
.ends div
