* softstart: ramp and VSET clamp
.subckt softstart VIN VSS IBIAS CAL_HV VSET

* bias PBS
* ten NB units in series act as one long device, 0.5 uA
XMR1 PBS IBIAS R1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 R1 IBIAS R2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3 R2 IBIAS R3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR4 R3 IBIAS R4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR5 R4 IBIAS R5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR6 R5 IBIAS R6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR7 R6 IBIAS R7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR8 R7 IBIAS R8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR9 R8 IBIAS R9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR10 R9 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long, for matching at 0.5 uA
XMPB PBS PBS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ramp on C_SS
* I_SS, one PBS copy
XMSS RAMP PBS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.7 pF, 0.3 V/us at 0.5 uA: the rail settles in 6 to 13 us over the corners
XCSS RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
* empties C_SS in well under 1 us while CAL_HV is high
XMRS RAMP CAL_HV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA tail, two PBS copies, 1 uA
XMT1 CS PBS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 CS PBS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair in its own well on CS
* The ramp side feeds the sink's diode, so VSET above the ramp turns the sink on and VSET is the
* loop's only high-impedance node. gm about 9 uS each at 0.5 uA puts the crossover at 2 to 4 MHz.
XM1 DA VSET CS CS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 DG RAMP CS CS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummy diode, so both drains sit at one Vgs and only the tilt offsets VSET from the ramp
XMDA DA DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink on VSET, 20 times the diode
* At balance the sink carries the amplifier's full source current, about 9 tail currents at every
* corner, so k = 20 balances near equal gates and still sinks twice that at full tilt. The small
* diode keeps the gates at about 50 fF, a pole several times above the crossover.
XMD DG DG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK VSET DG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=12.32 ps=18.48

* estimated wire capacitance
CWPBS PBS VSS 5f
CWRAMP RAMP VSS 5f
CWCS CS VSS 3f
CWDG DG VSS 3f
CWDA DA VSS 2f
CWVSET VSET VSS 5f
.ends softstart
