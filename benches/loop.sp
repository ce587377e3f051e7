* Hyatune open-loop gain at the 180-degree crossing

* ------------------------------------------------------------------------
* loop.sp
* Loop opened at the pair inputs, replica input load
* ------------------------------------------------------------------------

* supply, bias and control
vcc     vcc  0 {vdd}
bibias  0 ibias  i = 100u*(temper+273.15)/300.15
bibiasr 0 ibiasr i = 100u*(temper+273.15)/300.15
vctl    ctl  0 {vctrl}
rctl    ctl  vctrl 1k

* the blocks of hyatune, loop opened at inp and inn
xvi     vcc 0 vctrl bvi ispan                      hyatune_vi
xbias   vcc 0 ibias ifloor bvi bdrv vcas vcasf     hyatune_bias
xmirror ispan ifloor itail fop fon vcasf 0         hyatune_mirror
xcore   vcc 0 vcas itail inp inn fop fon colp coln hyatune_core
xdriver vcc 0 colp coln bdrv outp outn             hyatune_driver

* replica chain, whose pair input loads fop and fon as the closed loop does
xvir     vcc 0 vctrl bvir ispanr                       hyatune_vi
xbiasr   vcc 0 ibiasr ifloorr bvir bdrvr vcasr vcasfr  hyatune_bias
xmirrorr ispanr ifloorr itailr fopr fonr vcasfr 0      hyatune_mirror
xcorer   vcc 0 vcasr itailr fop fon fopr fonr colpr colnr hyatune_core
xdriverr vcc 0 colpr colnr bdrvr outpr outnr           hyatune_driver

* output loads and pads
rlp     outp  vcc 50
rln     outn  vcc 50
cpp     outp  0 20f
cpn     outn  0 20f
rlpr    outpr vcc 50
rlnr    outnr vcc 50
cppr    outpr 0 20f
cpnr    outnr 0 20f

* loop break: closed at DC, driven at AC
lbp     fop inp 1k
lbn     fon inn 1k
vsp     sp 0 dc 0 ac 0.5
vsn     sn 0 dc 0 ac -0.5
csp     sp inp 1
csn     sn inn 1

.control
ac dec 50 1e6 200e9
let loopgain = (v(fop) - v(fon)) / (v(inp) - v(inn))
let magnitude = abs(loopgain)
let phase = unwrap(ph(loopgain)) * 180 / pi
wrdata loop.txt magnitude phase
.endc

.end
