.subckt cell0 bl wl vss
XM1 bl wl vss vss sg13_lv_nmos w=2.55u l=2u ng=1 m=1
.ends
.subckt colload vdd vss node vpb vclamp pre wld
x1 preb pre vdd vss sg13g2_inv_1
XM2 ld vpb s1 vdd sg13_lv_pmos w=24u l=2u ng=6 m=1
.ends
.subckt bias vdd vss
XR1 vl vt vss rppd w=1e-6 l=214.1e-6 m=1 b=0
xcap a vss cap_cmim w=5u l=5u
.ends
xmref bias_gate bias_gate vsys vsys sg13_lv_pmos w=4u l=2u ng=1 m=1
