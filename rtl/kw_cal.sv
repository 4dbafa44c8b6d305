// kw_cal: start-up calibration of the konari-wake DCO word.
//
// The divided DCO (div_clk, about 122 MHz at the 1.95 GHz target, asynchronous to clk_ref) is
// counted over windows of 32 cycles of the 16 MHz reference (2 us): one count is 8 MHz of LO,
// the target 244 counts is 1.952 GHz. A successive-approximation search sets w[7:0] MSB first;
// the DCO's frequency rises with its word, so a count above the target clears the trial bit.
//
// Each trial is one window: 32 counting cycles (run high) and 3 hand-over cycles (run low).
// The MSB trial (word 0x80) repeats its window, with no cap, until two successive counts agree
// within +-1 and both exceed 128, so the search never starts on a dead ring (two zero counts
// agree but are refused) or on a bias still settling. 9 windows (about 20.1 us from start) when the
// ring is steady from the start.
//
// Crossing between the domains (a handshake, no multi-bit value crosses while it moves):
//   clk_ref -> div_clk: run, through two flip-flops (run_s1, run_s2).
//   div_clk: the count clears at the first edge that sees run_s2 high and then counts the edges
//            that see run_s2 high; it saturates at 1023 (10 bits, never wraps). ack follows
//            run_s2 one edge later.
//   div_clk -> clk_ref: ack, through two flip-flops. The clk_ref side reads the count only at
//            the end of the hand-over, when the synchronised ack has risen during the window
//            (the count was cleared in this window) and fallen again (counting has stopped, the
//            count has been static for at least one reference cycle). Otherwise (a dead or
//            stopped ring) the window's count is taken as 0.
// Resets: rst_n asserts asynchronously in both domains and is released through a two-flop
// synchroniser in each domain (the div_clk domain stays in reset while its clock is dead).
//
// Outputs: settle and div_en high from the start of a search (the divider runs for 3 reference
// cycles before the first window); the word is final at the
// decision of bit 0; one reference cycle later settle and div_en fall and done rises. A new
// rising edge of start (synchronised) begins a new search. After reset: w = 0x80, settle = 0,
// div_en = 0, done = 0.

`timescale 1ns / 1ps

module kw_cal (
    input  logic       clk_ref,   // 16 MHz reference
    input  logic       rst_n,     // asynchronous reset, active low
    input  logic       start,     // rising edge starts a search (synchronised here)
    input  logic       div_clk,   // DCO / 16 from kw_div16
    output logic [7:0] w,         // DCO word, frequency rises with w
    output logic       div_en,    // divider enable, high during the search
    output logic       settle,    // IF settle switches, high during the search
    output logic       done       // high when the word is final
);

    localparam int unsigned CNT_W     = 10;
    localparam int unsigned CNT_MAX   = (1 << CNT_W) - 1;  // 1023, saturation value
    localparam int unsigned TARGET    = 244;               // 1.952 GHz / 8 MHz
    localparam int unsigned MSB_MIN   = 128;               // both MSB counts must exceed this
    localparam int unsigned RUN_CYC   = 32;                // counting cycles a window
    localparam int unsigned WIN_CYC   = 35;                // + 3 hand-over cycles

    // ---------------- reset synchronisers ----------------
    logic rr1, rst_ref_n;
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) {rst_ref_n, rr1} <= 2'b00;
        else        {rst_ref_n, rr1} <= {rr1, 1'b1};

    logic rd1, rst_div_n;
    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) {rst_div_n, rd1} <= 2'b00;
        else        {rst_div_n, rd1} <= {rd1, 1'b1};

    // ---------------- div_clk domain: saturating window counter ----------------
    logic             run;              // clk_ref domain, high for RUN_CYC cycles a window
    logic             run_s1, run_s2, ack;
    logic [CNT_W-1:0] cnt;

    always_ff @(posedge div_clk or negedge rst_div_n)
        if (!rst_div_n) begin
            run_s1 <= 1'b0;
            run_s2 <= 1'b0;
            ack    <= 1'b0;
            cnt    <= '0;
        end else begin
            run_s1 <= run;
            run_s2 <= run_s1;
            ack    <= run_s2;
            if (run_s2 && !ack)                  cnt <= CNT_W'(1);   // first edge of a window
            else if (run_s2 && cnt != CNT_W'(CNT_MAX)) cnt <= cnt + 1'b1;
        end

    // ---------------- clk_ref domain ----------------
    logic st1, st2, st_d;
    logic ack1, ack2;

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) {st_d, st2, st1, ack2, ack1} <= '0;
        else begin
            st1  <= start;
            st2  <= st1;
            st_d <= st2;
            ack1 <= ack;
            ack2 <= ack1;
        end

    wire start_rise = st2 && !st_d;

    localparam int unsigned WARM_CYC  = 3;                 // divider running before window 1

    typedef enum logic [2:0] {IDLE, WARM, SEARCH, FINAL, DONE} state_t;
    state_t           state;
    logic [5:0]       cyc;        // cycle within a window, 0 .. WIN_CYC-1
    logic             ack_low0;   // synchronised ack was low when the window began
    logic             ack_seen;   // synchronised ack rose during the window
    logic [2:0]       bitn;       // bit under trial
    logic             msb_phase;  // still repeating the MSB window
    logic             have_prev;
    logic [CNT_W-1:0] prev;
    logic [7:0]       word;

    // the window's count as the clk_ref side accepts it (0 for a dead or stopped ring)
    wire              cnt_valid = ack_low0 && ack_seen && !ack2;
    wire [CNT_W-1:0]  count     = cnt_valid ? cnt : '0;
    wire              above     = (count > CNT_W'(TARGET));
    wire [CNT_W-1:0]  diff      = (count > prev) ? (count - prev) : (prev - count);
    wire              msb_ok    = have_prev && (diff <= CNT_W'(1))
                                  && (count > CNT_W'(MSB_MIN)) && (prev > CNT_W'(MSB_MIN));
    wire              win_end   = (cyc == 6'(WIN_CYC - 1));

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) begin
            state     <= IDLE;
            cyc       <= '0;
            run       <= 1'b0;
            ack_low0  <= 1'b0;
            ack_seen  <= 1'b0;
            bitn      <= 3'd7;
            msb_phase <= 1'b1;
            have_prev <= 1'b0;
            prev      <= '0;
            word      <= 8'h80;
            settle    <= 1'b0;
            div_en    <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                IDLE, DONE: begin
                    if (start_rise) begin
                        state     <= WARM;
                        word      <= 8'h80;
                        bitn      <= 3'd7;
                        msb_phase <= 1'b1;
                        have_prev <= 1'b0;
                        settle    <= 1'b1;
                        div_en    <= 1'b1;
                        done      <= 1'b0;
                        cyc       <= '0;
                    end
                end

                WARM: begin
                    // the divider and the div_clk domain's reset release run before the first
                    // window, so that window is as long as the others
                    if (cyc == 6'(WARM_CYC - 1)) begin
                        state    <= SEARCH;
                        cyc      <= '0;
                        run      <= 1'b1;
                        ack_low0 <= !ack2;
                        ack_seen <= 1'b0;
                    end else begin
                        cyc <= cyc + 1'b1;
                    end
                end

                SEARCH: begin
                    if (ack2) ack_seen <= 1'b1;
                    if (cyc == 6'(RUN_CYC - 1)) run <= 1'b0;
                    if (!win_end) begin
                        cyc <= cyc + 1'b1;
                    end else begin
                        // end of the hand-over: decide, then start the next window or finish
                        cyc      <= '0;
                        ack_low0 <= !ack2;
                        ack_seen <= 1'b0;
                        if (msb_phase) begin
                            if (msb_ok) begin
                                msb_phase <= 1'b0;
                                bitn      <= 3'd6;
                                word      <= {~above, 1'b1, 6'b0};
                            end else begin
                                prev      <= count;
                                have_prev <= 1'b1;
                            end
                            run <= 1'b1;
                        end else begin
                            if (bitn == 3'd0) begin
                                word[0] <= ~above;
                                state   <= FINAL;
                                run     <= 1'b0;
                            end else begin
                                word[bitn]        <= ~above;
                                word[bitn - 1'b1] <= 1'b1;
                                bitn              <= bitn - 1'b1;
                                run               <= 1'b1;
                            end
                        end
                    end
                end

                FINAL: begin
                    // the word became final on the previous edge: release one cycle later
                    settle <= 1'b0;
                    div_en <= 1'b0;
                    done   <= 1'b1;
                    state  <= DONE;
                end

                default: state <= IDLE;
            endcase
        end

    assign w = word;

endmodule
