// sar_trim: 6-bit successive-approximation search for the error amplifier's offset trim.
// 1.8 V logic on sky130_fd_sc_hd, clocked at 100 kHz.
//
// OPERATING CONDITION: EN must be held low for at least three rising CLK edges after VIN, VDD18,
// VREF, IBIAS and CLK are valid. This logic has no reset pin and its registers no initial
// values; the state becomes known only through those en-low samples (edges 1 and 2 fill the
// two-sample filter, edge 3 loads the reset state). EN rises only after that.
//
// EN filter: every rising edge shifts EN into en_s1 and en_s1 into en_s2, so at an edge the
// state sees the samples of the two edges before. It acts on EN only when the two agree, so a
// runt shorter than a clock period, which one edge at most can catch, changes nothing. There is
// no asynchronous reset from EN. (A runt low caught by edge 1 or 2 after EN rises is EN not yet
// seen high twice: the search then starts one or two edges later, as if EN had risen later.)
//   both samples low  -> reset state: cal = 1, done = 0, trim = 6'b100000 (bit 5's trial),
//                        from any state: EN low again re-arms the calibration.
//   both samples high -> from the reset state the search starts; once started it runs to
//                        done, and a single sample of either value does not stop it.
//
// Timing, counted in rising edges after EN rises: edges 1 and 2 take the two high samples;
// bit 5 is decided at edge 3, bits 4..0 at edges 4..8; done rises (cal falls) at edge 8.
// At 100 kHz that is at most 80 us. CMP is sampled at the edge that decides a bit, a whole
// clock period after that bit's trial code reached TRIM (bit 5's trial, the reset code, is
// on TRIM before EN rises). After done, the code holds until EN is seen low twice.
//
// CMP polarity: cmp = 1 means the amplifier output AOUT is HIGH in cal (both EA inputs on the
// reference), i.e. above the comparator's trip. KEEP_IF = 1 suits a DAC for which a higher
// code moves AOUT down: while AOUT is still high with the trial bit set, the bit stays.
// KEEP_IF = 0 suits the opposite sign, which is the error amplifier's (cells/ea.spice: a higher
// code raises AOUT), so 0 is the default; the logic is the same for either.

`timescale 1ns/1ns

module sar_trim #(
    parameter logic KEEP_IF = 1'b0  // keep the trial bit if cmp == KEEP_IF (0: the ea's DAC)
) (
    input  logic       clk,
    input  logic       en,          // calibration enable, from outside; sampled on clk
    input  logic       cmp,         // 1: AOUT above the comparator's trip
    output logic [5:0] trim,        // trim code to the DAC, binary
    output logic [5:0] trim_n,      // ~trim, for the DAC's complementary switches
    output logic       cal,         // 1 in reset and during the search: EA inputs on VREF
    output logic       done         // 1 once bit 0 is decided: EA closes the loop
);

    logic       en_s1, en_s2;       // EN's samples at the last edge and the one before
    logic [5:0] mask;               // one-hot: the bit on trial; 0 once all six are decided
    logic       keep;               // decision for the bit on trial

    wire en_low  = ~en_s1 & ~en_s2; // two equal samples low
    wire en_high =  en_s1 &  en_s2; // two equal samples high
    wire started = ~mask[5];        // the search has decided bit 5 (or finished)

    assign keep = (cmp == KEEP_IF);  // THE decision rule: keep the trial bit if cmp == KEEP_IF

    always_ff @(posedge clk) begin
        en_s1 <= en;
        en_s2 <= en_s1;
        if (en_low) begin
            // reset state, loaded from any state; every output is known after it
            mask <= 6'b100000;
            trim <= 6'b100000;
            done <= 1'b0;
        end else if (mask != 6'b000000 && (en_high || started)) begin
            // decide the bit on trial, then set the next bit's trial
            trim <= (keep ? trim : (trim & ~mask)) | (mask >> 1);
            mask <= mask >> 1;
            if (mask[0])
                done <= 1'b1;
        end
    end

    assign trim_n = ~trim;
    assign cal    = ~done;

endmodule
