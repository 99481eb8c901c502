* sar_trim_io: the SAR trim logic where it meets the analog blocks (1.8 V, VDD18).
* The logic itself runs in Icarus under XSPICE d_cosim; kit hd cells at transistor level stand
* on every pin that an analog block or the bench drives or reads, so no bridge drives a
* transistor gate of an analog block, and the bench's sources see real gate loads.
*   CLK, EN, CMP -> kit buf_1 -> adc_bridge -> d_cosim (rtl/sar_trim_cosim.sv)
*   VSS -> adc_bridge -> the wrapper's wake pins (bench-only, low: no preload)
*   d_cosim -> dac_bridge -> kit buf_2 -> TRIM0..5, TRIMB0..5, CAL
*   d_cosim -> dac_bridge -> DONE (observed only)
* The model needs build/rtl/sar_trim_cosim.vvp, built from the project's root by
*   iverilog -g2012 -o build/rtl/sar_trim_cosim.vvp rtl/sar_trim_cosim.sv rtl/sar_trim.sv
* Uses the parameter vlogic (the corner's logic supply, V) for the bridges' levels.
* Kit cells' pins in the kit's order: A VGND VNB VPB VPWR X.
.subckt sar_trim_io VDD18 VSS CLK EN CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 CAL DONE
XPINS VDD18 VSS CLK EN CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 CAL DONE
+ clk_d en_d cmp_d t5_d t4_d t3_d t2_d t1_d t0_d tb5_d tb4_d tb3_d tb2_d tb1_d tb0_d cal_d done_d
+ sar_trim_pins
* the wrapper's bench-only wake pins, tied low: no preload
AWAKE [VSS VSS VSS VSS VSS VSS VSS] [wk_d wc5_d wc4_d wc3_d wc2_d wc1_d wc0_d] sar_tie
.model sar_tie adc_bridge in_low={vlogic/2} in_high={vlogic/2}
ASAR [clk_d en_d cmp_d wk_d wc5_d wc4_d wc3_d wc2_d wc1_d wc0_d]
+ [t5_d t4_d t3_d t2_d t1_d t0_d tb5_d tb4_d tb3_d tb2_d tb1_d tb0_d cal_d done_d] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_trim_cosim.vvp"] delay=0.4n
* delay 0.4 ns: about a dfxtp_1's clock-to-Q into a buffer's input at tt, 1.8 V.
.ends sar_trim_io

* sar_trim_pins: the kit cells and bridges around the logic. Its last 17 ports are the logic's
* digital pins, so that a bench can drive the wrapper's wake pins (benches/seq.sp).
.subckt sar_trim_pins VDD18 VSS CLK EN CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 CAL DONE
+ clk_d en_d cmp_d t5_d t4_d t3_d t2_d t1_d t0_d tb5_d tb4_d tb3_d tb2_d tb1_d tb0_d cal_d done_d

* --- inputs: kit buffers, then one threshold at vlogic/2 (no 'unknown' band, so a 5 ns edge
* --- can't give the Verilog a 0->x->1 double edge) ---------------------------------------------
XBCLK CLK VSS VSS VDD18 VDD18 clk_b sky130_fd_sc_hd__buf_1    ; clock input pin of the logic
XBEN  EN  VSS VSS VDD18 VDD18 en_b  sky130_fd_sc_hd__buf_1    ; enable input pin
XBCMP CMP VSS VSS VDD18 VDD18 cmp_b sky130_fd_sc_hd__buf_1    ; comparator from the level shifter
AIN [clk_b en_b cmp_b] [clk_d en_d cmp_d] sar_in
.model sar_in adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=20p fall_delay=20p
* 20 ps: only event latency; the buffers above carry the pins' real delay and load.

* --- outputs: dac_bridge (ideal level, 0/vlogic, vlogic/2 while unknown), then kit buffers -----
AOB [t5_d t4_d t3_d t2_d t1_d t0_d tb5_d tb4_d tb3_d tb2_d tb1_d tb0_d cal_d]
+ [t5_a t4_a t3_a t2_a t1_a t0_a tb5_a tb4_a tb3_a tb2_a tb1_a tb0_a cal_a] sar_out
ADONE [done_d] [DONE] sar_out
.model sar_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=0.2n t_fall=0.2n
* 0.2 ns edges: a flop's output edge into one gate; the buffers set the pins' real edges.
XOT0  t0_a  VSS VSS VDD18 VDD18 TRIM0  sky130_fd_sc_hd__buf_2  ; buf_2: a DAC switch gate and its wire
XOT1  t1_a  VSS VSS VDD18 VDD18 TRIM1  sky130_fd_sc_hd__buf_2
XOT2  t2_a  VSS VSS VDD18 VDD18 TRIM2  sky130_fd_sc_hd__buf_2
XOT3  t3_a  VSS VSS VDD18 VDD18 TRIM3  sky130_fd_sc_hd__buf_2
XOT4  t4_a  VSS VSS VDD18 VDD18 TRIM4  sky130_fd_sc_hd__buf_2
XOT5  t5_a  VSS VSS VDD18 VDD18 TRIM5  sky130_fd_sc_hd__buf_2
XOTB0 tb0_a VSS VSS VDD18 VDD18 TRIMB0 sky130_fd_sc_hd__buf_2
XOTB1 tb1_a VSS VSS VDD18 VDD18 TRIMB1 sky130_fd_sc_hd__buf_2
XOTB2 tb2_a VSS VSS VDD18 VDD18 TRIMB2 sky130_fd_sc_hd__buf_2
XOTB3 tb3_a VSS VSS VDD18 VDD18 TRIMB3 sky130_fd_sc_hd__buf_2
XOTB4 tb4_a VSS VSS VDD18 VDD18 TRIMB4 sky130_fd_sc_hd__buf_2
XOTB5 tb5_a VSS VSS VDD18 VDD18 TRIMB5 sky130_fd_sc_hd__buf_2
XOCAL cal_a VSS VSS VDD18 VDD18 CAL    sky130_fd_sc_hd__buf_2  ; CAL: the level shifter's inputs

* --- estimated wire loads from the logic's edge to its pins (about 20 um of met1/met2) ----------
CWCMP CMP    VSS 3f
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
.ends sar_trim_pins
