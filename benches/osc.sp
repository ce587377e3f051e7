* Hyatune steady oscillation from the operating point

* ------------------------------------------------------------------------
* osc.sp
* Frequency, output power, phase and supply power
* ------------------------------------------------------------------------

.include $ROOT/cells/hyatune.sp

* supply, bias and control
vcc    vcc  0 {vdd}
* ibias_ptat = 0 holds IBIAS at 100 uA for the constant-bias record
.param ibias_ptat = 1
bibias 0 ibias i = 100u*(1 + {ibias_ptat}*((temper+273.15)/300.15 - 1))
vctl   ctl  0 {vctrl}
rctl   ctl  vctrl 1k

xdut   vcc 0 vctrl ibias outp outn hyatune

* off-chip loads and pads
rlp    outp vcc 50
rln    outn vcc 50
cpp    outp 0 20f
cpn    outn 0 20f

* 1 mV equivalent imbalance at one pair input, stepped on at t = 0
iimb   vcc xdut.fop pulse(0 0 0 10p 10p 1 1)

.save v(outp) v(outn) v(vcc) i(vcc)
.save @q.xdut.xmirror.xqt1.qnpn13g2[ic] @q.xdut.xmirror.xqt2.qnpn13g2[ic]
.save @q.xdut.xmirror.xqt3.qnpn13g2[ic] @q.xdut.xmirror.xqt4.qnpn13g2[ic]

.control
op
let gm_follower = @q.xdut.xcore.xq5.qnpn13g2[gm]
let imbalance = 1e-3 * gm_follower
let imbalance_ua = 1e6 * imbalance
echo imbalance_ua = $&imbalance_ua
alter @iimb[pulse] = [ 0 $&imbalance 0 10p 10p 1 1 ]
tran 0.25p 4n 0 0.5p
wrdata osc.txt v(outp) v(outn) v(vcc) i(vcc)
let tail = @q.xdut.xmirror.xqt1.qnpn13g2[ic] + @q.xdut.xmirror.xqt2.qnpn13g2[ic] + @q.xdut.xmirror.xqt3.qnpn13g2[ic] + @q.xdut.xmirror.xqt4.qnpn13g2[ic]
wrdata osc_tail.txt tail
.endc

.end
