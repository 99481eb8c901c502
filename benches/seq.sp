* seq: power sequencing with the logic, from all nodes discharged (uic); the rail must never pass 3.6 V
*
* Cases (row condition seqcase):
*   1  VIN first, 0 -> {vdd} in 1 us; VDD18, IBIAS at 100 us; EN low
*   2  VIN first, 0 -> {vdd} in 10 us; VDD18, IBIAS at 100 us; EN tied to VDD18 (high from the start)
*   3  VIN first, 0 -> {vdd} in 100 us; VDD18, IBIAS at 100 us, while VIN still ramps; EN low
*   4  VDD18, IBIAS first; VIN 0 -> {vdd} in 10 us at 100 us; EN low
*   5  VDD18, IBIAS first; VIN 0 -> {vdd} in 1 us at 100 us; EN tied to VDD18
* IBIAS is drawn from VIN as in every bench; before VIN it flows from VIN's source at 0 V.
* Figures: peak_v (highest output over the run), vout_end_v (output at the end), case.
.param vdd=5 vlogic=1.8 ibias=5u seqcase=1 cl=10p
.param vinfirst={seqcase <= 3 ? 1 : 0}
.param trise={seqcase == 1 ? 1u : (seqcase == 3 ? 100u : (seqcase == 5 ? 1u : 10u))}
.param tvin={vinfirst ? 1n : 100u}
.param t18={vinfirst ? 100u : 1n}
.param enhigh={(seqcase == 2) || (seqcase == 5) ? 1 : 0}
.include ../cells/ilmfastrail.spice
.include ../rtl/sar_trim_io.spice

XDUT vin 0 vout vdd18 vref ibias cmp cal trim0 trim1 trim2 trim3 trim4 trim5
+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 ilmfastrail
XSAR vdd18 0 clk en cmp trim0 trim1 trim2 trim3 trim4 trim5
+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 cal done sar_trim_io

VVIN vin_s 0 pwl(0 0 {tvin} 0 {tvin+trise} {vdd})
RVIN vin_s vin 1
VV18 v18_s 0 pwl(0 0 {t18} 0 {t18+1u} {vlogic})
RV18 v18_s vdd18 1
VREF vref_s 0 pwl(0 0 {t18} 0 {t18+1u} 1.2)
RREF vref_s vref 1k
IBIAS vin ibias pwl(0 0 {t18} 0 {t18+1u} {ibias})
VCLK clk_s 0 pulse(0 {vlogic} 3u 5n 5n 4.995u 10u)
RCLK clk_s clk 50
VEN en_s 0 pwl(0 0 {t18} 0 {t18+1u} {enhigh*vlogic})
REN en_s en 50
CL vout 0 {cl}

.tran 20n 250u 0 50n uic
.meas tran peak_v max v(vout) from=0 to=250u
.meas tran vout_end_v find v(vout) at=250u
.meas tran case param='seqcase'
.end
