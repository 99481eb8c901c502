// ctrl_cosim: ctrl under d_cosim
`timescale 1ns/1ns

// One vector each way keeps the pin order fixed, since d_cosim takes a vector's first pin as
// its most significant bit.
module ctrl_cosim #(
    parameter logic KEEP_IF = 1'b0   // the ea's DAC
) (
    input  wire [12:0] din,
    output wire [14:0] dout
);
    wire [5:0] trim, trim_n;
    wire       cal, done, pgood;

    ctrl #(.KEEP_IF(KEEP_IF)) u_ctrl (
        .clk(din[12]), .en(din[11]), .cmp(din[10]), .vinok(din[9]), .railok(din[8]),
        .porb(din[7]),
        .trim(trim), .trim_n(trim_n), .cal(cal), .done(done), .pgood(pgood)
    );

    assign dout = {trim, trim_n, cal, done, pgood};

    // preload the woken state, bench only
    // Wait 1 ns so that the bench's first input events (adc_bridge, 20 ps) have arrived. Silicon
    // can't hold a woken state while PORB is low, so the preload is taken only if PORB reads high
    // at 1 ns. Otherwise PORB's reset is applied there and the wake pins do
    // nothing. The preload is the ramp mode after DONE: CAL low, PGOOD not yet qualified.
    initial begin
        #1;
        if (din[6] === 1'b1 && din[7] === 1'b1) begin
            u_ctrl.por_s1     = 1'b1;
            u_ctrl.por_s2     = 1'b1;
            u_ctrl.en_s1      = 1'b1;
            u_ctrl.en_s2      = 1'b1;
            u_ctrl.vin_s1     = 1'b1;
            u_ctrl.vin_s2     = 1'b1;
            u_ctrl.run        = 1'b1;
            u_ctrl.good_s1    = 1'b0;
            u_ctrl.good_s2    = 1'b0;
            u_ctrl.u_sar.trim = din[5:0];
            u_ctrl.u_sar.mask = 6'b000000;
            u_ctrl.u_sar.done = 1'b1;
        end else if (din[7] !== 1'b1) begin
            // apply the reset that a PORB low from time 0 holds
            // A PORB that starts low gives no falling edge, so without this the flops would
            // stay unknown until the first clock edge, unlike silicon's level-sensitive reset.
            // The unknown-to-0 change of the synchronizer is a falling edge of rst_n, which
            // resets the SAR and the run and PGOOD flops as well.
            u_ctrl.por_s1 = 1'b0;
            u_ctrl.por_s2 = 1'b0;
            u_ctrl.en_s1  = 1'b0;
            u_ctrl.en_s2  = 1'b0;
            u_ctrl.vin_s1 = 1'b0;
            u_ctrl.vin_s2 = 1'b0;
        end
    end
endmodule
