* ------------------------------------------------------------------------
* hyatune.sp
* Hyatune VCO top level, both loops closed here
* ------------------------------------------------------------------------

.subckt hyatune VCC GND VCTRL IBIAS OUTP OUTN

* control and bias
xbias   VCC GND IBIAS vbp vbf vnf ifloor bdrv vcas vcasf               hyatune_bias
xvi     VCC GND VCTRL vbp vbf itra itrb ispan                          hyatune_vi
xmirror GND itra itrb ifloor ispan vcasf itaila itailb fap fan fbp fbn hyatune_mirror

* core, each follower returned to its own pair, cascode collectors on the loads
xcore   VCC GND vcas itaila itailb fap fan fbp fbn fap fan fbp fbn colp coln colp coln hyatune_core

* output driver on the core collectors
xdriver VCC GND colp coln bdrv OUTP OUTN                               hyatune_driver

* supply bypass
xcb1    VCC GND cap_cmim w=30u l=30u                                   ; 1.4 pF each, beside the core
xcb2    VCC GND cap_cmim w=30u l=30u
xcb3    VCC GND cap_cmim w=30u l=30u                                   ; beside the driver
xcb4    VCC GND cap_cmim w=30u l=30u

* estimated wire loads between the blocks
xcw1    vbp    GND cparasitic c=20f                                    ; PTAT line across converter and bias
xcw2    vbf    GND cparasitic c=15f
xcw3    itra   GND cparasitic c=10f                                    ; converter to mirror
xcw4    itrb   GND cparasitic c=10f
xcw5    ispan  GND cparasitic c=10f
xcw6    ifloor GND cparasitic c=5f
xcw7    vcasf  GND cparasitic c=10f                                    ; to the four sink cascodes
xcw8    bdrv   GND cparasitic c=10f                                    ; to the driver tail
xcw9    VCTRL  GND cparasitic c=10f                                    ; from the pad

.ends
