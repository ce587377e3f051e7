* ------------------------------------------------------------------------
* hyatune_vi.sp
* Control voltage to tail split and follower span
* ------------------------------------------------------------------------

* The split is two degenerated p-channel pairs with VCTRL on one gate and the
* centre diode on the other. Pair 1 runs from the flat line, so its full scale in
* volts is a ratio of rppd; pair 2 carries the PTAT total less pair 1's tail, so the
* two pairs together hand exactly the PTAT total to references A and B.
* The VCTRL devices are narrower than the centre devices. That keeps the input
* under 1 pF and moves the range up by about 0.07 V against the centre diode.

.subckt hyatune_vi vcc gnd vctrl vbp vbf itra itrb ispan

* split centre
xmc   vmid vbp  smc  vcc  sg13_hv_pmos w=100u l=0.5u ng=4    ; 0.2 mA PTAT, shot noise 1 nV/rtHz in the diode
xrmc  vcc  smc  gnd       rppd w=2u l=7.42u                  ; 1.0 kOhm, same drop as the line
xqm   vmid vmid em   gnd  npn13G2 Nx=1                       ; centre of the split
xrm   em   gnd  gnd       rppd w=4u l=4.3u                   ; 300 Ohm, lifts the centre, softens its slope

* split pair 1, flat tail
xmt1  t1   vbf  vcc  vcc  sg13_hv_pmos w=540u l=0.5u ng=24   ; 0.6 mA flat
xr1i  t1   s1i  gnd       rppd w=4u l=9.0u                   ; 600 Ohm, sets most of the 1.25 V full scale
xr1r  t1   s1r  gnd       rppd w=4u l=9.0u
xm1i  itrb vctrl s1i s1i  sg13_hv_pmos w=200u l=0.5u ng=8
xm1r  itra vmid s1r s1r   sg13_hv_pmos w=400u l=0.5u ng=16
xct1  vcc  t1              cap_cmim w=18u l=18u              ; 0.5 pF, lifts the tail node with VCC in the ramp

* split pair 2, PTAT tail less pair 1's
xmt2  t2   vbp  st2  vcc  sg13_hv_pmos w=509u l=0.5u ng=26   ; 1.02 mA PTAT, sets the total
xrt2  vcc  st2  gnd       rppd w=10.18u l=7.42u              ; 196 Ohm, same drop as the line
xmn1  vnn  vbf  vcc  vcc  sg13_hv_pmos w=270u l=0.5u ng=12   ; 0.3 mA flat into the n-channel diode
xmn0  vnn  vnn  sn0  gnd  sg13_hv_nmos w=80u l=2u ng=4       ; long, low mismatch against xmt2n
xrn0  sn0  gnd  gnd       rppd w=2u l=7.42u                  ; 1.0 kOhm, 0.3 V against the pair's noise
xmt2n t2   vnn  sn2  gnd  sg13_hv_nmos w=160u l=2u ng=8      ; 2:1, takes pair 1's tail back out
xrn2  sn2  gnd  gnd       rppd w=4u l=7.42u                  ; 500 Ohm
xr2i  t2   s2i  gnd       rppd w=4u l=4.0u                   ; 280 Ohm, 0.1 to 0.6 mA over the corners
xr2r  t2   s2r  gnd       rppd w=4u l=4.0u
xm2i  itrb vctrl s2i s2i  sg13_hv_pmos w=100u l=0.5u ng=4
xm2r  itra vmid s2r s2r   sg13_hv_pmos w=400u l=0.5u ng=16   ; wide, keeps xmt2 saturated at ss_hot

* reference B keep-alive
* Pair B's reference holds a few uA once both pairs have steered away from it. At
* zero current the self-heating model of npn13G2 stalls the DC solution.
xrcl  vcc  vcl  gnd       rppd w=0.5u l=384u                 ; 200 kOhm, 8 uA into the replica
xmcr  vcl  vcl  dcl  gnd  sg13_hv_nmos w=10u l=0.5u ng=1
xqcr  dcl  dcl  gnd  gnd  npn13G2 Nx=10                      ; replica of reference B
xmcl  vcc  vcl  itrb gnd  sg13_hv_nmos w=5u l=0.5u ng=1      ; half the replica, off once pair B conducts

* follower floor
xmfl  sr   vbp  sfl  vcc  sg13_hv_pmos w=250u l=0.5u ng=10   ; 0.5 mA PTAT through the common gate
xrfl  vcc  sfl  gnd       rppd w=5u l=7.42u                  ; 400 Ohm

* span, low range
* The follower and the common gate run at nearly the same density at 0 V, so the
* span starts near zero; once the follower is off its feed is the whole low range.
xmsi  gnd  vctrl x    x    sg13_hv_pmos w=100u l=0.5u ng=4   ; follower on VCTRL
xmss  x    vbp  sss  vcc  sg13_hv_pmos w=250u l=0.5u ng=10   ; 0.5 mA PTAT feed
xrss  vcc  sss  gnd       rppd w=5u l=7.42u                  ; 400 Ohm
xrsp  x    sr   gnd       rppd w=4u l=15.3u                  ; 1.0 kOhm, about 0.6 mA/V
xmsr  ispan gnd sr   sr   sg13_hv_pmos w=125u l=0.5u ng=5    ; common gate, holds sr one VSG above ground

* span, high range
xmu   vcc  vctrl eu   gnd  sg13_hv_nmos w=140u l=0.5u ng=7   ; n-channel follower, on above about 0.9 V
xru   eu   ispan gnd       rppd w=8u l=1.2u                  ; 50 Ohm, span still rising at 1.5 V

* estimated wire loads
xcw1  vctrl gnd cparasitic c=8f                              ; to four gates
xcw2  vmid  gnd cparasitic c=5f
xcw3  t1    gnd cparasitic c=4f
xcw4  t2    gnd cparasitic c=4f
xcw5  x     gnd cparasitic c=3f
xcw6  sr    gnd cparasitic c=3f
xcw7  eu    gnd cparasitic c=2f

.ends
