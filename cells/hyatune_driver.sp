* ------------------------------------------------------------------------
* hyatune_driver.sp
* Degenerated differential output driver, 50 Ohm loads
* ------------------------------------------------------------------------

.subckt hyatune_driver vcc gnd inp inn bdrv outp outn

* switching pair, fed from the core collectors
xq1   outn inp  edp  gnd npn13G2 Nx=4     ; 2.5 mA per emitter at full switch, near peak fT
xq2   outp inn  edn  gnd npn13G2 Nx=4
xre1  edp  dtail gnd rsil w=4u l=1.4u     ; 4.7 Ohm at tt, switches fully on a 0.21 V core swing
xre2  edn  dtail gnd rsil w=4u l=1.4u

* on-chip back terminations
xrl1  vcc  outp gnd rppd w=10u l=1.67u    ; 50 Ohm
xrl2  vcc  outn gnd rppd w=10u l=1.67u

* tail, ten times the bias cell's reference on bdrv
xqt   dtail bdrv et  gnd npn13G2 Nx=10    ; 10 mA or more, -8 dBm at the top of the range
xrt   et   gnd  gnd rppd w=10u l=1.28u    ; 40 Ohm, 0.4 V drop keeps VCE under 1.5 V at ff_hot

* estimated wire loads
xcw1  outp gnd cparasitic c=10f           ; wide output straps to the pads
xcw2  outn gnd cparasitic c=10f
xcw3  dtail gnd cparasitic c=3f
xcw4  edp  gnd cparasitic c=1f
xcw5  edn  gnd cparasitic c=1f
xcw6  et   gnd cparasitic c=1f

.ends
