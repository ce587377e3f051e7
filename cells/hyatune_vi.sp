* ------------------------------------------------------------------------
* hyatune_vi.sp
* Control voltage to tail split and follower span
* ------------------------------------------------------------------------

* The split is two degenerated p-channel pairs with VCTRL on one gate and the
* centre diode on the other. Pair 1 runs from the flat line, so its full scale in
* volts is a ratio of rppd; pair 2 carries the PTAT total less pair 1's tail, so the
* two pairs together hand exactly the PTAT total to references A and B.

.subckt hyatune_vi vcc gnd vctrl vbp vbf itra itrb ispan

* split centre
xmc   vmid vbp  smc  vcc  sg13_hv_pmos w=50u l=0.5u ng=2       ; 0.1 mA PTAT, copy of the vbp line
xrmc  vcc  smc  gnd       rppd w=1u l=7.42u                    ; 2.0 kOhm, same drop as the line
xqm   vmid vmid gnd  gnd  npn13G2 Nx=2                         ; centre near 0.8 V at 27 C

* split pair 1, flat tail
xmt1  t1   vbf  vcc  vcc  sg13_hv_pmos w=636.5u l=0.5u ng=32   ; 0.72 mA flat, twice the vbf diode
xr1i  t1   s1i  gnd       rppd w=4u l=4.81u                    ; 330 Ohm, sets the full scale near 1.0 V
xr1r  t1   s1r  gnd       rppd w=4u l=4.81u
xm1i  itrb vctrl s1i s1i  sg13_hv_pmos w=400u l=0.5u ng=16     ; wide, carries the whole tail in triode at 0 V
xm1r  itra vmid s1r s1r   sg13_hv_pmos w=250u l=0.5u ng=10

* split pair 2, PTAT tail less pair 1's
xmt2  t2   vbp  st2  vcc  sg13_hv_pmos w=515u l=0.5u ng=26     ; 1.04 mA PTAT, sets the total
xrt2  vcc  st2  gnd       rppd w=10.3u l=7.42u                 ; 195 Ohm, same drop as the line
xmn1  vnn  vbf  vcc  vcc  sg13_hv_pmos w=320u l=0.5u ng=16     ; 0.36 mA flat into the n-channel diode
xmn0  vnn  vnn  gnd  gnd  sg13_hv_nmos w=80u l=2u ng=4         ; long, low mismatch against xmt2n
xmt2n t2   vnn  gnd  gnd  sg13_hv_nmos w=160u l=2u ng=8        ; 2:1, takes pair 1's tail back out
xr2i  t2   s2i  gnd       rppd w=4u l=1.29u                    ; 100 Ohm, steep, only trims the total
xr2r  t2   s2r  gnd       rppd w=4u l=1.29u
xm2i  itrb vctrl s2i s2i  sg13_hv_pmos w=250u l=0.5u ng=10
xm2r  itra vmid s2r s2r   sg13_hv_pmos w=250u l=0.5u ng=10

* reference B keep-alive
* Pair B's reference holds a few uA once both pairs have steered away from it. At
* zero current the self-heating model of npn13G2 stalls the DC solution.
xrcl  vcc  vcl  gnd       rppd w=0.5u l=384u                   ; 200 kOhm, 8 uA into the replica
xmcr  vcl  vcl  dcl  gnd  sg13_hv_nmos w=10u l=0.5u ng=1
xqcr  dcl  dcl  gnd  gnd  npn13G2 Nx=10                        ; replica of reference B
xmcl  vcc  vcl  itrb gnd  sg13_hv_nmos w=5u l=0.5u ng=1        ; half the replica, off once pair B conducts

* span, low range
* Two source followers on VCTRL drive resistors into a common-gate stage; each
* follower's feed ends its range once the follower turns off.
xmsi  gnd  vctrl x    x    sg13_hv_pmos w=200u l=0.5u ng=10    ; slope of the span near 0 V
xmss  x    vbp  sss  vcc  sg13_hv_pmos w=575u l=0.5u ng=25     ; 1.15 mA PTAT feed
xrss  vcc  sss  gnd       rppd w=11.5u l=7.42u                 ; 175 Ohm, same drop as the line
xmcx  gnd  vmid x    x    sg13_hv_pmos w=100u l=0.5u ng=5      ; takes the feed once the follower is off
xrc   x    sr   gnd       rppd w=20u l=22.8u                   ; 300 Ohm, wide against flicker noise
xmsi2 gnd  vctrl x2   x2   sg13_hv_pmos w=60u l=0.5u ng=3      ; mid range
xmss2 x2   vbp  sss2 vcc  sg13_hv_pmos w=400u l=0.5u ng=16     ; 0.76 mA PTAT feed
xrss2 vcc  sss2 gnd       rppd w=8u l=7.42u                    ; 250 Ohm
xrc2  x2   sr   gnd       rppd w=4u l=33.6u                    ; 2.2 kOhm, gentle slope to mid range
xmcx2 gnd  vbp  x2   x2   sg13_hv_pmos w=400u l=0.5u ng=20     ; clamps x2 below VCC at the top
xmsr  ispan gnd sr   sr   sg13_hv_pmos w=250u l=0.5u ng=10     ; common gate, holds sr near one VSG
xmsk  sr   vbp  ssk  vcc  sg13_hv_pmos w=75u l=0.5u ng=4       ; 0.15 mA keeps xmsr on at 0 V
xrsk  vcc  ssk  gnd       rppd w=1.5u l=7.42u                  ; 1.3 kOhm

* span, high range
xmu   vcc  vctrl eu   gnd  sg13_hv_nmos w=100u l=0.5u ng=4     ; n-channel follower, on above about 1 V
xru   eu   ispan gnd       rppd w=4u l=1.5u                    ; 115 Ohm, span still rising at 1.5 V

.ends
