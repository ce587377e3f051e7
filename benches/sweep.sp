* Hyatune frequency against control, one stepped transient

* ------------------------------------------------------------------------
* sweep.sp
* Control stepped 0 to 1.5 V in 0.15 V steps
* ------------------------------------------------------------------------

.include $ROOT/cells/hyatune.sp

.param step = 2.5n

* supply and bias
vcc    vcc  0 {vdd}
bibias 0 ibias i = 100u*(temper+273.15)/300.15

* control staircase, 20 ps edges, through the 1 kOhm source
vctl   ctl  0 pwl(0 0
+  {1*step}  0     {1*step+20p}  0.15  {2*step}  0.15  {2*step+20p}  0.30
+  {3*step}  0.30  {3*step+20p}  0.45  {4*step}  0.45  {4*step+20p}  0.60
+  {5*step}  0.60  {5*step+20p}  0.75  {6*step}  0.75  {6*step+20p}  0.90
+  {7*step}  0.90  {7*step+20p}  1.05  {8*step}  1.05  {8*step+20p}  1.20
+  {9*step}  1.20  {9*step+20p}  1.35  {10*step} 1.35  {10*step+20p} 1.50)
rctl   ctl  vctrl 1k

xdut   vcc 0 vctrl ibias outp outn hyatune

* off-chip loads and pads
rlp    outp vcc 50
rln    outn vcc 50
cpp    outp 0 20f
cpn    outn 0 20f

* 1 mV equivalent imbalance at one pair input, stepped on at t = 0
iimb   vcc xdut.fop pulse(0 0 0 10p 10p 1 1)

.save v(outp) v(outn) v(ctl)

.control
op
let gm_follower = @q.xdut.xcore.xq5.qnpn13g2[gm]
let imbalance = 1e-3 * gm_follower
alter @iimb[pulse] = [ 0 $&imbalance 0 10p 10p 1 1 ]
tran 0.25p 27.5n 0 0.5p
wrdata sweep.txt v(outp) v(outn) v(ctl)
.endc

.end
