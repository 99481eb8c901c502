ctrl_io co-simulation: the SAR's six decisions on a behavioural comparator, 100 kHz
* PORB low until 2 us, VINOK and RAILOK high throughout.
* EN low for four rising edges (5, 15, 25, 35 us), high at 42 us; an EN runt low from 83 to
* 86 us takes one low sample at 85 us in mid-search and must change nothing. Edges after EN:
* 45, 55 (two high samples), 65 (bit 5), 75, 85, 95, 105, 115 us (bit 0, DONE), 135 us (PGOOD).
* The comparator: AOUT high (CMP = 1) while the trim overcorrects the input offset,
* r = (code - 31.5)*step - vos > 0; a higher code moves AOUT up, as the error amplifier's DAC
* does, which is KEEP_IF = 0 (the logic's default). Expected code: the largest for which AOUT
* stays low, floor(vos/step + 31.5), clipped to 0..63.
* Needs build/rtl/ctrl_cosim.vvp (see rtl/ctrl_io.spice). Runs under signoff as a deck
* bench (it resolves $ROOT in sim_args); by hand, in a copy of rtl/ctrl_io.spice with that path
* made relative and the .vvp linked beside the deck, since ngspice lowers the case of sim_args.
* Figures: code_final, code_expected, code_error (0 when right), done_edge (8), pgood_edge (10),
* and the code after each deciding edge (code_e3..code_e8) with the CMP level sampled there
* (cmp_e3..cmp_e8).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../rtl/ctrl_io.spice

.param vlogic=1.8
.param vos=7.3m step=0.5m

VDD  vdd_s 0 {vlogic}
RVDD vdd_s VDD18 1
VCLK clk_s 0 PULSE(0 {vlogic} 4.9975u 5n 5n 4.995u 10u)
RCLK clk_s CLK 50
VEN  en_s 0 PWL(0 0 42u 0 42.005u {vlogic} 83u {vlogic} 83.005u 0 86u 0 86.005u {vlogic})
REN  en_s EN 50
VPOR por_s 0 PWL(0 0 2u 0 2.005u {vlogic})
RPOR por_s PORB 50
VVOK vok_s 0 {vlogic}
RVOK vok_s VINOK 50
VROK rok_s 0 {vlogic}
RROK rok_s RAILOK 50

XDUT VDD18 0 CLK EN CMP VINOK RAILOK PORB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 CAL DONE PGOOD ctrl_io

* each pin loaded as by a 5 V switch gate (about 10 fF)
CLT0 TRIM0 0 10f
CLT1 TRIM1 0 10f
CLT2 TRIM2 0 10f
CLT3 TRIM3 0 10f
CLT4 TRIM4 0 10f
CLT5 TRIM5 0 10f
CLB0 TRIMB0 0 10f
CLB1 TRIMB1 0 10f
CLB2 TRIMB2 0 10f
CLB3 TRIMB3 0 10f
CLB4 TRIMB4 0 10f
CLB5 TRIMB5 0 10f
CLCAL CAL 0 20f
CLPG PGOOD 0 10f

* the code as the DAC sees it, and the behavioural comparator on the offset left after trim
BCODE code 0 V = u(v(TRIM0)-vlogic/2) + 2*u(v(TRIM1)-vlogic/2) + 4*u(v(TRIM2)-vlogic/2)
+ + 8*u(v(TRIM3)-vlogic/2) + 16*u(v(TRIM4)-vlogic/2) + 32*u(v(TRIM5)-vlogic/2)
BCMP cmp_s 0 V = vlogic/2*(1 + tanh(((v(code) - 31.5)*step - vos)/20u))
RCMP cmp_s CMP 10k

.tran 20n 140u 0 50n

* the code at reset, after each deciding edge, and the comparator sampled at that edge
.meas tran code_reset  find v(code) at=40u
.meas tran cal_reset   find v(CAL)  at=40u
.meas tran code_por    find v(code) at=1u
.meas tran pgood_por   find v(PGOOD) at=1u
.meas tran cmp_e3 find v(CMP) at=64.9u
.meas tran cmp_e4 find v(CMP) at=74.9u
.meas tran cmp_e5 find v(CMP) at=84.9u
.meas tran cmp_e6 find v(CMP) at=94.9u
.meas tran cmp_e7 find v(CMP) at=104.9u
.meas tran cmp_e8 find v(CMP) at=114.9u
.meas tran code_e3 find v(code) at=70u
.meas tran code_e4 find v(code) at=80u
.meas tran code_e5 find v(code) at=90u
.meas tran code_e6 find v(code) at=100u
.meas tran code_e7 find v(code) at=110u
.meas tran code_e8 find v(code) at=120u
.meas tran done_e7 find v(DONE) at=114.9u
.meas tran t_done when v(DONE)='vlogic/2' rise=1
.meas tran t_calfall when v(CAL)='vlogic/2' fall=1
.meas tran t_pgood when v(PGOOD)='vlogic/2' rise=1
.meas tran code_final find v(code) at=129u
.meas tran trimb_sum find par('v(TRIMB0)+2*v(TRIMB1)+4*v(TRIMB2)+8*v(TRIMB3)+16*v(TRIMB4)+32*v(TRIMB5)') at=129u
.meas tran i18_avg avg i(VDD) from=120u to=130u

.meas tran done_edge param='floor((t_done - 45u)/10u + 0.5) + 1'
.meas tran pgood_edge param='floor((t_pgood - 45u)/10u + 0.5) + 1'
.meas tran code_expected param='max(0, min(63, floor(vos/step + 31.5)))'
.meas tran code_error param='code_final - code_expected'
.end
