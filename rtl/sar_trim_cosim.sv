// sar_trim_cosim: sar_trim for ngspice's d_cosim (simulation="ivlng", Icarus).
// One input vector and one output vector, so that the pin order is fixed: d_cosim's first pin of
// a vector is its most significant bit.
//   din  pins, in order: CLK EN CMP WAKE WCODE5..WCODE0          -> din[9] .. din[0]
//   dout pins, in order: TRIM5..TRIM0 TRIMB5..TRIMB0 CAL DONE    -> dout[13] .. dout[0]
// WAKE and WCODE are bench-only. With WAKE high at 1 ns, u_sar is put in a state that silicon may
// power up in: done = 1, code WCODE, both EN samples high (which holds that state longest, until
// the third rising CLK edge with EN low). rtl/sar_trim_io.spice ties them low, so every bench
// but seq starts the logic with no initial value, as sar_trim.sv itself has none.
// Build (from the project's root):
//   iverilog -g2012 -o build/rtl/sar_trim_cosim.vvp rtl/sar_trim_cosim.sv rtl/sar_trim.sv
// The trim sign can be set at build time: -Psar_trim_cosim.KEEP_IF=1 for the opposite DAC sign.
`timescale 1ns/1ns

module sar_trim_cosim #(
    parameter logic KEEP_IF = 1'b0   // the ea's DAC: a higher code raises AOUT
) (
    input  wire [9:0]  din,
    output wire [13:0] dout
);
    wire [5:0] trim, trim_n;
    wire       cal, done;

    sar_trim #(.KEEP_IF(KEEP_IF)) u_sar (
        .clk(din[9]), .en(din[8]), .cmp(din[7]),
        .trim(trim), .trim_n(trim_n), .cal(cal), .done(done)
    );

    assign dout = {trim, trim_n, cal, done};

    // preload the woken state
    // Wait 1 ns so that the bench's first input events (adc_bridge, 20 ps) have arrived.
    initial begin
        #1;
        if (din[6] === 1'b1) begin
            u_sar.trim  = din[5:0];
            u_sar.mask  = 6'b000000;
            u_sar.done  = 1'b1;
            u_sar.en_s1 = 1'b1;
            u_sar.en_s2 = 1'b1;
        end
    end
endmodule
