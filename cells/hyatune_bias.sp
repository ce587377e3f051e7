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
xmp0  vbp  vbp  sp0  vcc  sg13_hv_pmos w=250u l=0.5u ng=10 ; line diode, 2 mA/mm like every copy
xrp0  vcc  sp0  gnd       rppd w=5u l=7.42u        ; 400 Ohm, 0.2 V shared by every copy
xcbp  vbp  gnd            cap_cmim w=33u l=33u     ; 1.6 pF to ground, starts the line near its bias in the ramp

* flat p-channel line, VBE over xrv
xmpa  ca   vbp  spa  vcc  sg13_hv_pmos w=25u l=0.5u ng=1 ; 50 uA into the VBE loop
xrpa  vcc  spa  gnd       rppd w=0.5u l=14.84u     ; 7.9 kOhm
xrca2 ca   ca2  gnd       rppd w=0.5u l=45.6u      ; 24 kOhm, keeps xqa under 1.5 V in the ramp
xqa   ca2  eb   gnd  gnd  npn13G2 Nx=1             ; VBE across xrv
xrcb  vbf  cb   gnd       rppd w=1u l=3.7u         ; 1.0 kOhm, keeps xqb under 1.5 V in the ramp
xqb   cb   ca   eb   gnd  npn13G2 Nx=2             ; closes the loop, carries the line
xrv   eb   gnd  gnd       rppd w=2u l=19.3u        ; 2.5 kOhm, 0.3 mA at 27 C
xmf0  vbf  vbf  vcc  vcc  sg13_hv_pmos w=270u l=0.5u ng=12 ; line diode, no drop so copies track rppd
xcbf  vbf  gnd            cap_cmim w=20u l=20u     ; 0.6 pF

* flat n line
xmf1  vnf  vbf  vcc  vcc  sg13_hv_pmos w=135u l=0.5u ng=6  ; 0.15 mA
xqf   vnf  vnf  ef   gnd  npn13G2 Nx=1
xrf   ef   gnd  gnd       rppd w=2u l=9.9u         ; 1.33 kOhm, 0.2 V

* floor share of the follower-sink reference
xmfl  ifloor vbp sfl vcc  sg13_hv_pmos w=30u l=0.5u ng=2 ; 60 uA PTAT, the span converter supplies the rest
xrfl  vcc  sfl  gnd       rppd w=0.6u l=7.42u      ; 3.3 kOhm

* driver tail reference
* bdrv takes a flat current and a PTAT share, so the driver tail stays at 10 mA
* or more at -20 C without running high at 85 C.
xmd1  bdrv vbf  vcc  vcc  sg13_hv_pmos w=360u l=0.5u ng=15 ; 0.4 mA flat
xmd2  bdrv vbp  sd2  vcc  sg13_hv_pmos w=110u l=0.5u ng=4  ; 0.22 mA PTAT
xrd2  vcc  sd2  gnd       rppd w=2.2u l=7.42u      ; 0.9 kOhm
xqd   bdrv bdrv ed   gnd  npn13G2 Nx=1             ; driver reference, 20:1 to its tail
xrd   ed   gnd  gnd       rppd w=10u l=31u         ; 810 Ohm, set for 10.4 mA or more at ss_hot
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

* estimated wire loads
xcw1  vcas  gnd cparasitic c=10f                   ; to the core cascodes
xcw2  vnf   gnd cparasitic c=4f
xcw3  ca    gnd cparasitic c=2f
xcw4  eb    gnd cparasitic c=2f
xcw5  ibias gnd cparasitic c=5f                    ; from the pad

.ends
