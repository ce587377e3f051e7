* ------------------------------------------------------------------------
* hyatune_mirror.sp
* Tail and follower-sink mirrors with their references
* ------------------------------------------------------------------------

* The span enters at the emitter of the sink reference, so the sinks copy
* floor plus span through the emitter resistors at 1.5 times the reference.

.subckt hyatune_mirror gnd itra itrb ifloor ispan vcasf itaila itailb fap fan fbp fbn

* tail A
xqra  itra itra era  gnd  npn13G2 Nx=10     ; 4:1, 0.12 mA per emitter at the top
xrra  era  gnd  gnd       rppd w=10u l=3.11u ; 88 Ohm, 6 percent above the tails against their VCE loss
xqa1  itaila itra ea1 gnd npn13G2 Nx=10     ; 1.2 mA at 85 C, low density for the 0.26 V tail node
xra1  ea1  gnd  gnd       rppd w=10u l=2.92u ; 83 Ohm, 0.1 V at 85 C
xqa2  itaila itra ea2 gnd npn13G2 Nx=10
xra2  ea2  gnd  gnd       rppd w=10u l=2.92u
xqa3  itaila itra ea3 gnd npn13G2 Nx=10
xra3  ea3  gnd  gnd       rppd w=10u l=2.92u
xqa4  itaila itra ea4 gnd npn13G2 Nx=10
xra4  ea4  gnd  gnd       rppd w=10u l=2.92u

* tail B
xqrb  itrb itrb erb  gnd  npn13G2 Nx=10     ; 4:1
xrrb  erb  gnd  gnd       rppd w=10u l=2.92u
xqb1  itailb itrb eb1 gnd npn13G2 Nx=10     ; same as tail A
xrb1  eb1  gnd  gnd       rppd w=10u l=2.92u
xqb2  itailb itrb eb2 gnd npn13G2 Nx=10
xrb2  eb2  gnd  gnd       rppd w=10u l=2.92u
xqb3  itailb itrb eb3 gnd npn13G2 Nx=10
xrb3  eb3  gnd  gnd       rppd w=10u l=2.92u
xqb4  itailb itrb eb4 gnd npn13G2 Nx=10
xrb4  eb4  gnd  gnd       rppd w=10u l=2.92u

* follower-sink reference
xqsr  ifloor ifloor ispan gnd npn13G2 Nx=1  ; carries the 60 uA floor share only
xrsr  ispan gnd gnd       rppd w=10u l=6.92u ; 187 Ohm, 1.5 times the sink resistors

* follower sinks
xqs1  c1   ifloor es1 gnd   npn13G2 Nx=4    ; 0.75 mA per emitter at the top
xrs1  es1  gnd  gnd       rppd w=10u l=4.53u ; 125 Ohm, 0.37 V at 3 mA
xqs2  c2   ifloor es2 gnd   npn13G2 Nx=4
xrs2  es2  gnd  gnd       rppd w=10u l=4.53u
xqs3  c3   ifloor es3 gnd   npn13G2 Nx=4
xrs3  es3  gnd  gnd       rppd w=10u l=4.53u
xqs4  c4   ifloor es4 gnd   npn13G2 Nx=4
xrs4  es4  gnd  gnd       rppd w=10u l=4.53u

* sink cascodes
xqk1  fap  vcasf c1  gnd  npn13G2 Nx=2      ; sink under 1.5 V, Nx=2 to spare the pair input
xqk2  fan  vcasf c2  gnd  npn13G2 Nx=2
xqk3  fbp  vcasf c3  gnd  npn13G2 Nx=2
xqk4  fbn  vcasf c4  gnd  npn13G2 Nx=2

.ends
