.subckt fogquad_core vddwl vddld vddbias vddcmp vddlog vss clk pd ibias
+ a0 a1 a2 a3 a4 a5 a6 a7 d0 d1 rdy

* SEQUENCER
xseq vddlog vss a0 a1 a2 a3 a4 a5 a6 a7 clk pd done
+ ra0 ra1 ra2 ra3 ca0 ca1 ca2 ca3 wlen pre sae kick rdyi fogquad_seq

* ROWS AND ARRAY
xrowdec vddwl vss pre rdyi ra0 ra1 ra2 ra3 ca2 ca3
+ wl0_0 wl0_1 wl0_2 wl0_3 wlr0
+ wl1_0 wl1_1 wl1_2 wl1_3 wlr1
+ wl2_0 wl2_1 wl2_2 wl2_3 wlr2
+ wl3_0 wl3_1 wl3_2 wl3_3 wlr3
+ wl4_0 wl4_1 wl4_2 wl4_3 wlr4
+ wl5_0 wl5_1 wl5_2 wl5_3 wlr5
+ wl6_0 wl6_1 wl6_2 wl6_3 wlr6
+ wl7_0 wl7_1 wl7_2 wl7_3 wlr7
+ wl8_0 wl8_1 wl8_2 wl8_3 wlr8
+ wl9_0 wl9_1 wl9_2 wl9_3 wlr9
+ wl10_0 wl10_1 wl10_2 wl10_3 wlr10
+ wl11_0 wl11_1 wl11_2 wl11_3 wlr11
+ wl12_0 wl12_1 wl12_2 wl12_3 wlr12
+ wl13_0 wl13_1 wl13_2 wl13_3 wlr13
+ wl14_0 wl14_1 wl14_2 wl14_3 wlr14
+ wl15_0 wl15_1 wl15_2 wl15_3 wlr15 wld
+ rowdec

xarray vss
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl0 rbl1 rbl2
+ wl0_0 wl0_1 wl0_2 wl0_3 wlr0
+ wl1_0 wl1_1 wl1_2 wl1_3 wlr1
+ wl2_0 wl2_1 wl2_2 wl2_3 wlr2
+ wl3_0 wl3_1 wl3_2 wl3_3 wlr3
+ wl4_0 wl4_1 wl4_2 wl4_3 wlr4
+ wl5_0 wl5_1 wl5_2 wl5_3 wlr5
+ wl6_0 wl6_1 wl6_2 wl6_3 wlr6
+ wl7_0 wl7_1 wl7_2 wl7_3 wlr7
+ wl8_0 wl8_1 wl8_2 wl8_3 wlr8
+ wl9_0 wl9_1 wl9_2 wl9_3 wlr9
+ wl10_0 wl10_1 wl10_2 wl10_3 wlr10
+ wl11_0 wl11_1 wl11_2 wl11_3 wlr11
+ wl12_0 wl12_1 wl12_2 wl12_3 wlr12
+ wl13_0 wl13_1 wl13_2 wl13_3 wlr13
+ wl14_0 wl14_1 wl14_2 wl14_3 wlr14
+ wl15_0 wl15_1 wl15_2 wl15_3 wlr15
+ array

* COLUMNS
xcolmux vddlog vss pd vclamp ca0 ca1 ca2 ca3
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl0 rbl1 rbl2
+ bd rb0 rb1 rb2 colmux

* BIAS AND READ CHANNEL
xbias vddbias vss ibias pd kick rdyi vclamp vpb bias
xreadchan vddld vddcmp vss bd rb0 rb1 rb2 vpb vclamp pre wld sae pd rdyi d0 d1 rdy done readchan
.ends fogquad_core

* One supply for the macro. fogquad_core keeps the domains apart so that
* benches can measure the power of each block.
.subckt fogquad vdd vss clk pd ibias a0 a1 a2 a3 a4 a5 a6 a7 d0 d1 rdy
xcore vdd vdd vdd vdd vdd vss clk pd ibias a0 a1 a2 a3 a4 a5 a6 a7 d0 d1 rdy fogquad_core
.ends fogquad
