fogquad column load current over the sense window

.control
set num_threads=1
dc vnode 0.1 0.35 0.01
let load = i(vnode)
let ratio = load / 45u
meas dc ratio_low min ratio
meas dc ratio_high max ratio
let spread_pct = (ratio_high - ratio_low) / ((ratio_high + ratio_low) / 2) * 100
let ratio_at_low = ratio[0]
let ratio_at_high = ratio[length(ratio) - 1]
echo "ratio_node_low = $&ratio_at_low"
echo "ratio_node_high = $&ratio_at_high"
echo "spread_pct = $&spread_pct"
.endc

* SUPPLY
vdd vdd 0 {vdd}

* BIAS
* vpb from a diode of the load's own size behind an on switch, at the 45 uA
* of a column, and vclamp one clamp Vgs over V_L at the clamp's density
iref vpb 0 45u
xmsw sref 0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmref vpb vpb sref vdd sg13_lv_pmos w=24u l=2u ng=6 m=1
vl vl 0 0.4
iclamp vdd vclamp 5u
xmclamp vclamp vclamp vl 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* CONTROLS
* Precharge over and the dummy wordline up, so both switches are on
vpre pre 0 0
vwld wld 0 {vdd}

* NODE
* Held at each level from code 0 to just under V_L
vnode node 0 0.1

* DEVICE UNDER TEST
xdut vdd 0 node vpb vclamp pre wld colload

.end
