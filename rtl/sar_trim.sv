// sar_trim: 6-bit SAR offset trim

`timescale 1ns/1ns

module sar_trim #(
    parameter logic KEEP_IF = 1'b0  // 0 for the ea's DAC
) (
    input  logic       clk,
    input  logic       rst_n,       // synchronized release
    input  logic       arm,         // load the reset state at this edge
    input  logic       go,          // EN and VINOK each seen high twice
    input  logic       cmp,         // 1: AOUT above the trip
    output logic [5:0] trim,
    output logic [5:0] trim_n,
    output logic       done,
    output logic       last         // bit 0 on trial: DONE rises at this edge unless re-armed
);

    logic [5:0] mask;               // bit on trial, one-hot
    logic       keep;

    wire started = ~mask[5];        // bit 5 decided

    // decision rule
    assign keep = (cmp == KEEP_IF);

    // Once started, the search runs on without go, so that a runt on EN shorter than a period
    // changes nothing. No register has an initial value.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mask <= 6'b100000;
            trim <= 6'b100000;
            done <= 1'b0;
        end else if (arm) begin
            // load the reset state
            mask <= 6'b100000;
            trim <= 6'b100000;
            done <= 1'b0;
        end else if (mask != 6'b000000 && (go || started)) begin
            // decide the bit on trial, then try the next
            trim <= (keep ? trim : (trim & ~mask)) | (mask >> 1);
            mask <= mask >> 1;
            if (mask[0])
                done <= 1'b1;
        end
    end

    assign trim_n = ~trim;
    assign last   = (mask == 6'b000001);

endmodule
