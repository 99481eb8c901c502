* ilmfastrail: capless LDO, 4.5-5.5 V in, 3.30 V out, 400-800 uA, 10 pF (hand-written top level).
*
* Blocks (one file each): ea (error amplifier, offset-trim DAC, cal/run switches, Cg),
* fvf (folded flipped-voltage-follower pass stage), div (7R over 4R feedback divider),
* lvlshift (AOUT -> CMP down-shifter, CAL -> CAL_HV/CALB_HV up-shifter).
* The SAR logic sits outside (1.8 V domain): it reads CMP and drives CAL, TRIM[5:0] and TRIMB[5:0].
*
* Global loop: VREF -> ea -> VSET -> fvf (VOUT = VSET + Vsg(MC)) -> div (FB = VOUT/2.75) -> ea.
* Local loop: inside fvf (VOUT -> MC -> F -> MN -> X -> MP -> VOUT).
.subckt ilmfastrail VIN VSS VOUT VDD18 VREF IBIAS CMP CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5
XEA VIN VSS IBIAS VREF FB VSET AOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 CAL_HV CALB_HV ea
XFVF VIN VSS IBIAS VSET VOUT fvf
XDIV VOUT FBD VSS div
XLS VIN VDD18 VSS AOUT CAL CMP CAL_HV CALB_HV lvlshift
* global-loop probe: a 0 V source, a wire in every analysis, at the amplifier's FB input,
* where the loop bench injects (FB is the loop's input side, FBD the divider's output side)
VPG FB FBD 0
* estimated wire capacitance between blocks (met2/met3, ~0.1 fF/um)
CWVSET VSET VSS 20f
CWNB IBIAS VSS 30f
CWAOUT AOUT VSS 10f
CWCAL CAL_HV VSS 20f
CWCALB CALB_HV VSS 20f
CWVOUT VOUT VSS 50f
.ends ilmfastrail
