// sar_trim: 6-bit SAR offset trim

`timescale 1ns/1ns

module sar_trim #(
    parameter logic KEEP_IF = 1'b0  // 0 for the ea's DAC
) (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,         // 1: AOUT above the trip
    output logic [5:0] trim,
    output logic [5:0] trim_n,
    output logic       cal,
    output logic       done
);

    logic       en_s1, en_s2;       // EN at the last edge and the one before
    logic [5:0] mask;               // bit on trial, one-hot
    logic       keep;

    wire en_low  = ~en_s1 & ~en_s2;
    wire en_high =  en_s1 &  en_s2;
    wire started = ~mask[5];        // bit 5 decided

    // decision rule
    assign keep = (cmp == KEEP_IF);

    // EN acts only through two equal samples, never as an asynchronous reset, so that a runt
    // shorter than a period changes nothing. No register has an initial value.
    always_ff @(posedge clk) begin
        en_s1 <= en;
        en_s2 <= en_s1;
        if (en_low) begin
            // load the reset state
            mask <= 6'b100000;
            trim <= 6'b100000;
            done <= 1'b0;
        end else if (mask != 6'b000000 && (en_high || started)) begin
            // decide the bit on trial, then try the next
            trim <= (keep ? trim : (trim & ~mask)) | (mask >> 1);
            mask <= mask >> 1;
            if (mask[0])
                done <= 1'b1;
        end
    end

    assign trim_n = ~trim;
    assign cal    = ~done;

endmodule
