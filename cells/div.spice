* div: fixed feedback divider, FB = VOUT / 2.75.
* Eleven equal res_high_po units, seven over four, with a dummy unit at each end (bodies to VSS)
* so that every active unit sees the same neighbours. Unit: w = 2 um, l = 180 um.
*   R_unit = rs * (l + 0.247) / w + 2 heads = 325 * 180.25 / 2 + ~0.35k ~ 29.6 kOhm (tt);
*   11 units = 326 kOhm, 10.1 uA at 3.30 V (budget 10 uA).
*   Mismatch: sigma(R)/R ~ 0.5 % / sqrt(360 um2) per unit; VOUT sigma ~ 1.4 mV (architecture, div).
* CT: MIM across the seven top units. It makes the zero that cancels the FB pole (76 kOhm against
*   the units' parasitic and the amplifier's input capacitance, 4 to 5 MHz), so the global loop keeps
*   its phase at ff_cold's 1.6 MHz crossover. Equal time constants: CT * 7R = Cpar_FB * (4R || 7R)
*   with Cpar_FB ~ 0.35 pF -> CT ~ 0.13 pF; 0.2 pF (10 x 10 um, 2 fF/um2) chosen, a mild lead.
.subckt div VOUT FB VSS
* top leg: seven units from VOUT to FB
XRT1 VOUT n1 VSS sky130_fd_pr__res_high_po w=2 l=180
XRT2 n1 n2 VSS sky130_fd_pr__res_high_po w=2 l=180
XRT3 n2 n3 VSS sky130_fd_pr__res_high_po w=2 l=180
XRT4 n3 n4 VSS sky130_fd_pr__res_high_po w=2 l=180
XRT5 n4 n5 VSS sky130_fd_pr__res_high_po w=2 l=180
XRT6 n5 n6 VSS sky130_fd_pr__res_high_po w=2 l=180
XRT7 n6 FB VSS sky130_fd_pr__res_high_po w=2 l=180
* bottom leg: four units from FB to VSS
XRB1 FB m1 VSS sky130_fd_pr__res_high_po w=2 l=180
XRB2 m1 m2 VSS sky130_fd_pr__res_high_po w=2 l=180
XRB3 m2 m3 VSS sky130_fd_pr__res_high_po w=2 l=180
XRB4 m3 VSS VSS sky130_fd_pr__res_high_po w=2 l=180
* dummies at both ends of the array, shorted to VSS
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po w=2 l=180
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po w=2 l=180
* feed-forward MIM across the top seven units (top plate on VOUT)
XCT VOUT FB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* estimated wire capacitance: FB runs ~100 um to the amplifier's input (0.1 fF/um on met2)
CW_FB FB VSS 10f
.ends div
