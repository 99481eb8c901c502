// sar_tb: self-checking bench for ctrl
`timescale 1ns/1ns

module sar_tb;

    localparam real    T       = 10000.0;   // clock period, ns (100 kHz)
    localparam real    TSETTLE = 0.9 * T;   // amplifier settling after a code change
    localparam real    STEP    = 0.5;       // trim step at the EA input, mV (model units)
    localparam integer MAXCYC  = 20000;     // watchdog, clock cycles

    logic clk, en, vinok, railok, porb;
    real  vos;                              // input offset of the amplifier, mV
    logic cmp_a, cmp_b;

    wire [5:0] trim_a, trim_n_a, trim_b, trim_n_b;
    wire       cal_a, done_a, pgood_a, cal_b, done_b, pgood_b;

    integer failures = 0, unknowns = 0, checks = 0, cycles = 0, prints = 0;
    bit     reset_seen = 1'b0;

    ctrl #(.KEEP_IF(1'b1)) dut_a (.clk(clk), .en(en), .cmp(cmp_a), .vinok(vinok), .railok(railok),
        .porb(porb), .trim(trim_a), .trim_n(trim_n_a), .cal(cal_a), .done(done_a), .pgood(pgood_a));
    ctrl #(.KEEP_IF(1'b0)) dut_b (.clk(clk), .en(en), .cmp(cmp_b), .vinok(vinok), .railok(railok),
        .porb(porb), .trim(trim_b), .trim_n(trim_n_b), .cal(cal_b), .done(done_b), .pgood(pgood_b));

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

    function automatic integer unknown_bits();
        logic [29:0] all;
        integer i, n;
        all = {trim_a, trim_n_a, cal_a, done_a, pgood_a, trim_b, trim_n_b, cal_b, done_b, pgood_b};
        n = 0;
        for (i = 0; i < 30; i = i + 1) if (all[i] === 1'bx || all[i] === 1'bz) n = n + 1;
        return n;
    endfunction

    task automatic expect_state(input string where, input logic [5:0] ta, input logic [5:0] tb,
                                input logic dn, input logic cl, input logic pg);
        checks = checks + 1;
        if (reset_seen) unknowns = unknowns + unknown_bits();
        if (trim_a !== ta || trim_n_a !== ~ta || done_a !== dn || cal_a !== cl || pgood_a !== pg)
            fail($sformatf("%s: dut_a trim=%b trim_n=%b cal=%b done=%b pgood=%b, want trim=%b done=%b cal=%b pgood=%b",
                           where, trim_a, trim_n_a, cal_a, done_a, pgood_a, ta, dn, cl, pg));
        if (trim_b !== tb || trim_n_b !== ~tb || done_b !== dn || cal_b !== cl || pgood_b !== pg)
            fail($sformatf("%s: dut_b trim=%b trim_n=%b cal=%b done=%b pgood=%b, want trim=%b done=%b cal=%b pgood=%b",
                           where, trim_b, trim_n_b, cal_b, done_b, pgood_b, tb, dn, cl, pg));
    endtask

    task automatic expect_reset(input string where);
        expect_state(where, 6'b100000, 6'b100000, 1'b0, 1'b1, 1'b0);
    endtask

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

    // the state after edge k of a calibration with RAILOK and VINOK steady: DONE and CAL at the
    // eighth edge, PGOOD two edges later
    task automatic expect_edge(input string where, input logic [5:0] ea, input logic [5:0] eb,
                               input integer k);
        expect_state($sformatf("%s, edge %0d", where, k), code_after_edge(ea, k), code_after_edge(eb, k),
                     k >= 8, k < 8, k >= 10 && railok === 1'b1 && vinok === 1'b1);
    endtask

    task automatic edge_then_settle();
        @(posedge clk);
        #1;                                          // after the registers' update
    endtask

    // EN low for n edges (the reset state is checked from the third), EN changed mid-period
    task automatic hold_low(input integer n, input string why);
        integer k;
        logic [5:0] ta, tb;
        logic dn, cl, pg;
        @(negedge clk);
        ta = trim_a; tb = trim_b; dn = done_a; cl = cal_a; pg = pgood_a;
        en = 1'b0;
        for (k = 1; k <= n; k = k + 1) begin
            edge_then_settle();
            if (k < 3) begin
                if (!$isunknown({ta, tb, dn}) && dn) // from done: nothing moves on two samples
                    expect_state($sformatf("%s: en-low edge %0d holds", why, k), ta, tb, dn, cl, pg);
            end else begin
                expect_reset($sformatf("%s: reset state at en-low edge %0d", why, k));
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
        expect_reset("before EN rises");
        en = 1'b1;
        for (k = 1; k <= 12; k = k + 1) begin
            if (k == runt_edge) begin
                runt_over_next_edge();
                #1;
            end else begin
                edge_then_settle();
            end
            expect_edge($sformatf("after EN%s", runt_edge ? $sformatf(" (runt at %0d)", runt_edge) : ""),
                        ea, eb, k);
        end
    endtask

    // the first n edges of a calibration from the reset state
    task automatic start_calibration(input real v, input integer n, input string why);
        integer k;
        vos = v;
        @(negedge clk);
        expect_reset($sformatf("%s: before EN rises", why));
        en = 1'b1;
        for (k = 1; k <= n; k = k + 1) begin
            edge_then_settle();
            expect_edge($sformatf("%s: after EN", why), expected_code(v, 1'b0, 1'b1),
                        expected_code(v, 1'b1, 1'b0), k);
        end
    endtask

    // PORB low at this instant, held over three edges with EN, VINOK and RAILOK high, then
    // released release_delay after an edge; DONE must come at the eighth edge after the release
    task automatic por_cycle(input string why, input real v, input real release_delay);
        integer k;
        logic [5:0] ea, eb;
        porb = 1'b0;
        #1;
        expect_reset($sformatf("%s: PORB low, before any edge", why));
        en = 1'b1;
        vinok = 1'b1;
        railok = 1'b1;
        for (k = 1; k <= 3; k = k + 1) begin
            edge_then_settle();
            expect_reset($sformatf("%s: PORB low, edge %0d", why, k));
        end
        vos = v;
        ea = expected_code(v, 1'b0, 1'b1);
        eb = expected_code(v, 1'b1, 1'b0);
        @(posedge clk);
        #(release_delay) porb = 1'b1;
        for (k = 1; k <= 12; k = k + 1) begin
            edge_then_settle();
            expect_edge($sformatf("%s: EN high, after PORB", why), ea, eb, k);
        end
    endtask

    // the state now, checked to hold over n edges
    task automatic expect_held(input string why, input integer n, input logic [5:0] ta,
                               input logic [5:0] tb, input logic dn, input logic cl, input logic pg);
        integer k;
        for (k = 1; k <= n; k = k + 1) begin
            edge_then_settle();
            expect_state($sformatf("%s, edge %0d", why, k), ta, tb, dn, cl, pg);
        end
    endtask

    task automatic finish_bench();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish;
    endtask

    // the sequence
    integer i, k, n_off;
    real    offsets[$];
    logic [5:0] ca, cb;

    initial begin
        en     = 1'b0;
        vinok  = 1'b1;
        railok = 1'b1;
        porb   = 1'b1;                               // PORB not yet asserted
        vos    = 0.0;

        // power-up: no register holds an initial value (a synthesised flop has none)
        $display("power-up and reset");
        #1;
        checks = checks + 1;
        if ({dut_a.por_s1, dut_a.por_s2, dut_a.en_s1, dut_a.en_s2, dut_a.vin_s1, dut_a.vin_s2,
             dut_a.run, dut_a.good_s1, dut_a.good_s2, dut_a.u_sar.mask, dut_a.u_sar.trim, dut_a.u_sar.done,
             dut_b.por_s1, dut_b.por_s2, dut_b.en_s1, dut_b.en_s2, dut_b.vin_s1, dut_b.vin_s2,
             dut_b.run, dut_b.good_s1, dut_b.good_s2, dut_b.u_sar.mask, dut_b.u_sar.trim, dut_b.u_sar.done}
            !== {44{1'bx}})
            fail("a register is known at power-up: an initial value in the RTL");
        checks = checks + 1;
        if (unknown_bits() != 30)
            fail($sformatf("%0d output bits known before PORB (initial value?)", 30 - unknown_bits()));

        // assert PORB between edges: every output known at once
        #(0.3 * T);
        porb = 1'b0;
        #1;
        reset_seen = 1'b1;
        expect_reset("PORB asserted at power-up, before any edge");
        expect_held("PORB held low at power-up", 2, 6'b100000, 6'b100000, 1'b0, 1'b1, 1'b0);
        @(negedge clk);
        porb = 1'b1;
        expect_held("EN low after PORB", 4, 6'b100000, 6'b100000, 1'b0, 1'b1, 1'b0);

        // EN runts high in the reset state: no search starts
        $display("EN runts and calibrations");
        for (i = 0; i < 3; i = i + 1) begin
            runt_over_next_edge();
            expect_held("runt high in reset changes nothing", 4, 6'b100000, 6'b100000, 1'b0, 1'b1, 1'b0);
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

        // EN tied high across PORB's release, at three phases: just after an edge (the worst),
        // mid-period and just before the next edge
        $display("EN tied high across PORB");
        #(0.3 * T);
        por_cycle("release 1 ns after an edge", 4.4, 1.0);
        #(0.3 * T);
        por_cycle("release mid-period", -3.3, 0.5 * T);
        #(0.3 * T);
        por_cycle("release 1 ns before an edge", 12.1, T - 1.0);

        // PORB in every state, each followed by a full calibration from PORB
        $display("PORB in every state");
        en = 1'b0;
        hold_low(3, "wait state");
        #(0.3 * T);
        por_cycle("PORB in wait", 1.1, 1.0);
        for (k = 1; k <= 7; k = k + 1) begin
            hold_low(3, "before a partial calibration");
            start_calibration(-8.8, k, $sformatf("cal to edge %0d", k));
            #(0.3 * T);
            por_cycle($sformatf("PORB in cal after edge %0d", k), 5.6, 1.0);
        end

        // ramp: DONE with RAILOK low, so PGOOD never qualifies
        hold_low(3, "before ramp");
        railok = 1'b0;
        start_calibration(2.2, 11, "ramp, RAILOK low");
        #(0.3 * T);
        por_cycle("PORB in ramp", -2.2, 1.0);

        // good: por_cycle left the logic at edge 12, PGOOD high
        #(0.3 * T);
        por_cycle("PORB in good", 6.6, 1.0);

        // lockout: VINOK low after DONE
        #(0.3 * T);
        vinok = 1'b0;
        #1;
        ca = expected_code(6.6, 1'b0, 1'b1);
        cb = expected_code(6.6, 1'b1, 1'b0);
        expect_state("VINOK falls in good: PGOOD falls at once", ca, cb, 1'b1, 1'b0, 1'b0);
        expect_held("VINOK low, sampled once", 1, ca, cb, 1'b1, 1'b0, 1'b0);
        expect_held("lockout", 3, ca, cb, 1'b1, 1'b1, 1'b0);
        #(0.3 * T);
        por_cycle("PORB in lockout", -9.9, 1.0);

        // fault: RAILOK low after DONE
        #(0.3 * T);
        railok = 1'b0;
        #1;
        ca = expected_code(-9.9, 1'b0, 1'b1);
        cb = expected_code(-9.9, 1'b1, 1'b0);
        expect_state("RAILOK falls in good: PGOOD falls at once", ca, cb, 1'b1, 1'b0, 1'b0);
        expect_held("fault", 3, ca, cb, 1'b1, 1'b0, 1'b0);
        #(0.3 * T);
        por_cycle("PORB in fault", 0.7, 1.0);

        // VINOK low in calibration: seen at edge k+1, the SAR re-arms at k+2 and calibrates anew
        $display("VINOK in calibration");
        for (k = 1; k <= 6; k = k + 1) begin
            hold_low(3, "before VINOK in cal");
            start_calibration(-13.1, k, $sformatf("VINOK low after edge %0d", k));
            #(0.5 * T) vinok = 1'b0;
            edge_then_settle();
            expect_state($sformatf("VINOK low after edge %0d, sampled at %0d", k, k + 1),
                         code_after_edge(expected_code(-13.1, 1'b0, 1'b1), k + 1),
                         code_after_edge(expected_code(-13.1, 1'b1, 1'b0), k + 1), 1'b0, 1'b1, 1'b0);
            #(0.5 * T);
            vinok = 1'b1;
            vos = 10.3;
            ca = expected_code(10.3, 1'b0, 1'b1);
            cb = expected_code(10.3, 1'b1, 1'b0);
            for (i = 1; i <= 12; i = i + 1) begin
                edge_then_settle();
                expect_edge($sformatf("new calibration after VINOK low at edge %0d", k + 1), ca, cb, i);
            end
        end

        // VINOK low seen only at the DONE edge: lockout with the code kept
        hold_low(3, "before VINOK at DONE");
        start_calibration(3.9, 7, "VINOK low after edge 7");
        ca = expected_code(3.9, 1'b0, 1'b1);
        cb = expected_code(3.9, 1'b1, 1'b0);
        #(0.5 * T) vinok = 1'b0;
        expect_held("VINOK sampled low at DONE", 1, ca, cb, 1'b1, 1'b0, 1'b0);
        expect_held("lockout from DONE", 3, ca, cb, 1'b1, 1'b1, 1'b0);
        #(0.5 * T) vinok = 1'b1;
        expect_held("VINOK back, two samples", 2, ca, cb, 1'b1, 1'b1, 1'b0);
        expect_held("ramp after lockout", 2, ca, cb, 1'b1, 1'b0, 1'b0);
        expect_held("good after lockout", 10, ca, cb, 1'b1, 1'b0, 1'b1);

        // VINOK after DONE: lockout keeps the code, no new calibration when VINOK returns
        $display("VINOK after DONE");
        hold_low(3, "before lockout");
        calibrate(-5.5, 0);
        ca = expected_code(-5.5, 1'b0, 1'b1);
        cb = expected_code(-5.5, 1'b1, 1'b0);
        vos = 14.0;                                  // a new calibration would find another code
        for (i = 0; i < 2; i = i + 1) begin
            #(0.3 * T);
            vinok = 1'b0;
            #1;
            expect_state("VINOK falls in good: PGOOD falls at once", ca, cb, 1'b1, 1'b0, 1'b0);
            expect_held("VINOK sampled low once", 1, ca, cb, 1'b1, 1'b0, 1'b0);
            expect_held("lockout", 5, ca, cb, 1'b1, 1'b1, 1'b0);
            #(0.3 * T);
            vinok = 1'b1;
            #1;
            expect_state("VINOK back, lockout holds", ca, cb, 1'b1, 1'b1, 1'b0);
            expect_held("VINOK back, two samples", 2, ca, cb, 1'b1, 1'b1, 1'b0);
            expect_held("ramp after lockout", 2, ca, cb, 1'b1, 1'b0, 1'b0);
            expect_held("good after lockout, code kept", 12, ca, cb, 1'b1, 1'b0, 1'b1);
        end

        // EN low in lockout re-arms
        #(0.3 * T);
        vinok = 1'b0;
        expect_held("VINOK sampled low before EN low", 1, ca, cb, 1'b1, 1'b0, 1'b0);
        expect_held("lockout before EN low", 2, ca, cb, 1'b1, 1'b1, 1'b0);
        hold_low(4, "EN low in lockout");
        #(0.3 * T);
        vinok = 1'b1;
        calibrate(14.0, 0);

        // RAILOK low between two edges (S5): PGOOD falls at once and returns two edges later
        $display("RAILOK glitches");
        ca = expected_code(14.0, 1'b0, 1'b1);
        cb = expected_code(14.0, 1'b1, 1'b0);
        for (i = 0; i < 2; i = i + 1) begin
            #(0.2 * T);
            railok = 1'b0;
            #1;
            expect_state("RAILOK falls: PGOOD falls at once", ca, cb, 1'b1, 1'b0, 1'b0);
            #(3000 - 1);                             // 3 us low, no edge inside
            railok = 1'b1;
            #1;
            expect_state("RAILOK back between edges", ca, cb, 1'b1, 1'b0, 1'b0);
            expect_held("after a 3 us RAILOK dip", 1, ca, cb, 1'b1, 1'b0, 1'b0);
            expect_held("two edges after the dip", 3, ca, cb, 1'b1, 1'b0, 1'b1);
        end

        // RAILOK dips far shorter than a period, and longer than one
        for (i = 0; i < 3; i = i + 1) begin
            #(0.2 * T);
            railok = 1'b0;
            #(i == 0 ? 1 : (i == 1 ? 0.95 * T : 2.5 * T));
            railok = 1'b1;
            #1;
            expect_state($sformatf("RAILOK back after dip %0d", i), ca, cb, 1'b1, 1'b0, 1'b0);
            if (i == 0) expect_held("after a 1 ns dip", 1, ca, cb, 1'b1, 1'b0, 1'b0);
            else        expect_held("after a long dip", 1, ca, cb, 1'b1, 1'b0, 1'b0);
            expect_held("two edges after the RAILOK dip", 3, ca, cb, 1'b1, 1'b0, 1'b1);
        end

        // VINOK dip between edges in good: PGOOD returns two edges later, no lockout
        #(0.2 * T);
        vinok = 1'b0;
        #1;
        expect_state("VINOK dip: PGOOD falls at once", ca, cb, 1'b1, 1'b0, 1'b0);
        #(3000 - 1);
        vinok = 1'b1;
        expect_held("after a 3 us VINOK dip", 1, ca, cb, 1'b1, 1'b0, 1'b0);
        expect_held("two edges after the VINOK dip", 3, ca, cb, 1'b1, 1'b0, 1'b1);

        // RAILOK low in the ramp: PGOOD waits for two edges with RAILOK high
        hold_low(3, "before a ramp with RAILOK low");
        railok = 1'b0;
        start_calibration(-1.7, 8, "ramp with RAILOK low");
        ca = expected_code(-1.7, 1'b0, 1'b1);
        cb = expected_code(-1.7, 1'b1, 1'b0);
        expect_held("ramp, RAILOK low", 4, ca, cb, 1'b1, 1'b0, 1'b0);
        #(0.5 * T) railok = 1'b1;
        expect_held("RAILOK high once", 1, ca, cb, 1'b1, 1'b0, 1'b0);
        expect_held("RAILOK high twice", 2, ca, cb, 1'b1, 1'b0, 1'b1);
        hold_low(3, "end");

        finish_bench();
    end

endmodule
