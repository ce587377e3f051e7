* ------------------------------------------------------------------------
* hyatune.sp
* Hyatune VCO top level, loop closed here
* ------------------------------------------------------------------------

.subckt hyatune VCC GND VCTRL IBIAS OUTP OUTN

* control and bias
xvi     VCC GND VCTRL bvi ispan                      hyatune_vi
xbias   VCC GND IBIAS ifloor bvi bdrv vcas vcasf     hyatune_bias
xmirror ispan ifloor itail fop fon vcasf GND         hyatune_mirror

* core, follower outputs returned to their own side of the pair
xcore   VCC GND vcas itail fop fon fop fon colp coln hyatune_core

* output driver, fed from the core collectors
xdriver VCC GND colp coln bdrv OUTP OUTN             hyatune_driver

* supply bypass
xcb1    VCC GND cap_cmim w=30u l=30u                 ; 1.4 pF each, beside the core
xcb2    VCC GND cap_cmim w=30u l=30u
xcb3    VCC GND cap_cmim w=30u l=30u                 ; beside the driver
xcb4    VCC GND cap_cmim w=30u l=30u

.ends
