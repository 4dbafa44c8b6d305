* kw_div16: TSPC divide-by-16 with enable, static when div_en is low

* One toggle stage: n-clocked TSPC flip-flop (clk high: input latch open, second node
* pre-discharged, output held) with its own output fed back as data, so it divides by two on the
* falling clock edge. With div_en low, clk is high, the output is pulled high, and every node sits
* at a driven level, so nothing switches and no path conducts.
.subckt kw_div16_stage vdd vss clk q div_en
* input latch: n1 = not q while clk is high
xna a q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xnb n1 clk a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpa n1 q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* evaluate: n2 pre-discharged while clk is high, rises after the falling edge when n1 is low
xnc n2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpb n2 n1 b vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpc b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* output latch: q = not n2 while clk is low
xnd q n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpd q clk c vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpe c n2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* rest state: q held high while disabled; off in operation
xpr q div_en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends kw_div16_stage

.subckt kw_div16 vdd vss lo_div div_en div_out
* input gate: clk1 = not (lo_div and div_en), high while disabled
xpg1 clk1 lo_div vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpg2 clk1 div_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xng1 clk1 lo_div g vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xng2 g div_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* first stage sized for the top code of ff_hot; later stages run at half the rate each
x1 vdd vss clk1 q1 div_en kw_div16_stage
x2 vdd vss q1 q2 div_en kw_div16_stage
x3 vdd vss q2 q3 div_en kw_div16_stage
x4 vdd vss q3 q4 div_en kw_div16_stage

* output buffer: q4 is dynamic while its clock is high
xpo div_out q4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xno div_out q4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

xwc clk1 vss cparasitic c=2f
xwo div_out vss cparasitic c=2f
.ends kw_div16
