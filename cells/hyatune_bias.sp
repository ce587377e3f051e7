* ------------------------------------------------------------------------
* hyatune_bias.sp
* Reference, floor, converter, driver and cascode bias
* ------------------------------------------------------------------------

.subckt hyatune_bias vcc gnd ibias ifloor bvi bdrv vcas vcasf

* IBIAS reference, 100 uA at 27 C
* 100 uA alone charged the mirror bases in 0.6 ns and let the cascode-bias
* sinks stand off at 1.67 V during the ramp, so a small capacitor from VCC
* lifts the line with the supply. A follower helper would set the reference
* diode at two VBE, above the 1.5 V limit at ff_cold.
xqr   ibias ibias er gnd  npn13G2 Nx=1
xrr   er   gnd  gnd       rppd w=2u l=15.1u     ; 2 kOhm, 0.2 V
xcr   vcc  ibias          cap_cmim w=4u l=4u    ; 26 fF, brings the line up with a 100 ps ramp

* converter feed, a resistor under the converter's own diode
* A copy of IBIAS at 40 times carried the reference's noise into the span,
* so the feed is set by a plain resistor instead.
xrv   bvi  gnd  gnd       rppd w=20u l=30u      ; 400 Ohm, 4 mA at tt

* vcas, 0.23 V below VCC and bypassed to it
xqc   cc   ibias ec  gnd  npn13G2 Nx=5          ; 5:1, 0.5 mA
xrc   ec   gnd  gnd       rppd w=10u l=15.1u    ; 400 Ohm
xqcc  vcas vcasf cc gnd   npn13G2 Nx=5          ; cascode, splits 2.4 V at ff
xrca  vcc  vcas gnd       rppd w=10u l=17.4u    ; 460 Ohm
xcca  vcc  vcas           cap_cmim w=13u l=13u  ; 0.25 pF, 0.12 ns with 460 Ohm

* vcasf, 0.75 V below VCC, tracks the follower emitters
* The drop mixes a VBE current with a PTAT one so that it holds over temperature,
* because the follower sinks and their cascodes share little more than 0.8 V at ss.
xqx   cx   vbe2 ex  gnd   npn13G2 Nx=2          ; emitter sits one VBE up
xrx   ex   gnd  gnd       rppd w=4u l=30.2u     ; 2 kOhm, 0.4 mA of VBE current
xrxc  vcasf cx  gnd       rppd w=4u l=4.3u      ; 300 Ohm, keeps VCE under 1.5 V at ff
xqf   cf   ibias ef  gnd  npn13G2 Nx=2          ; 2:1, PTAT share
xrf   ef   gnd  gnd       rppd w=4u l=15.1u     ; 1 kOhm
xrfc  vcasf cf  gnd       rppd w=4u l=45.9u     ; 3 kOhm, keeps VCE under 1.5 V at ff
xrfa  vcc  vcasf gnd      rppd w=4u l=19.2u     ; 1.25 kOhm, 0.75 V splits the sink stack evenly
xcfa  vcc  vcasf          cap_cmim w=8u l=8u    ; 0.1 pF

* p-channel mirror for the floor and the driver bias
xqp   pg   ibias ep  gnd  npn13G2 Nx=5          ; 5:1, 0.5 mA keeps the gate node fast
xrp   ep   gnd  gnd       rppd w=10u l=15.1u    ; 400 Ohm
xmp0  pg   pg   sp0  vcc  sg13_hv_pmos w=80u l=0.5u ng=8     ; short gates settle fast
xrp0  vcc  sp0  gnd       rppd w=5u l=11.3u     ; 600 Ohm, 0.3 V
xmp1  ifloor pg sp1  vcc  sg13_hv_pmos w=96u l=0.5u ng=12    ; 6:5, 0.6 mA floor
xrp1  vcc  sp1  gnd       rppd w=6u l=11.3u     ; 500 Ohm
xmp2  bdrv pg   sp2  vcc  sg13_hv_pmos w=160u l=0.5u ng=16   ; 2:1, 1 mA for the driver
xrp2  vcc  sp2  gnd       rppd w=10u l=11.3u    ; 300 Ohm
xcpg  pg   gnd            cap_cmim w=16u l=16u  ; 0.4 pF, starts the gate near its bias

* two VBE for the vcasf follower, fed from VCC by a resistor
* Hung from IBIAS instead, the follower's collector junction took the whole
* bias current while VCC was still at 0 and the ramp would not start.
xrs   vcc  vbe2 gnd       rppd w=2u l=34.3u     ; 4.5 kOhm, 0.2 mA, two VBE hardly move with it
xqy1  vbe2 vbe2 y1  gnd   npn13G2 Nx=1
xqy2  y1   y1   gnd gnd   npn13G2 Nx=1

* driver tail reference, 1:10 of the driver's tail
xqd   bdrv bdrv ed  gnd   npn13G2 Nx=1          ; 1 mA per emitter like the tail
xrd   ed   gnd  gnd       rppd w=10u l=15.3u    ; 400 Ohm, 10 x the tail's 40 Ohm
xcd   vcc  bdrv           cap_cmim w=6u l=6u    ; 55 fF, the tail is on before the driver's VCE passes 1.5 V

* estimated wire loads
xcw1  bvi  gnd  cparasitic c=20f                ; long run to the converter
xcw2  ifloor gnd cparasitic c=15f               ; run to the mirror
xcw3  bdrv gnd  cparasitic c=15f                ; run to the driver
xcw4  vcas gnd  cparasitic c=15f
xcw5  vcasf gnd cparasitic c=15f
xcw6  pg   gnd  cparasitic c=5f
xcw7  ibias gnd cparasitic c=10f               ; mirror bases

.ends
