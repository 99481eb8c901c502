* ea: error amplifier with offset-trim DAC
.subckt ea VIN VSS IBIAS VREF FB VSET AOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMB0 TRIMB1
+ TRIMB2 TRIMB3 TRIMB4 TRIMB5 CAL_HV CALB_HV

* bias
* bias diode, gm/ID ~ 8 at 5 uA
XMNB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PB: two bias units in series, 2.5 uA
XMNP1 PB IBIAS SP1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP2 SP1 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID ~ 6, long for matching
XMPB PB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NC: one PB unit into a weak diode
XMPN NC PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1/8 puts FLA and FLB at 0.31 to 0.56 V
XMNC NC NC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PC: weak PMOS diode, two bias units in series
XMPC PC PC VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNP3 PC IBIAS SP2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP4 SP2 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail: four PB units, 10 uA
XMT1 CS PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 CS PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 CS PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 CS PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, common-centroid quad
* gm/ID ~ 13, 80 um2 a side for matching
XM1A FLA VREF CS CS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM1B FLA VREF CS CS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM1C FLA VREF CS CS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM1D FLA VREF CS CS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM2A FLB INN CS CS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM2B FLB INN CS CS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM2C FLB INN CS CS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM2D FLB INN CS CS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

* folding sinks: four stacks of two units a side
* 64 um2 a side at gm/ID ~ 6 for matching
* typed out by cells/ea_arrays.py (sinks)
XMSA1T FLA IBIAS SA1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA1B SA1 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA2T FLA IBIAS SA2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA2B SA2 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA3T FLA IBIAS SA3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA3B SA3 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA4T FLA IBIAS SA4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA4B SA4 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB1T FLB IBIAS SB1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB1B SB1 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB2T FLB IBIAS SB2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB2B SB2 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB3T FLB IBIAS SB3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB3B SB3 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB4T FLB IBIAS SB4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB4B SB4 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascodes, 4.5 uA
* gm/ID ~ 12, gm ro ~ 250
XMN3 LMC NC FLA VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 AOUT NC FLB VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN5: second cascode, diode side only
* Keep MN3's Vds near 2 V with MN5, because at VIN - 1.6 V its impact-ionisation current
* unbalances the mirror and the offset moves 1.5 mV/V with VIN.
XMN5 LM PC LMC VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS low-voltage cascode mirror
* gm/ID ~ 8, long for matching and ro
XMP3 PA LM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMP4 PO LM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
* cascodes, gm/ID ~ 12
XMP5 LM PC PA VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMP6 AOUT PC PO VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* replica for the trim unit current
* one PB unit, 2.5 uA
XMTR RS PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the input units' current density, 80 um2 each for matching
XMR1 RX1 VREF RS RS sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMR2 RX2 VREFM RS RS sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
* cascodes hold both replica drains at one level
XMRC1 RD1 VSS RX1 RS sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMRC2 NU VSS RX2 RS sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
* 1:1 mirror, gm/ID ~ 5, long for matching
XND1 RD1 RD1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND2 NU RD1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 16 unit diodes, weak inversion, 16 um2 each for matching
XNDU0 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU1 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU2 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU3 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU4 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU5 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU6 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU7 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU8 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU9 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU10 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU11 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU12 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU13 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU14 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU15 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* divider for dV = VREF / 73
* dummy
XRDA VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=80
* one unit VREF to VREFM
XRA VREF VREFM VSS sky130_fd_pr__res_high_po w=0.69 l=80
* 72 units VREFM to VSS, typed out by cells/ea_arrays.py (divider)
XRB1 VREFM RB1 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB6 RB5 RB6 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB7 RB6 RB7 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB8 RB7 RB8 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB9 RB8 RB9 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB10 RB9 RB10 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB11 RB10 RB11 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB12 RB11 RB12 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB13 RB12 RB13 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB14 RB13 RB14 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB15 RB14 RB15 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB16 RB15 RB16 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB17 RB16 RB17 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB18 RB17 RB18 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB19 RB18 RB19 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB20 RB19 RB20 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB21 RB20 RB21 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB22 RB21 RB22 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB23 RB22 RB23 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB24 RB23 RB24 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB25 RB24 RB25 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB26 RB25 RB26 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB27 RB26 RB27 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB28 RB27 RB28 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB29 RB28 RB29 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB30 RB29 RB30 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB31 RB30 RB31 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB32 RB31 RB32 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB33 RB32 RB33 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB34 RB33 RB34 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB35 RB34 RB35 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB36 RB35 RB36 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB37 RB36 RB37 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB38 RB37 RB38 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB39 RB38 RB39 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB40 RB39 RB40 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB41 RB40 RB41 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB42 RB41 RB42 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB43 RB42 RB43 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB44 RB43 RB44 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB45 RB44 RB45 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB46 RB45 RB46 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB47 RB46 RB47 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB48 RB47 RB48 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB49 RB48 RB49 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB50 RB49 RB50 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB51 RB50 RB51 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB52 RB51 RB52 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB53 RB52 RB53 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB54 RB53 RB54 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB55 RB54 RB55 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB56 RB55 RB56 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB57 RB56 RB57 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB58 RB57 RB58 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB59 RB58 RB59 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB60 RB59 RB60 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB61 RB60 RB61 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB62 RB61 RB62 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB63 RB62 RB63 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB64 RB63 RB64 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB65 RB64 RB65 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB66 RB65 RB66 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB67 RB66 RB67 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB68 RB67 RB68 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB69 RB68 RB69 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB70 RB69 RB70 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB71 RB70 RB71 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB72 RB71 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=80
* dummy
XRDB VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=80

* trim DAC: bit k is 2^k units
XT0_0 FLA FLB NU TRIM0 TRIMB0 VSS ea_tu
XT1_0 FLA FLB NU TRIM1 TRIMB1 VSS ea_tu
XT1_1 FLA FLB NU TRIM1 TRIMB1 VSS ea_tu
XT2_0 FLA FLB NU TRIM2 TRIMB2 VSS ea_tu
XT2_1 FLA FLB NU TRIM2 TRIMB2 VSS ea_tu
XT2_2 FLA FLB NU TRIM2 TRIMB2 VSS ea_tu
XT2_3 FLA FLB NU TRIM2 TRIMB2 VSS ea_tu
XT3_0 FLA FLB NU TRIM3 TRIMB3 VSS ea_tu
XT3_1 FLA FLB NU TRIM3 TRIMB3 VSS ea_tu
XT3_2 FLA FLB NU TRIM3 TRIMB3 VSS ea_tu
XT3_3 FLA FLB NU TRIM3 TRIMB3 VSS ea_tu
XT3_4 FLA FLB NU TRIM3 TRIMB3 VSS ea_tu
XT3_5 FLA FLB NU TRIM3 TRIMB3 VSS ea_tu
XT3_6 FLA FLB NU TRIM3 TRIMB3 VSS ea_tu
XT3_7 FLA FLB NU TRIM3 TRIMB3 VSS ea_tu
XT4_0 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_1 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_2 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_3 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_4 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_5 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_6 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_7 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_8 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_9 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_10 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_11 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_12 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_13 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_14 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_15 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT5_0 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_1 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_2 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_3 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_4 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_5 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_6 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_7 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_8 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_9 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_10 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_11 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_12 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_13 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_14 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_15 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_16 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_17 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_18 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_19 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_20 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_21 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_22 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_23 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_24 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_25 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_26 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_27 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_28 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_29 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_30 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_31 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu

* switches
* S1, S2: Ron ~ 2 kOhm at Vgs >= 3 V
XS1 FB CALB_HV INN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 VREF CAL_HV INN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* S3: transmission gate AOUT to VSET
XS3N AOUT CALB_HV VSET VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3P AOUT CAL_HV VSET VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Mpd: empties Cg within 1 us
XMPD VSET CAL_HV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cg: 42 x 42 um MIM, ~3.6 pF
XCG VSET VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42

.ends ea

* ea_tu: one trim unit
.subckt ea_tu FLA FLB NU T TB VSS
* a copy of the unit diodes
XMU D NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* steering pair, on with Vgs >= 1.06 V
XMA FLA T D VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB FLB TB D VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ea_tu
