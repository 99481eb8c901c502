* supervisor: thresholds, hysteresis, defaults and VIN current, with the divider
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/div.spice
.include ../cells/supervisor.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=5.0 vlogic=1.8 ibias=5u

* phase times
* VIN sweep 20 to 1060, VDD18 sweep 1100 to 2990, VOUT sweep 3000 to 5200, short 5250,
* VIN absent 5300 to 5350, IBIAS absent 5400 to 5450, VREF sweep 5500 to 6100
.param t1=20u t2=520u t3=560u t4=1060u
.param d0=1100u d1=1110u d2=1150u d3=2350u d4=2390u d5=2923u d6=2990u
.param r0=3000u r1=3100u r2=4100u r3=5100u r4=5200u
.param s0=5250u s1=5270u
.param a0=5300u a1=5350u b0=5400u b1=5450u
.param f0=5500u f1=5800u f2=6100u

* levels for the measures
VPV pv 0 {vdd}
VPL pl 0 {vlogic}
VPI pi 0 {ibias}

* VIN: 3.5 -> 5.0 -> 3.5 V at 3 mV/us, then {vdd}; absent from a0 to a1
VVIN vins 0 PWL(0 3.5 {t1} 3.5 {t2} 5.0 {t3} 5.0 {t4} 3.5 {t4+20u} {vdd}
+ {a0} {vdd} {a0+1u} 0 {a1} 0 {a1+1u} {vdd})
RVIN vins vin 1

* VDD18: {vlogic}, then 0 -> 1.8 -> 1.0 V at 1.5 mV/us
VV18 v18s 0 PWL(0 {vlogic} {d0} {vlogic} {d1} 0 {d2} 0 {d3} 1.8 {d4} 1.8 {d5} 1.0
+ {d6} {vlogic})
RV18 v18s vdd18 1

* VREF 1.2 V through 1 kOhm; 1.2 -> 0.6 -> 1.2 V at 2 mV/us for the VREF-present trip
VREF vrefs 0 PWL(0 1.2 {f0} 1.2 {f1} 0.6 {f2} 1.2)
RREF vrefs vref 1k

* IBIAS from VIN into the amplifier's NB diode; absent from b0 to b1
IBIAS vin ibias PWL(0 {ibias} {b0} {ibias} {b0+1u} 0 {b1} 0 {b1+1u} {ibias})
XNB ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VOUT: 3.3 -> 2.8 -> 3.8 -> 2.8 V at 1 mV/us, back to 3.3 V, then a short to 0 V in 10 ns
VOUTS vouts 0 PWL(0 3.3 {r0} 3.3 {r1} 2.8 {r2} 3.8 {r3} 2.8 {r4} 3.3 {s0} 3.3
+ {s0+0.01u} 0 {s1} 0 {s1+1u} 3.3)
ROUT vouts vout 10

XDIV vout fb raillo railhi 0 div
XSUP vin 0 vdd18 vref ibias raillo railhi vinok railok porb supervisor

* outputs into the logic's input cells, 5 fF of wire each
XBV vinok 0 0 vdd18 vdd18 vinok_b sky130_fd_sc_hd__buf_1
XBR railok 0 0 vdd18 vdd18 railok_b sky130_fd_sc_hd__buf_1
XBP porb 0 0 vdd18 vdd18 porb_b sky130_fd_sc_hd__buf_1
CVO vinok 0 5f
CRO railok 0 5f
CPO porb 0 5f

.control
save v(pv) v(pl) v(pi) v(vin) v(vref) v(vdd18) v(vout) v(vinok) v(railok) v(porb) i(vvin) v(xsup.cd)
tran 0.1u 6150u 0 1u

* thresholds: the supply's value where the output crosses vlogic/2
let hl = v(pl)[0] / 2
let hv = v(pv)[0] / 2
meas tran vin_rise_v find v(vin) when v(vinok)=$&hl rise=1 from=20u to=520u
meas tran vin_fall_v find v(vin) when v(vinok)=$&hl fall=1 from=560u to=1060u
meas tran por_rise_v find v(vdd18) when v(porb)=$&hl rise=1 from=1150u to=2350u
meas tran por_fall_v find v(vdd18) when v(porb)=$&hl fall=1 from=2390u to=2923u
meas tran por_cmp_rise_v find v(vdd18) when v(xsup.cd)=$&hv fall=1 from=1150u to=2350u
meas tran rail_rise_v find v(vout) when v(railok)=$&hl rise=1 from=3100u to=4100u
meas tran rail_high_v find v(vout) when v(railok)=$&hl fall=1 from=3100u to=4100u
meas tran rail_high_fall_v find v(vout) when v(railok)=$&hl rise=1 from=4100u to=5100u
meas tran rail_fall_v find v(vout) when v(railok)=$&hl fall=1 from=4100u to=5100u

* VREF-present trip, through VINOK
meas tran vref_fall_v find v(vref) when v(vinok)=$&hl fall=1 from=5500u to=5800u
meas tran vref_rise_v find v(vref) when v(vinok)=$&hl rise=1 from=5800u to=6100u

* short: VOUT crossing 3.0 V to RAILOK low
meas tran tshort trig v(vout) val=3.0 fall=1 td=5250u targ v(railok) val=$&hl fall=1 td=5250u

* levels with VIN absent and with IBIAS absent
meas tran vinok_novin_v find v(vinok) at=5349u
meas tran railok_novin_v find v(railok) at=5349u
meas tran porb_novin_v find v(porb) at=5349u
meas tran vinok_nobias_v find v(vinok) at=5449u
meas tran railok_nobias_v find v(railok) at=5449u
meas tran porb_nobias_v find v(porb) at=5449u

* VIN current at 5.0 V less IBIAS
meas tran ivin avg i(vvin) from=530u to=555u
let i_vin_ua = (-ivin - v(pi)[0]) * 1e6

let vin_hyst_mv = (vin_rise_v - vin_fall_v) * 1000
let por_hyst_mv = (por_rise_v - por_fall_v) * 1000
let rail_hyst_mv = (rail_rise_v - rail_fall_v) * 1000
let rail_short_us = tshort * 1e6
echo "vin_rise_v = $&vin_rise_v"
echo "vin_fall_v = $&vin_fall_v"
echo "vin_hyst_mv = $&vin_hyst_mv"
echo "por_rise_v = $&por_rise_v"
echo "por_fall_v = $&por_fall_v"
echo "por_hyst_mv = $&por_hyst_mv"
echo "por_cmp_rise_v = $&por_cmp_rise_v"
echo "rail_rise_v = $&rail_rise_v"
echo "rail_fall_v = $&rail_fall_v"
echo "rail_hyst_mv = $&rail_hyst_mv"
echo "rail_high_v = $&rail_high_v"
echo "rail_high_fall_v = $&rail_high_fall_v"
echo "vref_fall_v = $&vref_fall_v"
echo "vref_rise_v = $&vref_rise_v"
echo "rail_short_us = $&rail_short_us"
echo "vinok_novin_v = $&vinok_novin_v"
echo "railok_novin_v = $&railok_novin_v"
echo "porb_novin_v = $&porb_novin_v"
echo "vinok_nobias_v = $&vinok_nobias_v"
echo "railok_nobias_v = $&railok_nobias_v"
echo "porb_nobias_v = $&porb_nobias_v"
echo "i_vin_ua = $&i_vin_ua"
.endc
.end
