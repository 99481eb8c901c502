// sar_tb: self-checking bench for sar_trim
`timescale 1ns/1ns

module sar_tb;

    localparam real    T       = 10000.0;   // clock period, ns (100 kHz)
    localparam real    TSETTLE = 0.9 * T;   // amplifier settling after a code change
    localparam real    STEP    = 0.5;       // trim step at the EA input, mV (model units)
    localparam integer MAXCYC  = 20000;     // watchdog, clock cycles

    logic clk, en;
    real  vos;                              // input offset of the amplifier, mV
    logic cmp_a, cmp_b;

    wire [5:0] trim_a, trim_n_a, trim_b, trim_n_b;
    wire       cal_a, done_a, cal_b, done_b;

    integer failures = 0, unknowns = 0, checks = 0, cycles = 0, prints = 0;

    sar_trim #(.KEEP_IF(1'b1)) dut_a (.clk(clk), .en(en), .cmp(cmp_a),
        .trim(trim_a), .trim_n(trim_n_a), .cal(cal_a), .done(done_a));
    sar_trim #(.KEEP_IF(1'b0)) dut_b (.clk(clk), .en(en), .cmp(cmp_b),
        .trim(trim_b), .trim_n(trim_n_b), .cal(cal_b), .done(done_b));

    // behavioural amplifiers
    function automatic logic aout_high(input logic [5:0] code, input real v, input bit rising_dac);
        real r;
        if ($isunknown(code)) return 1'bx;
        r = v - ($itor(code) - 31.5) * STEP;        // offset left at the input after trim
        return rising_dac ? (-r > 0.0) : (r > 0.0);
    endfunction

    // the code that a correct search ends on: codes 1..63 at which the trial bit is kept
    function automatic logic [5:0] expected_code(input real v, input bit rising_dac, input logic keep_if);
        integer c, n;
        n = 0;
        for (c = 1; c < 64; c = c + 1)
            if (aout_high(c[5:0], v, rising_dac) == keep_if) n = n + 1;
        return n[5:0];
    endfunction

    always @(trim_a, vos) begin
        cmp_a = ~aout_high(trim_a, vos, 1'b0);              // not settled: the wrong side
        cmp_a <= #(TSETTLE) aout_high(trim_a, vos, 1'b0);
    end
    always @(trim_b, vos) begin
        cmp_b = ~aout_high(trim_b, vos, 1'b1);
        cmp_b <= #(TSETTLE) aout_high(trim_b, vos, 1'b1);
    end

    // clock and watchdog
    initial begin
        clk = 1'b0;
        forever #(T / 2) clk = ~clk;
    end
    always @(posedge clk) begin
        cycles = cycles + 1;
        if (cycles > MAXCYC) begin
            $display("FAIL watchdog: %0d cycles", cycles);
            failures = failures + 1;
            finish_bench();
        end
    end

    // checking tasks
    task automatic fail(input string what);
        failures = failures + 1;
        if (prints < 60) $display("FAIL t=%0t us vos=%0.3f: %s", $time / 1000, vos, what);
        prints = prints + 1;
    endtask

    task automatic expect_state(input string where, input logic [5:0] ta, input logic [5:0] tb,
                                input logic dn);
        checks = checks + 1;
        if (trim_a !== ta || trim_n_a !== ~ta || done_a !== dn || cal_a !== ~dn)
            fail($sformatf("%s: dut_a trim=%b trim_n=%b cal=%b done=%b, want trim=%b done=%b",
                           where, trim_a, trim_n_a, cal_a, done_a, ta, dn));
        if (trim_b !== tb || trim_n_b !== ~tb || done_b !== dn || cal_b !== ~dn)
            fail($sformatf("%s: dut_b trim=%b trim_n=%b cal=%b done=%b, want trim=%b done=%b",
                           where, trim_b, trim_n_b, cal_b, done_b, tb, dn));
    endtask

    function automatic integer unknown_bits();
        logic [27:0] all;
        integer i, n;
        all = {trim_a, trim_n_a, cal_a, done_a, trim_b, trim_n_b, cal_b, done_b};
        n = 0;
        for (i = 0; i < 28; i = i + 1) if (all[i] === 1'bx || all[i] === 1'bz) n = n + 1;
        return n;
    endfunction

    // the code after edge k (k >= 3 decides bit 8-k): decided bits of the final code, the next
    // bit's trial set, the rest 0
    function automatic logic [5:0] code_after_edge(input logic [5:0] final_code, input integer k);
        logic [5:0] decided_mask, trial;
        if (k < 3) return 6'b100000;
        if (k >= 8) return final_code;
        decided_mask = 6'b111111 << (8 - k);         // bits 5 .. 8-k decided
        trial        = 6'b000001 << (7 - k);         // bit 7-k on trial
        return (final_code & decided_mask) | trial;
    endfunction

    task automatic edge_then_settle();
        @(posedge clk);
        #1;                                          // after the registers' update
    endtask

    // EN low for n edges (the reset state is checked from the third), EN changed mid-period
    task automatic hold_low(input integer n, input string why);
        integer k;
        logic [5:0] ta, tb;
        logic dn;
        @(negedge clk);
        ta = trim_a; tb = trim_b; dn = done_a;
        en = 1'b0;
        for (k = 1; k <= n; k = k + 1) begin
            edge_then_settle();
            if (k < 3) begin
                if (!$isunknown({ta, tb, dn}) && dn) // from done: nothing moves on two samples
                    expect_state($sformatf("%s: en-low edge %0d holds", why, k), ta, tb, dn);
            end else begin
                expect_state($sformatf("%s: reset state at en-low edge %0d", why, k),
                             6'b100000, 6'b100000, 1'b0);
                if (k == 3) unknowns = unknowns + unknown_bits();
            end
        end
    endtask

    // a runt on EN, opposite to its level, shorter than a period, catching the coming edge only
    task automatic runt_over_next_edge();
        @(negedge clk);
        #(0.3 * T) en = ~en;                         // 0.2 T before the edge
        @(posedge clk);
        #(0.2 * T) en = ~en;                         // 0.4 T wide
    endtask

    // one calibration from the reset state; runt_edge in 3..11 puts an EN runt low over that edge
    task automatic calibrate(input real v, input integer runt_edge);
        integer k;
        logic [5:0] ea, eb;
        vos = v;
        ea = expected_code(v, 1'b0, 1'b1);
        eb = expected_code(v, 1'b1, 1'b0);
        @(negedge clk);
        expect_state("before EN rises", 6'b100000, 6'b100000, 1'b0);
        en = 1'b1;
        for (k = 1; k <= 12; k = k + 1) begin
            if (k == runt_edge) begin
                runt_over_next_edge();
                #1;
            end else begin
                edge_then_settle();
            end
            expect_state($sformatf("edge %0d after EN%s", k, runt_edge ? $sformatf(" (runt at %0d)", runt_edge) : ""),
                         code_after_edge(ea, k), code_after_edge(eb, k), k >= 8);
        end
    endtask

    task automatic finish_bench();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish;
    endtask

    // the sequence
    integer i, n_off;
    real    offsets[$];

    initial begin
        en  = 1'b0;                                  // operating condition: EN low from power-up
        vos = 0.0;

        // power-up: no register holds an initial value (a synthesised flop has none) ...
        #1;
        checks = checks + 1;
        if ({dut_a.en_s1, dut_a.en_s2, dut_a.mask, dut_a.trim, dut_a.done,
             dut_b.en_s1, dut_b.en_s2, dut_b.mask, dut_b.trim, dut_b.done} !== {30{1'bx}})
            fail("a register is known at power-up: an initial value in the RTL");
        // ... nothing is known at the outputs before the third en-low edge, all is from it
        edge_then_settle();
        edge_then_settle();
        checks = checks + 1;
        if (unknown_bits() != 28)
            fail($sformatf("%0d output bits known before the reset state could load (initial value?)",
                           28 - unknown_bits()));
        edge_then_settle();
        unknowns = unknowns + unknown_bits();
        expect_state("reset state at power-up edge 3", 6'b100000, 6'b100000, 1'b0);

        // EN runts high in the reset state: no search starts
        for (i = 0; i < 3; i = i + 1) begin
            runt_over_next_edge();
            repeat (4) begin
                edge_then_settle();
                expect_state("runt high in reset changes nothing", 6'b100000, 6'b100000, 1'b0);
            end
        end

        // offsets across and beyond the range (+-15.75 mV), both signs, and exact boundaries
        for (i = -54; i <= 54; i = i + 1) offsets.push_back(i * 0.37);
        offsets.push_back(0.0);    offsets.push_back(0.25);   offsets.push_back(-0.25);
        offsets.push_back(15.75);  offsets.push_back(-15.75); offsets.push_back(15.74);
        offsets.push_back(-15.74); offsets.push_back(40.0);   offsets.push_back(-40.0);
        offsets.push_back(7.3);    offsets.push_back(-11.2);

        n_off = offsets.size();
        for (i = 0; i < n_off; i = i + 1) begin
            // runts low at edges 3..11 (search and done) on most offsets, none on every fourth; edge 12
            // stays high, so the runt never joins the re-arm that follows into two low samples
            calibrate(offsets[i], (i % 4 == 3) ? 0 : 3 + (i % 9));
            hold_low(4, "re-arm from done");
        end

        // re-arm from mid-search: EN low over two samples at edge 5, then a full calibration
        vos = 9.9;
        @(negedge clk);
        en = 1'b1;
        repeat (5) edge_then_settle();
        hold_low(4, "re-arm mid-search");
        calibrate(-6.1, 0);
        hold_low(3, "re-arm after mid-search");

        finish_bench();
    end

endmodule
