* ------------------------------------------------------------------------
* hyatune_core.sp
* Two-path regenerative cascode core
* ------------------------------------------------------------------------

* Drawn by layout/draw_cells.py; its wiring comes from the extracted layout, so the
* schematic carries no estimated wire loads.

.subckt hyatune_core vcc gnd vcas itaila itailb inpa inna inpb innb
+ fap fan fbp fbn ccp ccn colp coln

* pair A, fast path, two units a side
xqa1p pcp  inpa itaila gnd npn13G2 Nx=10    ; small input C, the fast resonance
xqa2p pcp  inpa itaila gnd npn13G2 Nx=10
xqa1n pcn  inna itaila gnd npn13G2 Nx=10
xqa2n pcn  inna itaila gnd npn13G2 Nx=10

* pair B, slow path, four units a side
xqb1p pcp  inpb itailb gnd npn13G2 Nx=10    ; twice pair A's input C
xqb2p pcp  inpb itailb gnd npn13G2 Nx=10
xqb3p pcp  inpb itailb gnd npn13G2 Nx=10
xqb4p pcp  inpb itailb gnd npn13G2 Nx=10
xqb1n pcn  innb itailb gnd npn13G2 Nx=10
xqb2n pcn  innb itailb gnd npn13G2 Nx=10
xqb3n pcn  innb itailb gnd npn13G2 Nx=10
xqb4n pcn  innb itailb gnd npn13G2 Nx=10

* cascodes, shared by both pairs
xqcp  ccp  vcas pcp   gnd npn13G2 Nx=4      ; 1 mA per emitter at full switch
xqcn  ccn  vcas pcn   gnd npn13G2 Nx=4

* loads
xrlp  vcc  colp gnd rppd w=4u l=2.05u       ; 150 Ohm, swing for phase noise, gain at the slow end
xrln  vcc  coln gnd rppd w=4u l=2.05u

* fast return path
xrbfp colp bfap gnd rppd w=1.18u l=1.61u    ; R_BF 0.41 kOhm, fast end at ss_hot after extraction
xrbfn coln bfan gnd rppd w=1.18u l=1.61u
xqfap vcc  bfap fap   gnd npn13G2 Nx=3      ; fT still rises over 0.6 to 3.1 mA
xqfan vcc  bfan fan   gnd npn13G2 Nx=3

* slow return path
xrbsp colp bfbp gnd rppd w=1.18u l=3.03u    ; R_BS 0.72 kOhm, 1.75 times R_BF so the paths stay close
xrbsn coln bfbn gnd rppd w=1.18u l=3.03u
xqfbp vcc  bfbp fbp   gnd npn13G2 Nx=3
xqfbn vcc  bfbn fbn   gnd npn13G2 Nx=3

.ends
