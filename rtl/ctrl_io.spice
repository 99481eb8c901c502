* ctrl_io: logic and its pin cells
.subckt ctrl_io VDD18 VSS CLK EN CMP VINOK RAILOK PORB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 CAL DONE PGOOD
* wake pins tied low, no preload
XLOGIC VDD18 VSS CLK EN CMP VINOK RAILOK PORB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 CAL DONE PGOOD VSS VSS VSS VSS VSS VSS VSS ctrl_woken
.ends ctrl_io

* ctrl_pins: kit cells and bridges around the logic
* The last 21 ports are the logic's digital pins, so that a bench can drive the wake pins.
.subckt ctrl_pins VDD18 VSS CLK EN CMP VINOK RAILOK PORB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 CAL DONE PGOOD
+ clk_d en_d cmp_d vinok_d railok_d porb_d
+ t5_d t4_d t3_d t2_d t1_d t0_d tb5_d tb4_d tb3_d tb2_d tb1_d tb0_d cal_d done_d pgood_d

* input buffers
* kit pin order: A VGND VNB VPB VPWR X
XBCLK CLK    VSS VSS VDD18 VDD18 clk_b    sky130_fd_sc_hd__buf_1
XBEN  EN     VSS VSS VDD18 VDD18 en_b     sky130_fd_sc_hd__buf_1
XBCMP CMP    VSS VSS VDD18 VDD18 cmp_b    sky130_fd_sc_hd__buf_1
XBVOK VINOK  VSS VSS VDD18 VDD18 vinok_b  sky130_fd_sc_hd__buf_1
XBROK RAILOK VSS VSS VDD18 VDD18 railok_b sky130_fd_sc_hd__buf_1
XBPOR PORB   VSS VSS VDD18 VDD18 porb_b   sky130_fd_sc_hd__buf_1
* input bridges, 20 ps of event latency
* Use one threshold at vlogic/2, with no unknown band, so that a 5 ns edge can't give the
* Verilog a 0 -> x -> 1 double edge.
AIN [clk_b en_b cmp_b vinok_b railok_b porb_b] [clk_d en_d cmp_d vinok_d railok_d porb_d] ctrl_in
.model ctrl_in adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=20p fall_delay=20p

* output bridges, vlogic/2 while unknown
* The bridges' 0.2 ns edges only feed the buffers, which set the pins' real edges.
AOB [t5_d t4_d t3_d t2_d t1_d t0_d tb5_d tb4_d tb3_d tb2_d tb1_d tb0_d cal_d pgood_d]
+ [t5_a t4_a t3_a t2_a t1_a t0_a tb5_a tb4_a tb3_a tb2_a tb1_a tb0_a cal_a pgood_a] ctrl_out
ADONE [done_d] [DONE] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=0.2n t_fall=0.2n
* output buffers, buf_2 for a switch gate and its wire
XOT0  t0_a    VSS VSS VDD18 VDD18 TRIM0  sky130_fd_sc_hd__buf_2
XOT1  t1_a    VSS VSS VDD18 VDD18 TRIM1  sky130_fd_sc_hd__buf_2
XOT2  t2_a    VSS VSS VDD18 VDD18 TRIM2  sky130_fd_sc_hd__buf_2
XOT3  t3_a    VSS VSS VDD18 VDD18 TRIM3  sky130_fd_sc_hd__buf_2
XOT4  t4_a    VSS VSS VDD18 VDD18 TRIM4  sky130_fd_sc_hd__buf_2
XOT5  t5_a    VSS VSS VDD18 VDD18 TRIM5  sky130_fd_sc_hd__buf_2
XOTB0 tb0_a   VSS VSS VDD18 VDD18 TRIMB0 sky130_fd_sc_hd__buf_2
XOTB1 tb1_a   VSS VSS VDD18 VDD18 TRIMB1 sky130_fd_sc_hd__buf_2
XOTB2 tb2_a   VSS VSS VDD18 VDD18 TRIMB2 sky130_fd_sc_hd__buf_2
XOTB3 tb3_a   VSS VSS VDD18 VDD18 TRIMB3 sky130_fd_sc_hd__buf_2
XOTB4 tb4_a   VSS VSS VDD18 VDD18 TRIMB4 sky130_fd_sc_hd__buf_2
XOTB5 tb5_a   VSS VSS VDD18 VDD18 TRIMB5 sky130_fd_sc_hd__buf_2
XOCAL cal_a   VSS VSS VDD18 VDD18 CAL    sky130_fd_sc_hd__buf_2
XOPG  pgood_a VSS VSS VDD18 VDD18 PGOOD  sky130_fd_sc_hd__buf_2

* estimated wire loads, ~20 um a pin
CWCMP CMP    VSS 3f
CWVOK VINOK  VSS 3f
CWROK RAILOK VSS 3f
CWPOR PORB   VSS 3f
CWT0  TRIM0  VSS 3f
CWT1  TRIM1  VSS 3f
CWT2  TRIM2  VSS 3f
CWT3  TRIM3  VSS 3f
CWT4  TRIM4  VSS 3f
CWT5  TRIM5  VSS 3f
CWB0  TRIMB0 VSS 3f
CWB1  TRIMB1 VSS 3f
CWB2  TRIMB2 VSS 3f
CWB3  TRIMB3 VSS 3f
CWB4  TRIMB4 VSS 3f
CWB5  TRIMB5 VSS 3f
CWCAL CAL    VSS 3f
.ends ctrl_pins

* ctrl_woken: the logic with its wake pins, which only benches drive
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
* model built by make rtl, delay ~ a dfxtp_1's clock-to-Q into a buffer at tt
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_cosim.vvp"] delay=0.4n
.ends ctrl_woken
