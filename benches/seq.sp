* seq: power sequencing from all nodes discharged
.param vdd=5 vlogic=1.8 ibias=5u seqcase=1 cl=10p
* case to sequence and wake state
.param sequence={seqcase - 5*floor((seqcase - 1)/5)}
.param wakeup={floor((seqcase - 1)/5)}
.param vinfirst={sequence <= 3 ? 1 : 0}
.param trise={sequence == 1 ? 1u : (sequence == 3 ? 100u : (sequence == 5 ? 1u : 10u))}
.param tvin={vinfirst ? 1n : 100u}
.param t18={vinfirst ? 100u : 1n}
.param enhigh={(sequence == 2) || (sequence == 5) ? 1 : 0}
.include ../cells/ilmfastrail.spice
.include ../rtl/ctrl_io.spice

* logic with the wake pins driven
.subckt ctrl_woken VDD18 VSS CLK EN CMP VINOK RAILOK PORB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 CAL DONE PGOOD WAKE WC5 WC4 WC3 WC2 WC1 WC0
XPINS VDD18 VSS CLK EN CMP VINOK RAILOK PORB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 CAL DONE PGOOD
+ clk_d en_d cmp_d vinok_d railok_d porb_d
+ t5_d t4_d t3_d t2_d t1_d t0_d tb5_d tb4_d tb3_d tb2_d tb1_d tb0_d cal_d done_d pgood_d
+ ctrl_pins
AWAKE [WAKE WC5 WC4 WC3 WC2 WC1 WC0] [wk_d wc5_d wc4_d wc3_d wc2_d wc1_d wc0_d] ctrl_wake
.model ctrl_wake adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=20p fall_delay=20p
ACTRL [clk_d en_d cmp_d vinok_d railok_d porb_d wk_d wc5_d wc4_d wc3_d wc2_d wc1_d wc0_d]
+ [t5_d t4_d t3_d t2_d t1_d t0_d tb5_d tb4_d tb3_d tb2_d tb1_d tb0_d cal_d done_d pgood_d] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_cosim.vvp"] delay=0.4n
.ends ctrl_woken

XDUT vin 0 vout vdd18 vref ibias cmp cal trim0 trim1 trim2 trim3 trim4 trim5
+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 ilmfastrail
XSAR vdd18 0 clk en cmp vinok railok porb trim0 trim1 trim2 trim3 trim4 trim5
+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 cal done pgood wake wc5 wc4 wc3 wc2 wc1 wc0 ctrl_woken

* wake request, a bench setting valid from time 0
* The logic takes it only if PORB reads high at 1 ns, which it can't while PORB follows VDD18.
VWAKE wake 0 {wakeup > 0 ? vlogic : 0}
VWC5 wc5 0 {wakeup == 1 ? vlogic : 0}
VWC4 wc4 0 {wakeup == 1 ? vlogic : 0}
VWC3 wc3 0 {wakeup == 1 ? vlogic : 0}
VWC2 wc2 0 {wakeup == 1 ? vlogic : 0}
VWC1 wc1 0 {wakeup == 1 ? vlogic : 0}
VWC0 wc0 0 {wakeup == 1 ? vlogic : 0}

* supplies, bias and clock in the case's order
VVIN vin_s 0 pwl(0 0 {tvin} 0 {tvin+trise} {vdd})
RVIN vin_s vin 1
VV18 v18_s 0 pwl(0 0 {t18} 0 {t18+1u} {vlogic})
RV18 v18_s vdd18 1
* supervisor flags tied to VDD18 until the supervisor drives them
RVOK vdd18 vinok 1
RROK vdd18 railok 1
RPOR vdd18 porb 1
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
* logic state before its first clock edge
.meas tran d_woken find v(done) at={t18+1.5u}
.meas tran b0 find v(trim0) at={t18+1.5u}
.meas tran b1 find v(trim1) at={t18+1.5u}
.meas tran b2 find v(trim2) at={t18+1.5u}
.meas tran b3 find v(trim3) at={t18+1.5u}
.meas tran b4 find v(trim4) at={t18+1.5u}
.meas tran b5 find v(trim5) at={t18+1.5u}
.meas tran woken_done param='d_woken > vlogic/2 ? 1 : 0'
.meas tran woken_code param='(b0>vlogic/2?1:0)+(b1>vlogic/2?2:0)+(b2>vlogic/2?4:0)+(b3>vlogic/2?8:0)+(b4>vlogic/2?16:0)+(b5>vlogic/2?32:0)'
.end
