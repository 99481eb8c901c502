* run_mode.inc: regulator in run mode, code 100000
* Place the regulator first, as in the whole bench, so that mismatch sample k draws the same die.
* code 100000 and CAL low, tied as the logic's buffers would drive them
XDUT vin 0 vout vdd18 vref ibias cmp 0 0 0 0 0 0 vdd18
+ vdd18 vdd18 vdd18 vdd18 vdd18 0 porb vinok railok ilmfastrail
* the logic's input cells
CCMP cmp 0 5f
CPORB porb 0 5f
CVINOK vinok 0 5f
CRAILOK railok 0 5f
* supplies and references, VIN and the load come from the bench
VV18 v18_s 0 {vlogic}
RV18 v18_s vdd18 1
VREF vref_s 0 1.2
RREF vref_s vref 1k
IBIAS vin ibias {ibias}
CL vout 0 {cl}
