* ------------------------------------------------------------------------
* hyatune_core.sp
* Regenerative cascode pair with resistive-base followers
* ------------------------------------------------------------------------

.subckt hyatune_core vcc gnd vcas itail inp inn fop fon colp coln

* pair, three units a side
xq1a  pcp  inp  itail gnd npn13G2 Nx=10   ; 0.07 mA per emitter, input C sets the resonance
xq1b  pcp  inp  itail gnd npn13G2 Nx=10
xq1c  pcp  inp  itail gnd npn13G2 Nx=10
xq2a  pcn  inn  itail gnd npn13G2 Nx=10
xq2b  pcn  inn  itail gnd npn13G2 Nx=10
xq2c  pcn  inn  itail gnd npn13G2 Nx=10

* cascodes
xq3   colp vcas pcp   gnd npn13G2 Nx=4    ; 1.1 mA per emitter at full switch
xq4   coln vcas pcn   gnd npn13G2 Nx=4

* loads
xrl1  vcc  colp gnd rppd w=4u l=1.75u     ; 130 Ohm, 0.55 V swing at a 4.2 mA tail
xrl2  vcc  coln gnd rppd w=4u l=1.75u

* follower base resistors
xrb1  colp bfp  gnd rppd w=1u l=5.18u     ; 1.4 kOhm, follower output looks inductive
xrb2  coln bfn  gnd rppd w=1u l=5.18u

* followers
xq5   vcc  bfp  fop   gnd npn13G2 Nx=3    ; fT moves with 0.35 to 2.5 mA
xq6   vcc  bfn  fon   gnd npn13G2 Nx=3

* estimated wire loads
xcw1  colp gnd cparasitic c=6f            ; load, R_B and driver taps
xcw2  coln gnd cparasitic c=6f
xcw3  fop  gnd cparasitic c=8f            ; return to the pair, sink tap
xcw4  fon  gnd cparasitic c=8f
xcw5  itail gnd cparasitic c=4f
xcw6  bfp  gnd cparasitic c=1f
xcw7  bfn  gnd cparasitic c=1f

.ends
