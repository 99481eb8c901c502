* seq: power sequencing from all nodes discharged
.param vdd=5 vlogic=1.8 ibias=5u seqcase=1 cl=10p
.param never=10

* cases 1 to 15: order and wake state
.param sequence={seqcase - 5*floor((seqcase - 1)/5)}
.param wakeup={seqcase <= 15 ? floor((seqcase - 1)/5) : 0}
.param vinfirst={sequence <= 3 ? 1 : 0}
.param trise0={sequence == 1 ? 1u : (sequence == 3 ? 100u : (sequence == 5 ? 1u : 10u))}
.param enhigh0={(sequence == 2) || (sequence == 5) ? 1 : 0}

* cases 16 to 23: supervisor sequences
* 16 EN tied to VDD18, 17 VIN over 1 ms, 18 VIN dip, 19 VDD18 dip, 20 VREF at 0,
* 21 VREF with VDD18 and EN tied, 22 VREF late, 23 IBIAS absent
.param c={seqcase}
.param tvin={c <= 15 ? (vinfirst ? 1n : 100u) : (c == 17 ? 10u : 1n)}
.param trise={c <= 15 ? trise0 : (c == 17 ? 1000u : 1u)}
.param t18={c <= 15 ? (vinfirst ? 100u : 1n) : ((c == 16) || (c == 21) ? 100u : 1n)}
.param tref={c <= 15 ? t18 : ((c == 21) || (c == 22) ? 100u : 1n)}
.param vref0={c == 20 ? 0 : 1.2}
.param tib={c <= 15 ? t18 : (c == 23 ? never : (c == 21 ? 100u : 1n))}
.param entie={(c == 16) || (c == 21) ? 1 : 0}
.param enhigh={c <= 15 ? enhigh0 : 1}
.param tvdip={c == 18 ? 180u : never}
.param t18dip={c == 19 ? 180u : never}
.param iload={c >= 16 ? 400u : 0}
.param tstop={c <= 15 ? 250u : (c == 17 ? 1150u : (c == 19 ? 360u : ((c == 20) || (c == 23) ? 150u : 320u)))}
.include ../cells/ilmfastrail.spice
.include ../rtl/ctrl_io.spice

XDUT vin 0 vout vdd18 vref ibias cmp cal trim0 trim1 trim2 trim3 trim4 trim5
+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 porb vinok railok ilmfastrail
XSAR vdd18 0 clk en cmp vinok railok porb trim0 trim1 trim2 trim3 trim4 trim5
+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 cal done pgood wake wc5 wc4 wc3 wc2 wc1 wc0 ctrl_woken

* wake request, a bench setting valid from time 0
VWAKE wake 0 {wakeup > 0 ? vlogic : 0}
VWC5 wc5 0 {wakeup == 1 ? vlogic : 0}
VWC4 wc4 0 {wakeup == 1 ? vlogic : 0}
VWC3 wc3 0 {wakeup == 1 ? vlogic : 0}
VWC2 wc2 0 {wakeup == 1 ? vlogic : 0}
VWC1 wc1 0 {wakeup == 1 ? vlogic : 0}
VWC0 wc0 0 {wakeup == 1 ? vlogic : 0}

* supplies, bias and clock in the case's order, with the dips
VVIN vin_s 0 pwl(0 0 {tvin} 0 {tvin+trise} {vdd} {tvdip} {vdd} {tvdip+1u} 3.5 {tvdip+51u} 3.5
+ {tvdip+52u} {vdd})
RVIN vin_s vin 1
VV18 v18_s 0 pwl(0 0 {t18} 0 {t18+1u} {vlogic} {t18dip} {vlogic} {t18dip+1u} 0.8 {t18dip+21u} 0.8
+ {t18dip+22u} {vlogic})
RV18 v18_s vdd18 1
VREF vref_s 0 pwl(0 0 {tref} 0 {tref+1u} {vref0})
RREF vref_s vref 1k
IBIAS vin ibias pwl(0 0 {tib} 0 {tib+1u} {ibias})
VCLK clk_s 0 pulse(0 {vlogic} 3u 5n 5n 4.995u 10u)
RCLK clk_s clk 50

* EN from its source, or tied to VDD18
VEN en_s 0 pwl(0 0 {t18} 0 {t18+1u} {enhigh*vlogic})
REN en_s en {entie ? 1g : 50}
RENT vdd18 en {entie ? 50 : 1g}

* rail, and a transistor load that stops drawing at 0 V
CL vout 0 {cl}
VLD vld 0 5
ILREF vld lref {iload/10}
XMLR lref lref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLO1 vout lref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 nf=5 ad=11.6 as=14.5 pd=59.28 ps=74.1
XMLO2 vout lref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 nf=5 ad=11.6 as=14.5 pd=59.28 ps=74.1

.tran 20n {tstop} 0 50n uic
.meas tran peak_v max v(vout) from=0 to={tstop}
.meas tran vout_end_v avg v(vout) from={tstop-2u} to={tstop-0.1u}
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

.control
run
* write the waveforms for the post script
wrdata seq.txt v(vout) v(pgood) v(porb) v(vinok) v(railok) v(done) v(vdd18) v(vref) v(vin) v(en)
quit
.endc
.end
