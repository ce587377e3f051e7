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

* whole circuit, for the operating point of the core's nodes
vin    vin  0 dc {vctrl}
rin    vin  vctrl 1k noisy=0
xdut   vcc 0 vctrl ibias outp outn hyatune
rlp    outp vcc 50
rln    outn vcc 50
cpp    outp 0 20f
cpn    outn 0 20f

* control path copy
* Bias, converter and mirror wired as in hyatune, with every output of the mirror
* held by a source at the whole circuit's operating point. The noise current in
* those sources is the control path's own, without the core's resistors or the
* sense resistors of the mirror read as current.
bibias2 0 ibias2 i = 100u*(temper+273.15)/300.15
vin2   vin2 0 dc {vctrl} ac 1
rin2   vin2 vctrl2 1k noisy=0
xbias2   vcc 0 ibias2 vbp2 vbf2 vnf2 ifloor2 bdrv2 vcas2 vcasf2               hyatune_bias
xvi2     vcc 0 vctrl2 vbp2 vbf2 itra2 itrb2 ispan2                            hyatune_vi
xmirror2 0 itra2 itrb2 ifloor2 ispan2 vcasf2 ta2 tb2 fap2 fan2 fbp2 fbn2      hyatune_mirror
xcw1   vbp2    0 cparasitic c=20f
xcw2   vbf2    0 cparasitic c=15f
xcw3   itra2   0 cparasitic c=10f
xcw4   itrb2   0 cparasitic c=10f
xcw5   ispan2  0 cparasitic c=10f
xcw6   ifloor2 0 cparasitic c=5f
xcw7   vcasf2  0 cparasitic c=10f
xcw8   bdrv2   0 cparasitic c=10f
xcw9   vctrl2  0 cparasitic c=10f
vta    ta2  0 dc 0.4
vtb    tb2  0 dc 0.4
vfap   fap2 0 dc 1.3
vfan   fan2 0 dc 1.3
vfbp   fbp2 0 dc 1.3
vfbn   fbn2 0 dc 1.3

* frequency deviation
* A noiseless sum of the currents that the control path sets, each weighted by
* the core's frequency sensitivity to it, so that 1 V on freq is 1 GHz. The
* sensitivities are in GHz per mA of each tail and of all four sinks together,
* from core_table.py at tt on the extracted core, each found by moving the share,
* the tail total or the floor alone; the set nearest the share at VCTRL is taken:
*   share  tail A  tail B  sinks
*   0.02   1.38    0.18    2.18
*   0.5    2.31   -0.88    0.71
*   0.98   1.11   -0.65    0.66
.param wa = {vctrl < 0.375 ? 1.38 : vctrl > 1.125 ? 1.11 : 2.31}
.param wb = {vctrl < 0.375 ? 0.18 : vctrl > 1.125 ? -0.65 : -0.88}
.param ws = {vctrl < 0.375 ? 2.18 : vctrl > 1.125 ? 0.66 : 0.71}
bfreq  freq 0 v = -1e3*({wa}*i(vta) + {wb}*i(vtb) + {ws/4}*(i(vfap)+i(vfan)+i(vfbp)+i(vfbn)))

.control
op
let hold = vector(6)
let hold[0] = v(xdut.itaila)
let hold[1] = v(xdut.itailb)
let hold[2] = v(xdut.fap)
let hold[3] = v(xdut.fan)
let hold[4] = v(xdut.fbp)
let hold[5] = v(xdut.fbn)
alter vta  dc = hold[0]
alter vtb  dc = hold[1]
alter vfap dc = hold[2]
alter vfan dc = hold[3]
alter vfbp dc = hold[4]
alter vfbn dc = hold[5]

op
let tail_a = -1e3 * i(vta)
let tail_b = -1e3 * i(vtb)
let sinks = -1e3 * (i(vfap) + i(vfan) + i(vfbp) + i(vfbn))
echo copy currents: tail A $&tail_a mA, tail B $&tail_b mA, four sinks $&sinks mA

noise v(freq) vin2 dec 1 1e6 1e6 1
let kvco = onoise_spectrum / inoise_spectrum
let vn = inoise_spectrum * 1e9
echo kvco_ghz_per_v = $&kvco
echo vn_1m_nv = $&vn
print all
.endc

.end
