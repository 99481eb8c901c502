// ctrl: trim, calibration and power-good logic

`timescale 1ns/1ns

module ctrl #(
    parameter logic KEEP_IF = 1'b0  // the ea's DAC
) (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    input  logic       vinok,
    input  logic       railok,
    input  logic       porb,
    output logic [5:0] trim,
    output logic [5:0] trim_n,
    output logic       cal,
    output logic       done,
    output logic       pgood
);

    logic por_s1, por_s2;           // reset synchronizer
    logic en_s1, en_s2;             // EN at the last edge and the one before
    logic vin_s1, vin_s2;           // VINOK likewise
    logic run;                      // DONE and VINOK seen high twice: the rail may run
    logic good_s1, good_s2;         // PGOOD's qualification

    wire rst_n = por_s2;

    // release PORB on the clock
    always_ff @(posedge clk or negedge porb) begin
        if (!porb) begin
            por_s1 <= 1'b0;
            por_s2 <= 1'b0;
        end else begin
            por_s1 <= 1'b1;
            por_s2 <= por_s1;
        end
    end

    // sample EN and VINOK
    // These flops are released by PORB itself, not by the synchronizer, so that they have seen
    // two edges by the time the SAR leaves reset and DONE comes at the eighth edge after PORB.
    always_ff @(posedge clk or negedge porb) begin
        if (!porb) begin
            en_s1  <= 1'b0;
            en_s2  <= 1'b0;
            vin_s1 <= 1'b0;
            vin_s2 <= 1'b0;
        end else begin
            en_s1  <= en;
            en_s2  <= en_s1;
            vin_s1 <= vinok;
            vin_s2 <= vin_s1;
        end
    end

    wire en_low   = ~en_s1 & ~en_s2;
    wire en_high  =  en_s1 &  en_s2;
    wire vin_high =  vin_s1 & vin_s2;

    // re-arm on EN low, or on VINOK low before DONE
    // After DONE a low VINOK only locks the rail out, and the code is kept.
    wire arm = en_low | (~vin_s1 & ~done);

    logic last;

    sar_trim #(.KEEP_IF(KEEP_IF)) u_sar (
        .clk(clk), .rst_n(rst_n), .arm(arm), .go(en_high & vin_high), .cmp(cmp),
        .trim(trim), .trim_n(trim_n), .done(done), .last(last)
    );

    // the SAR's DONE after this edge, so that CAL falls with DONE
    wire done_next = ~arm & (done | last);

    // run the rail after DONE while VINOK is good, else hold CAL (lockout keeps the code)
    // CAL comes straight from this flop, so that it can't glitch when DONE and the VINOK samples
    // change at one edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            run <= 1'b0;
        else
            run <= done_next & vin_high;
    end

    // qualify PGOOD on two edges
    // A fall of RAILOK or VINOK clears the qualification at once, so that a dip between two
    // edges still costs two fresh edges.
    wire good_rst_n = rst_n & railok & vinok;

    always_ff @(posedge clk or negedge good_rst_n) begin
        if (!good_rst_n) begin
            good_s1 <= 1'b0;
            good_s2 <= 1'b0;
        end else begin
            good_s1 <= run;
            good_s2 <= good_s1;
        end
    end

    assign cal   = ~run;
    assign pgood = good_s2 & run & railok & vinok;

endmodule
