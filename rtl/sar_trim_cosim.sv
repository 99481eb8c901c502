// sar_trim_cosim: sar_trim under d_cosim
`timescale 1ns/1ns

// One vector each way keeps the pin order fixed, since d_cosim takes a vector's first pin as
// its most significant bit.
module sar_trim_cosim #(
    parameter logic KEEP_IF = 1'b0   // the ea's DAC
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

    // preload the woken state, bench only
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
