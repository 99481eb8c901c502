// sar_trim_cosim: sar_trim for ngspice's d_cosim (simulation="ivlng", Icarus).
// One input vector and one output vector, so that the pin order is fixed: d_cosim's first pin of
// a vector is its most significant bit.
//   din  pins, in order: CLK EN CMP                              -> din[2] din[1] din[0]
//   dout pins, in order: TRIM5..TRIM0 TRIMB5..TRIMB0 CAL DONE    -> dout[13] .. dout[0]
// Build (from the project's root):
//   iverilog -g2012 -o build/rtl/sar_trim_cosim.vvp rtl/sar_trim_cosim.sv rtl/sar_trim.sv
// The trim sign can be set at build time: -Psar_trim_cosim.KEEP_IF=1 for the opposite DAC sign.
`timescale 1ns/1ns

module sar_trim_cosim #(
    parameter logic KEEP_IF = 1'b0   // the ea's DAC: a higher code raises AOUT
) (
    input  wire [2:0]  din,
    output wire [13:0] dout
);
    wire [5:0] trim, trim_n;
    wire       cal, done;

    sar_trim #(.KEEP_IF(KEEP_IF)) u_sar (
        .clk(din[2]), .en(din[1]), .cmp(din[0]),
        .trim(trim), .trim_n(trim_n), .cal(cal), .done(done)
    );

    assign dout = {trim, trim_n, cal, done};
endmodule
