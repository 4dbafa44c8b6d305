// kw_cal_tb: self-checking bench of rtl/kw_cal.sv against behavioural DCO tuning curves.
//
// The DCO model is bench-only: a real-valued period generator whose LO frequency is read from a
// tuning curve (tests/cases/kw_cal_curve_*.txt, written by tb/gen_curves.py) at the current word,
// scaled by a start-up drift, and divided by 16 for div_clk. The divider is static (no edges)
// while div_en is low, and the ring can be dead (no edges) for a while after start.
//
// Each case resets the logic, raises start (asynchronously to clk_ref) and checks:
//   - done rises, and no later than 25 us after the bias is settled (the start for a steady
//     ring, the end of the dead time for a late ring);
//   - the LO at the final word (drift included) is within 30 MHz of 1.95 GHz;
//   - settle and div_en stay high from the start of the search until done; settle falls one
//     reference cycle (62.5 ns) after the word is final; div_en is low when done is high.
// Cases that must never finish (a dead bias, a ring that stops) check that done stays low
// and settle and div_en high for 60 us.
// Prints one line a case, then "failures = N" and "N passed, N failed".
`timescale 1ns / 1fs

module kw_cal_tb;

    // ---------------- clocks and DUT ----------------
    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b0;
    logic       start   = 1'b0;
    logic       div_clk = 1'b0;
    logic [7:0] w;
    logic       div_en, settle, done;

    always #31.25 clk_ref = ~clk_ref;  // 16 MHz

    kw_cal dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .div_clk(div_clk),
        .w(w), .div_en(div_en), .settle(settle), .done(done)
    );

    // ---------------- tuning curves ----------------
    // curve k (0 slow, 1 typical, 2 fast, 3 r8) at code c is curve[256 k + c], LO in MHz
    real curve[0:1023];

    // a curve file: '#' comment lines, then 256 lines "code f_mhz" in code order
    task automatic load_curve(input string path, input int k, output int ok);
        int fd, code, n, r;
        real f;
        string line;
        ok = 0;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("ERROR cannot open %s", path);
            return;
        end
        n = 0;
        while ($fgets(line, fd) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            r = $sscanf(line, "%d %f", code, f);
            if (r != 2 || code != n || n > 255 || !(f > 100.0 && f < 20000.0)) begin
                $display("ERROR %s: garbled line %0d: %s", path, n, line);
                $fclose(fd);
                return;
            end
            curve[256 * k + code] = f;
            n++;
        end
        $fclose(fd);
        if (n != 256) begin
            $display("ERROR %s: %0d codes, expected 256", path, n);
            return;
        end
        ok = 1;
    endtask

    // ---------------- behavioural DCO ----------------
    // mode: 0 = slow, 1 = typ, 2 = fast, 3 = r8 (code 128 near 1.99 GHz), 4 = flat at flat_mhz
    int  mode      = 1;
    real flat_mhz  = 0.0;
    real dead_ns   = 0.0;   // ring dead for this long after start (no edges)
    real die_ns    = 1.0e12; // ring stops this long after start (no edges from then on)
    real drift0    = 0.0;   // relative frequency deficit at start, decaying
    real tau_ns    = 1.0;
    real t_start   = 0.0;   // time start was raised
    logic running  = 1'b0;  // a case is active (start raised)

    function automatic real f_table(input logic [7:0] code);
        if (mode <= 3) return curve[256 * mode + code];
        return flat_mhz;
    endfunction

    function automatic real lo_mhz(input logic [7:0] code, input real t);
        real scale;
        scale = 1.0 - drift0 * $exp(-(t - t_start) / tau_ns);
        return f_table(code) * scale;
    endfunction

    // div_clk: toggles every 8 LO periods while the divider is on and the ring alive
    always begin
        if (running && div_en && ($realtime - t_start >= dead_ns)
                && ($realtime - t_start < die_ns)) begin
            #(8.0e3 / lo_mhz(w, $realtime));   // half of 16 LO periods, in ns
            if (div_en) div_clk = ~div_clk;
        end else begin
            #0.5;
        end
    end

    // ---------------- monitors ----------------
    real t_wchange, t_settle_fall, t_done;
    int  seq_err;
    logic done_q;

    always @(w) if (running) t_wchange = $realtime;

    // sampled at the reference edge (values before the edge's own updates): once the
    // synchronised start has been taken (4 cycles), settle and div_en are high until done
    always @(posedge clk_ref) begin
        done_q <= done;
        if (running && !done && ($realtime - t_start > 300.0) && (settle !== 1'b1 || div_en !== 1'b1))
            seq_err++;
        if (running && done && div_en !== 1'b0) seq_err++;
    end
    always @(posedge done) if (running) t_done = $realtime;

    always @(negedge settle) if (running) t_settle_fall = $realtime;

    // ---------------- cases ----------------
    int failures = 0;
    int passed   = 0;

    task automatic run_case(input string name, input int m, input real flat, input real dead,
                            input real die, input real d0, input real tau,
                            input bit expect_done, input int expect_word);
        real t_settled, done_us, f_end, err, wdelay;
        bit  ok;
        string why;
        // reset and configure
        running  = 1'b0;
        start    = 1'b0;
        rst_n    = 1'b0;
        mode     = m;
        flat_mhz = flat;
        dead_ns  = dead;
        die_ns   = die;
        drift0   = d0;
        tau_ns   = tau;
        seq_err  = 0;
        t_done   = -1.0;
        t_settle_fall = -1.0;
        t_wchange = -1.0;
        #(200.0);
        rst_n = 1'b1;
        #(437.3);                      // start asynchronous to clk_ref
        t_start = $realtime;
        running = 1'b1;
        start   = 1'b1;
        t_settled = t_start + dead;    // bias (ring) settled: start, or end of the dead time
        ok  = 1'b1;
        why = "";
        if (expect_done) begin
            fork
                begin wait (done === 1'b1); end
                begin #(dead + 40.0e3); end
            join_any
            disable fork;
            #(200.0);
            if (done !== 1'b1) begin
                ok = 1'b0; why = {why, " no-done"};
                done_us = -1.0; f_end = 0.0; err = 0.0;
            end else begin
                done_us = (t_done - t_settled) / 1.0e3;
                f_end   = lo_mhz(w, t_done);
                err     = f_end - 1950.0;
                wdelay  = t_settle_fall - t_wchange;
                if (done_us > 25.0) begin ok = 1'b0; why = {why, " late"}; end
                if (expect_word >= 0) begin
                    if (w != expect_word[7:0]) begin ok = 1'b0; why = {why, " word"}; end
                end else if (err > 30.0 || err < -30.0) begin
                    ok = 1'b0; why = {why, " lo-error"};
                end
                // the word is final at the decision of bit 0; settle falls one reference cycle
                // later. The last change of w is that decision (bit 0 cleared: 1 cycle before
                // settle falls) or the previous one, which set bit 0's trial (36 cycles before)
                if (!((wdelay > 62.4 && wdelay < 62.6) || (wdelay > 2249.9 && wdelay < 2250.1))) begin
                    ok = 1'b0; why = {why, " settle-timing"};
                end
                if (seq_err != 0) begin ok = 1'b0; why = {why, " sequence"}; end
            end
            $display("case %-12s w=%3d lo=%8.2f MHz err=%7.2f MHz done=%6.2f us %s%s",
                     name, w, f_end, err, done_us, ok ? "PASS" : "FAIL", why);
        end else begin
            #(60.0e3);
            if (done !== 1'b0) begin ok = 1'b0; why = {why, " done-on-dead-ring"}; end
            if (settle !== 1'b1 || div_en !== 1'b1) begin ok = 1'b0; why = {why, " released"}; end
            $display("case %-12s w=%3d done=%b after 60 us (must stay 0) %s%s",
                     name, w, done, ok ? "PASS" : "FAIL", why);
        end
        if (ok) passed++; else failures++;
        running = 1'b0;
        start   = 1'b0;
    endtask

    string dir;
    int ok_s, ok_t, ok_f, ok_r;
    initial begin
        if (!$value$plusargs("cases=%s", dir)) dir = "tests/cases";
        load_curve({dir, "/kw_cal_curve_slow.txt"}, 0, ok_s);
        load_curve({dir, "/kw_cal_curve_typ.txt"},  1, ok_t);
        load_curve({dir, "/kw_cal_curve_fast.txt"}, 2, ok_f);
        load_curve({dir, "/kw_cal_curve_r8.txt"},   3, ok_r);
        if (!(ok_s && ok_t && ok_f && ok_r)) begin
            $display("ERROR tuning curves missing or garbled");
            $display("failures = 1");
            $display("0 passed, 1 failed");
            $finish(1);
        end
        //        name          curve flat    dead    die     drift tau     done word
        run_case("typ",         1,    0.0,    0.0,    1.0e12, 0.0,  1.0,    1,   -1);
        run_case("slow",        0,    0.0,    0.0,    1.0e12, 0.0,  1.0,    1,   -1);
        // fastest curve: counts up to 362 a window (an 8-bit counter wraps: R7)
        run_case("fast",        2,    0.0,    0.0,    1.0e12, 0.0,  1.0,    1,   -1);
        // frequency drifting like the bias start-up: 5 % slow at start, 2 us time constant (R8)
        run_case("typ_drift",   1,    0.0,    0.0,    1.0e12, 0.05, 2000.0, 1,   -1);
        run_case("fast_drift",  2,    0.0,    0.0,    1.0e12, 0.05, 2000.0, 1,   -1);
        run_case("r8_drift",    3,    0.0,    0.0,    1.0e12, 0.05, 2000.0, 1,   -1);
        // ring dead for the first 5 us: the first windows count 0
        run_case("late_ring",   1,    0.0,    5000.0, 1.0e12, 0.0,  1.0,    1,   -1);
        run_case("late_drift",  3,    0.0,    5000.0, 1.0e12, 0.05, 2000.0, 1,   -1);
        // over-range ring (8.5 GHz, 1062 counts a window): the counter saturates at 1023, the
        // count stays above the target at every trial and the word ends at 0
        run_case("over_range",  4,    8500.0, 0.0,    1.0e12, 0.0,  1.0,    1,   0);
        // dead bias: the ring never runs, the MSB counts are 0 and agree; must never finish
        run_case("dead_bias",   1,    0.0,    1.0e9,  1.0e12, 0.0,  1.0,    0,   -1);
        // ring stops 4.2 us into the search, late in the second window: its frozen count (above
        // 128) must not be read again as the next window's count
        run_case("ring_stops",  1,    0.0,    0.0,    4200.0, 0.0,  1.0,    0,   -1);
        $display("failures = %0d", failures);
        $display("%0d passed, %0d failed", passed, failures);
        $finish;
    end

endmodule
