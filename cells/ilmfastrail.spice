* ilmfastrail: capless LDO top level
.subckt ilmfastrail VIN VSS VOUT VDD18 VREF IBIAS CMP CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 PORB VINOK RAILOK
XEA VIN VSS IBIAS VREF FB VSET AOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 CAL_HV CALB_HV ea
XFVF VIN VSS IBIAS VSET VOUT CALB_HV CAL_HV fvf
XSS VIN VSS IBIAS CAL_HV VSET softstart
XDIV VOUT FBD RAILLO RAILHI VSS div
XLS VIN VDD18 VSS AOUT CAL CMP CAL_HV CALB_HV lvlshift
XSUP VIN VSS VDD18 VREF IBIAS RAILLO RAILHI VINOK RAILOK PORB supervisor
* global-loop probe, 0 V, FB on the amplifier's side
VPG FB FBD 0
* estimated wire capacitance between blocks
CWVSET VSET VSS 20f
CWNB IBIAS VSS 30f
CWAOUT AOUT VSS 10f
CWCAL CAL_HV VSS 20f
CWCALB CALB_HV VSS 20f
CWVOUT VOUT VSS 50f
.ends ilmfastrail
