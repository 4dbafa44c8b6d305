// kw_cal_reset_tb: after reset every output of kw_cal is known (no x or z).
//
// Two resets are checked: at power-up (every flip-flop and rst_n start unknown, rst_n driven low
// at 1 ns, div_clk static because the divider is off) and in the middle of a search (div_clk running). Outputs are sampled
// during reset and for 40 reference cycles after its release (start low); each sampled bit
// that is x or z counts once. Prints "unknown_outputs = N".
`timescale 1ns / 1ps

module kw_cal_reset_tb;

    logic       clk_ref = 1'b0;
    logic       rst_n;                        // unknown until the reset drives it at 1 ns
    logic       start   = 1'b0;
    logic       div_clk = 1'b0;
    logic [7:0] w;
    logic       div_en, settle, done;

    always #31.25 clk_ref = ~clk_ref;         // 16 MHz
    always #4.1   if (div_en === 1'b1) div_clk = ~div_clk;   // about 122 MHz while enabled

    kw_cal dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .div_clk(div_clk),
        .w(w), .div_en(div_en), .settle(settle), .done(done)
    );

    int unknown = 0;
    int samples = 0;

    task automatic sample(input string where);
        logic [10:0] o;
        o = {w, div_en, settle, done};
        samples++;
        for (int i = 0; i < 11; i++)
            if (o[i] === 1'bx || o[i] === 1'bz) begin
                unknown++;
                $display("unknown output bit %0d at %0t ns (%s)", i, $time, where);
            end
    endtask

    task automatic check_reset(input string where);
        #(5.0);
        sample({where, ", in reset"});
        #(300.0);
        sample({where, ", in reset"});
        rst_n = 1'b1;
        repeat (40) begin
            @(posedge clk_ref);
            #(1.0);
            sample({where, ", after release"});
        end
    endtask

    initial begin
        // power-up reset: every flip-flop and rst_n start unknown; rst_n falls at 1 ns
        #(1.0);
        rst_n = 1'b0;
        check_reset("power-up");
        // start a search, reset it half-way through the MSB window
        start = 1'b1;
        #(3000.0);
        if (div_en !== 1'b1) $display("note: search not running before the second reset");
        rst_n = 1'b0;
        start = 1'b0;
        check_reset("mid-search");
        if (samples != 84) unknown++;
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
