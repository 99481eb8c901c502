* lvlshift: level shifters between the regulator's VIN domain (4.3 to 5.7 V) and the 1.8 V logic.
*
* Down (comparator path, used in cal): AOUT (error amplifier output, 0 .. VIN) -> CMP (0 / VDD18).
*   Stage A: 5 V inverter on VIN, its NMOS footer gated by CAL. In run mode CAL = 0, the footer is
*   open and no current flows although AOUT sits mid-rail (about 2.1 V): N1 is held at VIN by MPA.
*   Stage B: 5 V inverter on VDD18; its PMOS sees a gate at VIN in run mode (off, Vsg < 0).
*   Two inversions: CMP = 1 when AOUT is above the trip point (about 2.0 V at 5 V, moving about
*   0.4 V per volt of VIN; the amplifier's >= 70 dB gain makes that shift negligible at its input).
*   AOUT sees only MPA's and MNA's gates (W*L = 0.42 um2 each): 3.9 to 4.9 fF at the trip over the
*   corners, where the stage's gain multiplies its gate-drain overlap.
* Up (switch drive): CAL (1.62 .. 1.98 V logic) -> CAL_HV / CALB_HV (0 / VIN).
*   Cross-coupled 5 V PMOS (MP1, MP2) with NMOS pull-downs MN1 (gate CALN) and MN2 (gate CAL); CALN
*   from an inverter on VDD18 inside the cell. CAL = 1: CAL_HV = VIN, CALB_HV = 0.
*   The pull-downs must win against an on PMOS latch device with 1.62 V of gate drive, slow and
*   cold, against a 5.7 V input: long weak PMOS (W/L = 1/4), wide short NMOS (W/L = 4/0.5).
* Default while VDD18 is absent (CAL = CALN = 0, both pull-downs open, the latch would float):
*   detector D = "VDD18 missing". A chain of eight long PMOS (gates on VDD18) pulls D to VIN unless
*   MDN (gate VDD18) holds it low; D then drives MNU, which pulls CALB_HV down, and the latch
*   resolves to cal (CAL_HV = VIN) with no logic, also when VDD18 is lost after run mode.
*   CD, a MIM from VIN to D, lifts D at once on a fast VIN ramp, before the slow chain can.
*   Cost with VDD18 present: the chain's current (gate at VDD18 lowers its Vsg to VIN - VDD18),
*   0.08 to 0.41 uA over the four corners at 4.3 to 5.7 V; it is the cell's only static current
*   from VIN in run mode (budget 1 uA).
*
* Devices: nf = 1; ad = as = 0.29 * w (um2), pd = ps = 2 * (w + 0.29) (um). Wire capacitances are
* estimates at 0.1 fF/um of met1/met2 route, to be dropped once the cell is drawn.
.subckt lvlshift VIN VDD18 VSS AOUT CAL CMP CAL_HV CALB_HV

*** Down-shifter, stage A (VIN domain, enabled by CAL)
* MPA: pull-up, W/L = 0.42/1, the narrowest device and a short channel, to keep AOUT's capacitance
*   in cal small: AOUT is the comparator's node there and its time constant sets the decision error
*   (docs/design-notes.md, comparator settling). At 0.5/2 the stage loaded AOUT with 8.8 to 12.0 fF
*   at the trip (Miller included); at 0.42/1 with 3.9 to 4.9 fF, since the shorter channel also
*   lowers the stage's gain. The price is the crowbar current while AOUT sits at the trip, 14 to
*   45 uA over the corners in the ea bench's operating point (8 to 28 uA at 0.5/2), in cal only.
*   Holds N1 at VIN in run mode (Vsg = VIN - 2.1 V >= 2.2 V).
XMPA N1 AOUT VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MNA: input pull-down, same W/L as MPA for the same reason; with the footer in series the trip lands
*   at 1.9 to 2.3 V over the corners.
XMNA N1 AOUT NF VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MNF: footer gated by CAL (1.62 V at worst): wide and short so that it drops little in series
*   with MNA; open in run mode, which removes the crowbar path.
XMNF NF CAL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

*** Down-shifter, stage B (VDD18 domain)
* MPB: 1.62 V of gate drive when N1 = 0; W/L = 4 charges CMP (a hd cell input, a few fF) fast.
XMPB CMP N1 VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MNB: gate driven to VIN when N1 is high: small is enough.
XMNB CMP N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** Up-shifter: CALN = not CAL, on VDD18
* MPI/MNI: inverter on VDD18; 5 V devices with 1.62 V drive, PMOS twice the NMOS for mobility.
XMPI CALN CAL VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI CALN CAL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** Up-shifter latch (VIN domain)
* MN1/MN2: pull-downs, 1.62 V gate drive against a PMOS with up to 5.7 V of Vsg: W/L = 8.
XMN1 CAL_HV CALN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 CALB_HV CAL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MP1/MP2: cross-coupled loads, W/L = 1/4: weak enough to lose to MN1/MN2 with 1.62 V logic at
*   5.7 V in every corner and in sf at -40 C (which still switches with 1.2 V logic), strong
*   enough to charge the switch gates (about 50 fF) in 4 to 9 ns.
XMP1 CAL_HV CALB_HV VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 CALB_HV CAL_HV VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** VDD18-missing detector: default to cal
* MDP1..8: pull-up chain, eight W/L = 0.42/20 in series (L = 160 um in all), gates on VDD18:
*   0.08 to 0.41 uA with VDD18 present (Vsg = VIN - VDD18; 0.49 uA at ff, -40 C, 5.7 V with
*   1.62 V logic), full strength when VDD18 is 0.
*   Four in series gave 0.71 uA at ff_cold and 0.99 uA at ff -40 C, 5.7 V, 1.62 V: too close to 1 uA.
XMDP1 P1 VDD18 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP2 P2 VDD18 P1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP3 P3 VDD18 P2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP4 P4 VDD18 P3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP5 P5 VDD18 P4 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP6 P6 VDD18 P5 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP7 P7 VDD18 P6 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP8 D VDD18 P7 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MDN: holds D low while VDD18 is present; W/L = 1/1 carries the chain's current at a few mV.
XMDN D VDD18 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MNU: with D at VIN it overpowers MP2 (W/L 1/4) and pulls CALB_HV down; MP1 then lifts CAL_HV.
XMNU CALB_HV D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CD: MIM from VIN to D (top plate on VIN), 5 x 5 um, 50 fF. The chain is slow (about 175 fF of
*   its own channel through 160 um of L: ~1 us); on a VIN ramp faster than that, CD lifts D with
*   VIN, MNU turns on at once and CALB_HV stays low. With VDD18 present MDN holds D: a 1 V/100 ns
*   edge on VIN injects 0.5 uA; a 1.4 V/100 ns edge moves D by 13 mV at most (ss, 125 C).
XCD VIN D sky130_fd_pr__cap_mim_m3_1 w=5 l=5

*** Estimated wire capacitances (0.1 fF/um)
CW_N1 N1 VSS 1f
CW_NF NF VSS 0.5f
CW_CMP CMP VSS 2f
CW_CALN CALN VSS 1f
CW_CALHV CAL_HV VSS 3f
CW_CALBHV CALB_HV VSS 3f
CW_D D VSS 1f
.ends lvlshift
