* Hyatune mirror ratios with bench currents

* ------------------------------------------------------------------------
* mirror_dc.sp
* Tail and follower-sink ratios at their operating voltages
* ------------------------------------------------------------------------

.param share = 0.5

* PTAT reference, 1 V at 27 C, for the bench currents
iptat  0 ptat 1m
rptat  ptat 0 1k tc1={1/300.15}

* reference feeds: the tail split of 1 mA PTAT, the sink floor and span
gra    0 fa     ptat 0 {share*1m}
grb    0 fb     ptat 0 {(1-share)*1m}
gfl    0 ff     ptat 0 60u
gsp    0 fs     ptat 0 0.62m
isp    0 fs     {share*1.95m}
vra    fa   itra   0
vrb    fb   itrb   0
vfl    ff   ifloor 0
vsp    fs   ispan  0

* outputs held at their operating voltages in hyatune
* In the parent's operating point the tail carrying the current sits 1.95 V,
* the follower emitters 1.15 V and vcasf 0.7 V below VCC, each within 0.15 V
* at every corner and control voltage.
vta    ta   0 {vdd-1.95}
vtb    tb   0 {vdd-1.95}
vf1    f1   0 {vdd-1.15}
vf2    f2   0 {vdd-1.15}
vf3    f3   0 {vdd-1.15}
vf4    f4   0 {vdd-1.15}
vcasf  vcasf 0 {vdd-0.7}

xdut   0 itra itrb ifloor ispan vcasf ta tb f1 f2 f3 f4 hyatune_mirror

.control
op
let ratio_a = -i(vta) / i(vra)
let ratio_b = -i(vtb) / i(vrb)
let share_out = i(vta) / (i(vta) + i(vtb))
let sink_ma = -1e3 * i(vf1)
let sink_ratio = -i(vf1) / (i(vfl) + i(vsp))
let active_a = i(vra) gt i(vrb)
let tail_ratio = active_a * ratio_a + (1 - active_a) * ratio_b
echo tail_ratio = $&tail_ratio
echo ratio_a = $&ratio_a
echo ratio_b = $&ratio_b
echo share_out = $&share_out
echo sink_ma = $&sink_ma
echo sink_ratio = $&sink_ratio
.endc

.end
