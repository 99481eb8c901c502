* run_mode.inc: the regulator in run mode for the short benches (included, not a deck of its own).
* The regulator comes first, as in the whole bench, so that mismatch sample k draws the same die.
* The trim code is 100000 (mid-scale), tied from the rails as the logic's buffers would drive it;
* CAL is low (run: FB on the amplifier, VSET driven). CMP is loaded as by the logic's input cell.
* Each bench adds VVIN (VIN's source, through RVIN = 1 Ohm into vin), the load, and its analysis.
XDUT vin 0 vout vdd18 vref ibias cmp 0 0 0 0 0 0 vdd18
+ vdd18 vdd18 vdd18 vdd18 vdd18 0 ilmfastrail
CCMP cmp 0 5f
VV18 v18_s 0 {vlogic}
RV18 v18_s vdd18 1
VREF vref_s 0 1.2
RREF vref_s vref 1k
IBIAS vin ibias {ibias}
CL vout 0 {cl}
