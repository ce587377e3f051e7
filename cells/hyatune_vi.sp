* ------------------------------------------------------------------------
* hyatune_vi.sp
* Control voltage to span current converter
* ------------------------------------------------------------------------

.subckt hyatune_vi vcc gnd vctrl bvi ispan

* feed bias, current set by a resistor in the bias cell
xmd   bvi  bvi  vcc  vcc sg13_hv_pmos w=3000u l=0.5u ng=300 ; 1:1, halves the gate noise on the feed
xcg   bvi  gnd       cap_cmim w=54u l=54u                   ; 4.4 pF, starts the feed gate at its bias after the ramp

* low range, gate follower into the converter resistor
xmf   n1   bvi  vcc  vcc sg13_hv_pmos w=3000u l=0.5u ng=300 ; 4 mA, saturated down to 0.2 V
xm1   gnd  vctrl n1  n1  sg13_hv_pmos w=1500u l=0.5u ng=150 ; weak inversion at the top, 3 pF on the input
xr    n1   ispan gnd     rppd w=24u l=40u                   ; 440 Ohm, wide against flicker noise

* high range, n-channel input folded into the span
xmn   dn   vctrl sn  gnd sg13_hv_nmos w=80u l=1u ng=8       ; takes over as the follower runs out of headroom
xrn   sn   gnd  gnd      rppd w=20u l=30u                   ; 400 Ohm
xmpd  dn   dn   spd  vcc sg13_hv_pmos w=200u l=0.5u ng=20
xrpd  vcc  spd  gnd      rppd w=20u l=38u                   ; 500 Ohm, 0.37 V at the top
xmpo  ispan dn  spo  vcc sg13_hv_pmos w=200u l=0.5u ng=20   ; 1:1 into the span
xrpo  vcc  spo  gnd      rppd w=20u l=38u

* estimated wire loads
xcw1  n1   gnd  cparasitic c=20f                            ; wide feed and follower drains
xcw2  ispan gnd cparasitic c=10f                            ; run to the mirror
xcw3  dn   gnd  cparasitic c=5f

.ends
