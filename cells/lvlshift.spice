* lvlshift: AOUT and CAL level shifters
.subckt lvlshift VIN VDD18 VSS AOUT CAL CMP CAL_HV CALB_HV

* down-shifter, stage A on VIN
* Size MPA and MNA at 0.42/1 to keep AOUT's load low in cal, since AOUT's time constant
* sets the decision error there. The short channel also lowers the stage's gain.
* The price is crowbar current while AOUT sits at the trip, in cal only.
XMPA N1 AOUT VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA N1 AOUT NF VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* footer on CAL, wide and short, open in run mode
XMNF NF CAL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* down-shifter, stage B on VDD18
* W/L 4 charges CMP fast on 1.62 V of drive
XMPB CMP N1 VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate driven to VIN, small is enough
XMNB CMP N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CALN inverter on VDD18
* PMOS twice the NMOS for mobility
XMPI CALN CAL VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI CALN CAL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* up-shifter latch on VIN
* W/L 8, 1.62 V of drive against up to 5.7 V of Vsg
XMN1 CAL_HV CALN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 CALB_HV CAL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W/L 1/4, weak enough to lose to MN1 and MN2 at every corner
XMP1 CAL_HV CALB_HV VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 CALB_HV CAL_HV VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VDD18-missing detector, defaults to cal
* eight 0.42/20 in series keep the run current under 1 uA
XMDP1 P1 VDD18 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP2 P2 VDD18 P1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP3 P3 VDD18 P2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP4 P4 VDD18 P3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP5 P5 VDD18 P4 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP6 P6 VDD18 P5 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP7 P7 VDD18 P6 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP8 D VDD18 P7 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds D low while VDD18 is present
XMDN D VDD18 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* overpowers MP2 and pulls CALB_HV down
XMNU CALB_HV D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CD lifts D with a VIN ramp faster than the chain (about 1 us), so MNU turns on at once.
XCD VIN D sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* estimated wire capacitance
CW_N1 N1 VSS 1f
CW_NF NF VSS 0.5f
CW_CMP CMP VSS 2f
CW_CALN CALN VSS 1f
CW_CALHV CAL_HV VSS 3f
CW_CALBHV CALB_HV VSS 3f
CW_D D VSS 1f
.ends lvlshift
