* ------------------------------------------------------------------------
* hyatune_bias.sp
* Reference lines, floor, driver bias and cascode voltages
* ------------------------------------------------------------------------

.subckt hyatune_bias vcc gnd ibias vbp vbf vnf ifloor bdrv vcas vcasf

* IBIAS reference
xq0   ibias ibias e0  gnd npn13G2 Nx=1             ; 0.1 mA PTAT from the pin
xr0   e0   gnd  gnd       rppd w=2u l=30.5u        ; 4.0 kOhm, 0.4 V against the diode's noise

* PTAT p-channel line
xq1   vbp  ibias e1  gnd  npn13G2 Nx=5             ; 0.5 mA, 5:1 with the same 0.4 V drop
xr1   e1   gnd  gnd       rppd w=5u l=15.1u        ; 800 Ohm
xmp0  vbp  vbp  sp0  vcc  sg13_hv_pmos w=250u l=0.5u ng=12 ; line diode
xrp0  vcc  sp0  gnd       rppd w=5u l=7.42u        ; 400 Ohm, 0.2 V shared by every copy
xcbp  vbp  gnd            cap_cmim w=40u l=40u     ; 2.4 pF to ground, follows VCC down the ramp

* flat p-channel line, VBE over xrv
xmpa  ca   vbp  spa  vcc  sg13_hv_pmos w=25u l=0.5u ng=1 ; 50 uA into the VBE loop
xrpa  vcc  spa  gnd       rppd w=0.5u l=14.84u     ; 7.9 kOhm
xrca2 ca   ca2  gnd       rppd w=0.5u l=38u        ; 20 kOhm, keeps xqa under 1.5 V in the ramp
xqa   ca2  eb   gnd  gnd  npn13G2 Nx=1             ; VBE across xrv
xqb   vbf  ca   eb   gnd  npn13G2 Nx=4             ; closes the loop, carries the line
xrv   eb   gnd  gnd       rppd w=2u l=16.2u        ; 2.15 kOhm, 0.36 mA at 27 C
xmf0  vbf  vbf  vcc  vcc  sg13_hv_pmos w=320u l=0.5u ng=16 ; line diode, no drop so copies track rppd
xcbf  vbf  gnd            cap_cmim w=20u l=20u     ; 0.6 pF

* flat n line
xmf1  vnf  vbf  vcc  vcc  sg13_hv_pmos w=320u l=0.5u ng=16 ; 1:1 copy
xqf   vnf  vnf  ef   gnd  npn13G2 Nx=2
xrf   ef   gnd  gnd       rppd w=4u l=8.5u         ; 570 Ohm, 0.2 V

* floor share of the follower-sink reference
xmfl  ifloor vbp sfl vcc  sg13_hv_pmos w=30u l=0.5u ng=2 ; 60 uA PTAT, the span converter supplies the rest
xrfl  vcc  sfl  gnd       rppd w=0.6u l=7.42u      ; 3.3 kOhm

* driver tail reference
* bdrv takes a flat current and a PTAT share, so the driver tail stays at 10 mA
* or more at -20 C without running high at 85 C.
xqdd  vbd  vnf  edd  gnd  npn13G2 Nx=1             ; 0.18 mA flat
xrdd  edd  gnd  gnd       rppd w=2u l=8.5u         ; 1.14 kOhm
xmdd  vbd  vbd  sdd  vcc  sg13_hv_pmos w=20u l=0.5u ng=1
xrdd2 vcc  sdd  gnd       rppd w=1u l=4u           ; 1.1 kOhm
xcbd  vbd  gnd            cap_cmim w=20u l=20u     ; 0.6 pF
xmd1  bdrv vbd  sd1  vcc  sg13_hv_pmos w=97.3u l=0.5u ng=5 ; 0.88 mA flat
xrd1  vcc  sd1  gnd       rppd w=4.87u l=4u        ; 230 Ohm
xmd2  bdrv vbp  sd2  vcc  sg13_hv_pmos w=141u l=0.5u ng=7 ; 0.28 mA PTAT
xrd2  vcc  sd2  gnd       rppd w=2.82u l=7.42u     ; 710 Ohm
xqd   bdrv bdrv ed   gnd  npn13G2 Nx=1             ; driver reference, 10:1 to its tail
xrd   ed   gnd  gnd       rppd w=10u l=15.3u       ; 400 Ohm, ten times the tail's 40 Ohm
xcd   vcc  bdrv           cap_cmim w=6u l=6u       ; 0.05 pF

* vcas
xrca  vcc  vcas gnd       rppd w=10u l=46u         ; 1.2 kOhm, 0.22 V below VCC
xmcc  vcas vcasf cc  gnd  sg13_hv_nmos w=50u l=0.5u ng=2 ; takes the drop off the npn in the ramp
xqcs  cc   vnf  ecs  gnd  npn13G2 Nx=1             ; 0.18 mA flat
xrcs  ecs  gnd  gnd       rppd w=2u l=8.5u         ; 1.14 kOhm
xcca  vcc  vcas           cap_cmim w=13u l=13u     ; 0.25 pF bypass to VCC

* vcasf
* A flat and a PTAT current through xrvf put vcasf where sinks and cascodes
* both keep 0.35 V at every corner.
xrvf  vcc  vcasf gnd      rppd w=2u l=13.6u        ; 1.8 kOhm
xmv1  vcasf vcasf cv1 gnd sg13_hv_nmos w=100u l=0.5u ng=5 ; takes the drop off xqv1 in the ramp
xqv1  cv1  vnf  ev1  gnd  npn13G2 Nx=1             ; 0.18 mA flat
xrv1e ev1  gnd  gnd       rppd w=2u l=8.5u         ; 1.14 kOhm
xrv2  vcasf cv2  gnd      rppd w=1u l=7.42u        ; 2.0 kOhm, keeps xqv2 under 1.5 V
xqv2  cv2  ibias ev2 gnd  npn13G2 Nx=2             ; 0.2 mA PTAT
xrv2e ev2  gnd  gnd       rppd w=2u l=15.1u        ; 2.0 kOhm
xcfa  vcc  vcasf          cap_cmim w=8u l=8u       ; 0.1 pF, lifts vcasf with VCC in the ramp
xcfb  vcasf gnd           cap_cmim w=10u l=10u     ; 0.15 pF

.ends
