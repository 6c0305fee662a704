* SUPPLY DOMAINS
* Each domain has its own ammeter so that benches can split the power
vdd vdd 0 {vdd}
vwl vdd vddwl 0
vld vdd vddld 0
vbias vdd vddbias 0
vcmp vdd vddcmp 0
vlog vdd vddlog 0

* INPUT DRIVERS
* 200 Ohm stands for the output of the driving gate on the chip
rclk clk_source clk 200
rpd pd_source pd 200
ra0 a0_source a0 200
ra1 a1_source a1 200
ra2 a2_source a2 200
ra3 a3_source a3 200
ra4 a4_source a4 200
ra5 a5_source a5 200
ra6 a6_source a6 200
ra7 a7_source a7 200

* BIAS CURRENT
* The system's PMOS mirror, from its own supply, with compliance up to vdd
vsys vsys 0 {vdd}
iref bias_gate 0 10u
xmref bias_gate bias_gate vsys vsys sg13_lv_pmos w=4u l=2u ng=1 m=1
xmout bias_out bias_gate vsys vsys sg13_lv_pmos w=4u l=2u ng=1 m=1
vib bias_out ibias 0

* MACRO
xdut vddwl vddld vddbias vddcmp vddlog 0 clk pd ibias a0 a1 a2 a3 a4 a5 a6 a7 d0 d1 rdy fogquad_core

* OUTPUT LOADS
cd0 d0 0 20f
cd1 d1 0 20f
crdy rdy 0 20f
