* supervisor: VIN lockout, VDD18 reset, VREF present, rail window
.subckt supervisor VIN VSS VDD18 VREF IBIAS RAILLO RAILHI VINOK RAILOK PORB

* bias PBS
* a tenth of an NB unit, 0.5 uA, to keep the VIN budget
XMNB PBS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long for matching the comparator tails and loads
XMPB PBS PBS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VIN lockout comparator, good when TAPV > VREF
* tail, two PBS copies, 1 uA
XMTV TSV PBS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair in weak inversion, 32 um2 a side, two halves a side for a common-centroid quad;
* with the mirror about 3 mV sigma at the input (supervisor bench, 8 dies)
XM1AV AV TAPV TSV TSV sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1BV AV TAPV TSV TSV sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2AV BV VREF TSV TSV sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2BV BV VREF TSV TSV sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror, long, so its offset stays under the pair's
XM3AV AV AV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3BV AV AV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4AV BV AV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4BV BV AV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gain stage, C high while not good; its load is a fifth of PBS, 0.1 uA
XMSV CV BV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLV CV PBS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VDD18 reset comparator, good when TAPD > VREF
XMTD TSD PBS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1AD AD TAPD TSD TSD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1BD AD TAPD TSD TSD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2AD BD VREF TSD TSD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2BD BD VREF TSD TSD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3AD AD AD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3BD AD AD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4AD BD AD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4BD BD AD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSD CD BD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLD CD PBS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rail low comparator, good when RAILLO > VREF
XMTL TSL PBS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1AL AL RAILLO TSL TSL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1BL AL RAILLO TSL TSL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2AL BL VREF TSL TSL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2BL BL VREF TSL TSL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3AL AL AL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3BL AL AL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4AL BL AL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4BL BL AL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL CL BL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLL CL PBS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rail high comparator, good when RAILHI < VREF
XMTH TSH PBS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1AH AH VREF TSH TSH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1BH AH VREF TSH TSH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2AH BH RAILHI TSH TSH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2BH BH RAILHI TSH TSH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3AH AH AH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3BH AH AH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4AH BH AH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4BH BH AH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSH CH BH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLH CH PBS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rail low hysteresis
* While RAILLO is good, BL switches 0.12 uA (a fortieth of an NB unit) out of the diode, so
* VOUT must fall 28 to 37 mV below the rising trip to clear RAILOK (supervisor bench, 4 corners).
XMHW AL BL HS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHS HS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VIN string, 39 units of 160 kOhm, 0.8 uA at 5 V
* TAPV sits 12 units up: VINOK falls at 39/12 VREF (3.90 V). While not good, MHV shorts the
* bottom unit, so VINOK rises at 38/11 VREF (4.15 V).
XRV1 VIN V38 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV2 V38 V37 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV3 V37 V36 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV4 V36 V35 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV5 V35 V34 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV6 V34 V33 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV7 V33 V32 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV8 V32 V31 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV9 V31 V30 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV10 V30 V29 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV11 V29 V28 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV12 V28 V27 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV13 V27 V26 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV14 V26 V25 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV15 V25 V24 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV16 V24 V23 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV17 V23 V22 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV18 V22 V21 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV19 V21 V20 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV20 V20 V19 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV21 V19 V18 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV22 V18 V17 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV23 V17 V16 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV24 V16 V15 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV25 V15 V14 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV26 V14 V13 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV27 V13 TAPV VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV28 TAPV V11 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV29 V11 V10 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV30 V10 V9 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV31 V9 V8 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV32 V8 V7 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV33 V7 V6 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV34 V6 V5 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV35 V5 V4 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV36 V4 V3 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV37 V3 V2 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV38 V2 V1 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XRV39 V1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=160
XMHV V1 CV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VDD18 string, 25 units of 130 kOhm, 0.55 uA at 1.8 V
* TAPD sits one unit under VDD18: PORB is asserted at 25/24 VREF (1.25 V). While not good, MHD
* shorts the bottom 19 units, so PORB is released at 6/5 VREF (1.44 V).
XRD1 VDD18 TAPD VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD2 TAPD D23 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD3 D23 D22 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD4 D22 D21 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD5 D21 D20 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD6 D20 D19 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD7 D19 D18 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD8 D18 D17 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD9 D17 D16 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD10 D16 D15 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD11 D15 D14 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD12 D14 D13 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD13 D13 D12 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD14 D12 D11 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD15 D11 D10 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD16 D10 D9 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD17 D9 D8 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD18 D8 D7 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD19 D7 D6 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD20 D6 D5 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD21 D5 D4 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD22 D4 D3 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD23 D3 D2 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD24 D2 D1 VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRD25 D1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=130
XMHD D19 CD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VREF present, DV high while VREF is under about 0.9 V
* The trip is MRD's threshold at 0.1 uA, not a ratio to VREF.
XMRD DV VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRL DV PBS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PORB release delay
* 0.1 uA charges 0.2 pF to MQI's threshold in 2 to 3.5 us once VDD18 and VREF are both good;
* either one going bad empties DL at once. DL is low by default, so PORB can't glitch high while
* the bias comes up.
XMQC DL PBS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQD DL CD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQR DL DV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCQ DL VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* inverter on VIN, DLH high while DL is low
* The weak PMOS puts the trip near MQI's threshold and bounds the crossing current on DL's slow
* edge. DLH at VIN holds PORB low even while VDD18 is too low to drive its own gates.
XMQP DLH DL VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQI DLH DL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VIN or IBIAS absent, ABS high
* MAN1 senses VIN on TAPV, so ABS holds every output low until VIN is near 3 V and the
* comparators work.
* two 0.42/20 in series, about 0.1 uA from VDD18 while both are present
XMAP1 AB1 VSS VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAP2 ABS VSS AB1 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAN1 ABS TAPV AB2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one NB unit
XMAN2 AB2 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* CAB lifts ABS with a VDD18 ramp faster than the weak pull-up, so that the output gates can't
* follow VDD18 up while VIN is absent. One NB unit empties it in tens of ns once VIN is good.
XCAB VDD18 ABS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* output gates on VDD18
* Each is a NOR of VIN-level inputs and ABS, so every output is low while VIN or IBIAS is absent.
* W/L 4 per series PMOS against 1.62 V of drive
XMOVP1 OV1 CV VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOVP2 OV2 DV OV1 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOVP3 VINOK ABS OV2 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOVN1 VINOK CV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOVN2 VINOK DV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOVN3 VINOK ABS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMORP1 OR1 CL VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMORP2 OR2 CH OR1 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMORP3 RAILOK ABS OR2 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMORN1 RAILOK CL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMORN2 RAILOK CH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMORN3 RAILOK ABS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOPP1 OP1 DLH VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOPP2 PORB ABS OP1 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOPN1 PORB DLH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOPN2 PORB ABS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire capacitance
CW_PBS PBS VSS 10f
CW_BV BV VSS 2f
CW_BD BD VSS 2f
CW_BL BL VSS 2f
CW_BH BH VSS 2f
CW_CV CV VSS 2f
CW_CD CD VSS 3f
CW_CL CL VSS 2f
CW_CH CH VSS 2f
CW_DV DV VSS 3f
CW_DL DL VSS 2f
CW_DLH DLH VSS 2f
CW_ABS ABS VSS 3f
CW_TAPV TAPV VSS 2f
CW_TAPD TAPD VSS 2f
.ends supervisor
