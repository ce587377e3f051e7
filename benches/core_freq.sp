* Hyatune core frequency with bench currents

* ------------------------------------------------------------------------
* core_freq.sp
* Core alone at one share of the tail
* ------------------------------------------------------------------------

* supply and cascode bias
vcc    vcc  0 {vdd}
vcas   vcas 0 {vdd-0.23}

* PTAT reference, 1 V at 27 C, for the bench currents
iptat  0 ptat 1m
rptat  ptat 0 1k tc1={1/300.15}

* tail split by pair A's share, follower sinks at a PTAT floor plus a span
gta    itaila 0 ptat 0 {share*4m}
gtb    itailb 0 ptat 0 {(1-share)*4m}
gfap   fap  0 ptat 0 0.75m
gfan   fan  0 ptat 0 0.75m
gfbp   fbp  0 ptat 0 0.75m
gfbn   fbn  0 ptat 0 0.75m
ifap   fap  0 {share*2.25m}
ifan   fan  0 {share*2.25m}
ifbp   fbp  0 {share*2.25m}
ifbn   fbn  0 {share*2.25m}

* core, loop closed and cascodes joined to the loads as in hyatune
xcore  vcc 0 vcas itaila itailb fap fan fbp fbn fap fan fbp fbn colp coln colp coln hyatune_core

* driver input stage on the collectors, copied from hyatune_driver
xqd1   outn colp edp 0 npn13G2 Nx=4
xqd2   outp coln edn 0 npn13G2 Nx=4
xre1   edp  dtail 0  rsil w=4u l=1.4u
xre2   edn  dtail 0  rsil w=4u l=1.4u
xrl1   vcc  outp 0   rppd w=10u l=1.67u
xrl2   vcc  outn 0   rppd w=10u l=1.67u
idrv   dtail 0 10m
xcwd1  outp  0 cparasitic c=10f
xcwd2  outn  0 cparasitic c=10f
xcwd3  dtail 0 cparasitic c=3f
xcwd4  edp   0 cparasitic c=1f
xcwd5  edn   0 cparasitic c=1f

* off-chip loads and pads
rop    outp vcc 50
ron    outn vcc 50
cpp    outp 0 20f
cpn    outn 0 20f

* driver emitters held for the operating point only
* An ideal tail into the rsil degeneration makes the extracted core's operating point
* fail at ff_hot; holding these nodes lets it converge, and they are released at t = 0.
.ic v(dtail)={vdd-1.225} v(edp)={vdd-1.2} v(edn)={vdd-1.2}

* imbalance stepped on from the operating point
iimb   vcc colp pulse(0 20u 0 10p 10p 1 1)

.save v(colp) v(coln)

.control
tran 0.5p 6n 0 1p
let vd = v(colp) - v(coln)

* ten periods after 4 ns; a swing under 50 mV prints no frequency
meas tran first when vd=0 rise=1 td=4n
meas tran last  when vd=0 rise=11 td=4n
meas tran swing pp vd from=4n to=6n
let freq_ghz = 10 / (last - first) / 1e9
let swing_v = swing / 2
echo swing_v = $&swing_v
if swing_v > 0.05
  echo freq_ghz = $&freq_ghz
end
.endc

.end
