Hyatune control-path noise at 1 MHz, referred to VCTRL
* ------------------------------------------------------------------------
* ctrlnoise.sp
* Control-path noise at 1 MHz, referred to VCTRL
* ------------------------------------------------------------------------

.include $ROOT/cells/hyatune.sp
.param vdd=2.5 vctrl=0

* supply and PTAT bias
vcc    vcc  0 {vdd}
bibias 0 ibias i = 100u*(temper+273.15)/300.15

* control source, its 1 kOhm noiseless
vin    vin  0 dc {vctrl} ac 1
rin    vin  vctrl 1k noisy=0

xdut   vcc 0 vctrl ibias outp outn hyatune

* off-chip loads and pads
rlp    outp vcc 50
rln    outn vcc 50
cpp    outp 0 20f
cpn    outn 0 20f

* frequency deviation
* A noiseless sum of the currents that the control path sets, each weighted by
* the core's frequency sensitivity to it, so that 1 V on freq is 1 GHz. Currents
* are read across the mirror's emitter resistors, 83 Ohm under each tail device
* and 125 Ohm under each follower sink. All of them are rppd, so a corner scales
* every term alike and the referred noise does not change. Sensitivities are in
* GHz per mA of each tail and of all four sinks together, from core_table.py at tt
* on the extracted core, each found by moving the share, the tail total or the
* floor alone; the set nearest the share at VCTRL is taken:
*   share  tail A  tail B  sinks
*   0.02   1.38    0.18    2.18
*   0.5    2.31   -0.88    0.71
*   0.98   1.11   -0.65    0.66
.param wa = {vctrl < 0.375 ? 1.38 : vctrl > 1.125 ? 1.11 : 2.31}
.param wb = {vctrl < 0.375 ? 0.18 : vctrl > 1.125 ? -0.65 : -0.88}
.param ws = {vctrl < 0.375 ? 2.18 : vctrl > 1.125 ? 0.66 : 0.71}
.param ra = 0.083 rs = 0.125
bfreq  freq 0 v = {wa/ra}*(v(xdut.xmirror.ea1)+v(xdut.xmirror.ea2)+v(xdut.xmirror.ea3)+v(xdut.xmirror.ea4))
+              + {wb/ra}*(v(xdut.xmirror.eb1)+v(xdut.xmirror.eb2)+v(xdut.xmirror.eb3)+v(xdut.xmirror.eb4))
+              + {ws/4/rs}*(v(xdut.xmirror.es1)+v(xdut.xmirror.es2)+v(xdut.xmirror.es3)+v(xdut.xmirror.es4))

.control
op
let tail_a = (v(xdut.xmirror.ea1)+v(xdut.xmirror.ea2)+v(xdut.xmirror.ea3)+v(xdut.xmirror.ea4))/0.083
let tail_b = (v(xdut.xmirror.eb1)+v(xdut.xmirror.eb2)+v(xdut.xmirror.eb3)+v(xdut.xmirror.eb4))/0.083
echo tail currents at the operating point: A $&tail_a mA, B $&tail_b mA

noise v(freq) vin dec 1 1e6 1e6 1
setplot noise1
let kvco = onoise_spectrum / inoise_spectrum
let vn = inoise_spectrum * 1e9
echo kvco_ghz_per_v = $&kvco
echo vn_1m_nv = $&vn
print all
.endc

.end
