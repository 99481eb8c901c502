* whole: regulator and logic, power-up to load
.param vdd=5 vlogic=1.8 ibias=5u cl=10p
.param ten=25u tl1={ten+110u} tl2={ten+125u} tstop={ten+140u}
* EN tied to VDD18 (entied = 1) and the clock's first edge (clkph) for the tied case
.param entied=0 clkph=3u
.include ../cells/ilmfastrail.spice
.include ../rtl/ctrl_io.spice

* Place the regulator first, so that mismatch sample k draws the same die as in untrimmed.
XDUT vin 0 vout vdd18 vref ibias cmp cal trim0 trim1 trim2 trim3 trim4 trim5
+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 porb vinok railok ilmfastrail
XSAR vdd18 0 clk en cmp vinok railok porb trim0 trim1 trim2 trim3 trim4 trim5
+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 cal done pgood ctrl_io

* supplies and references
VVIN vin_s 0 pwl(0 0 1u {vdd})
RVIN vin_s vin 1
VV18 v18_s 0 pwl(0 0 1u {vlogic})
RV18 v18_s vdd18 1
VREF vref_s 0 pwl(0 0 1u 1.2)
RREF vref_s vref 1k
IBIAS vin ibias pwl(0 0 1u {ibias})
VCLK clk_s 0 pulse(0 {vlogic} {clkph} 5n 5n 4.995u 10u)
RCLK clk_s clk 50
* EN after the third CLK edge, or tied to VDD18
VEN en_s 0 pwl(0 0 {ten} 0 {ten+5n} {vlogic})
REN en_s en {entied ? 1g : 50}
RENT vdd18 en {entied ? 50 : 1g}

* rail and load, VLS reads the load current
CL vout 0 {cl}
VLS vout vl 0
ILOAD vl 0 pwl(0 0 {tl1} 0 {tl1+100n} 400u {tl2} 400u {tl2+100n} 800u)

.tran 10n {tstop} 0 50n

.meas tran t_clk3 when v(clk)={vlogic/2} rise=3
.meas tran t_en when v(en)={vlogic/2} rise=1
.meas tran en_margin_us param='(t_en - t_clk3)*1e6'
.meas tran t_cal_s trig v(en) val={vlogic/2} rise=1 targ v(done) val={vlogic/2} rise=1
.meas tran t_cal_us param='t_cal_s*1e6'
.meas tran vout_400_v avg v(vout) from={tl2-5u} to={tl2}
.meas tran vout_800_v avg v(vout) from={tstop-5u} to={tstop}
.meas tran ivin400 avg i(vvin) from={tl2-5u} to={tl2}
.meas tran ivin800 avg i(vvin) from={tstop-5u} to={tstop}
.meas tran iq_ua param='max(-ivin400*1e6 - 400, -ivin800*1e6 - 800)'
.meas tran iv18 avg i(vv18) from={tstop-5u} to={tstop}
.meas tran i18_ua param='-iv18*1e6'
.meas tran b0 find v(trim0) at={tstop}
.meas tran b1 find v(trim1) at={tstop}
.meas tran b2 find v(trim2) at={tstop}
.meas tran b3 find v(trim3) at={tstop}
.meas tran b4 find v(trim4) at={tstop}
.meas tran b5 find v(trim5) at={tstop}
.meas tran code param='(b0>vlogic/2?1:0)+(b1>vlogic/2?2:0)+(b2>vlogic/2?4:0)+(b3>vlogic/2?8:0)+(b4>vlogic/2?16:0)+(b5>vlogic/2?32:0)'

.control
run
* print MC's threshold shift, the same for sample k in untrimmed
let dvt_mc_mv = @m.xdut.xfvf.xmc.msky130_fd_pr__pfet_g5v0d10v5[delvto]*1e3
print dvt_mc_mv
* write the waveforms for the post script
wrdata whole.txt v(vout) v(done) i(vls) v(cal) v(en) v(pgood)
quit
.endc
.end
