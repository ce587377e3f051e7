* ------------------------------------------------------------------------
* hyatune_mirror.sp
* Span and floor mirrors for the tail and follower sinks
* ------------------------------------------------------------------------

.subckt hyatune_mirror ispan ifloor itail iefp iefn vcasf gnd

* reference A, span only
xqa   ispan ispan ea  gnd npn13G2 Nx=6          ; 0.5 mA per emitter at the top of the span
xra   ea   gnd  gnd       rppd w=20u l=8.8u     ; 118 Ohm, 0.36 V at the top for low noise

* follower span sinks, 0.8 of reference A
xqsp  ecp  ispan esp gnd  npn13G2 Nx=4
xrsp  esp  gnd  gnd       rppd w=20u l=11.3u    ; 150 Ohm, same drop as reference A
xqsn  ecn  ispan esn gnd  npn13G2 Nx=4
xrsn  esn  gnd  gnd       rppd w=20u l=11.3u

* keep-alive trim, takes back most of the converter's current at 0 V
xqk   ispan ifloor ek gnd npn13G2 Nx=1          ; 0.17 mA, PTAT
xrk   ek   gnd  gnd       rppd w=4u l=27u       ; 1.77 kOhm, 0.3 V

* reference B, floor
xqb   ifloor ifloor eb gnd npn13G2 Nx=1         ; 0.18 mA, the rest of the floor feeds the tail
xrb   eb   gnd  gnd       rppd w=4u l=25.5u     ; 1.67 kOhm, 0.3 V

* follower floor sinks, 2.2:1 with reference B
xqfp  ecp  ifloor efp gnd npn13G2 Nx=2          ; 0.4 mA keeps the hot corners oscillating at 0 V
xrfp  efp  gnd  gnd       rppd w=4u l=10.9u     ; 720 Ohm, 0.29 V
xqfn  ecn  ifloor efn gnd npn13G2 Nx=2
xrfn  efn  gnd  gnd       rppd w=4u l=10.9u

* follower sink cascodes
xqcp  iefp vcasf ecp gnd  npn13G2 Nx=4          ; splits the follower VCE with the sinks
xqcn  iefn vcasf ecn gnd  npn13G2 Nx=4

* tail reference, lightly degenerated, fed from both references
xrtb  ifloor bt gnd       rppd w=4u l=9.4u      ; 625 Ohm, floor share of the tail
xrts  ispan bt  gnd       rppd w=1u l=33.6u     ; 8.8 kOhm, span share of the tail
xqt0  bt   bt   et0 gnd   npn13G2 Nx=4          ; 0.1 mA per emitter like the tail
xrt0  et0  gnd  gnd       rppd w=8u l=3.6u      ; 125 Ohm, 50 mV

* tail, 10:1, separate instances for matching
xqt1  itail bt  et1 gnd   npn13G2 Nx=10         ; low density for the least saturation voltage
xrt1  et1  gnd  gnd       rppd w=10u l=1.65u    ; 50 Ohm, 50 mV at 1 mA
xqt2  itail bt  et2 gnd   npn13G2 Nx=10
xrt2  et2  gnd  gnd       rppd w=10u l=1.65u
xqt3  itail bt  et3 gnd   npn13G2 Nx=10
xrt3  et3  gnd  gnd       rppd w=10u l=1.65u
xqt4  itail bt  et4 gnd   npn13G2 Nx=10
xrt4  et4  gnd  gnd       rppd w=10u l=1.65u

* estimated wire loads
xcw1  ispan gnd cparasitic c=15f                ; reference A to the span sink bases
xcw2  ifloor gnd cparasitic c=8f
xcw3  bt   gnd  cparasitic c=10f
xcw4  ecp  gnd  cparasitic c=5f
xcw5  ecn  gnd  cparasitic c=5f
xcw6  vcasf gnd cparasitic c=5f

.ends
