Hyatune control-path noise at reference A, referred to VCTRL
* ------------------------------------------------------------------------
* ctrlnoise.sp
* Control-path noise at 1 MHz, referred to VCTRL
* ------------------------------------------------------------------------

.include $ROOT/cells/hyatune.sp
.param vdd=2.5 vctrl=0

* supply and PTAT bias
vcc    vcc  0 {vdd}
bibias 0 ibias i = 100u*(temper+273.15)/300.15

* control source, 1 kOhm made noiseless with the resistor's noisy=0
vin    vin  0 dc {vctrl} ac 1
rin    vin  vctrl 1k noisy=0

xhy    vcc 0 vctrl ibias outp outn hyatune

* output loads, 50 Ohm off chip and the pad
.subckt padload out vcc
rload  out vcc 50
cpad   out 0 20f
.ends
xlp    outp vcc padload
xln    outn vcc padload

.control
op

* A node far from its bias means the operating point is not the circuit's own.
let vref = v(xhy.ispan)
if vref < 0.6 | vref > 1.7
  echo Error: reference A base at $&vref V, operating point rejected
  quit 1
end
echo reference A base: $&vref V

* Noise at reference A's base, with a summary at the one point for the
* per-device listing. inoise_spectrum is the output density over the
* transfer from the control source.
noise v(xhy.ispan) vin dec 1 1e6 1e6 1
setplot noise1
print all
let transfer = onoise_spectrum / inoise_spectrum
let vn = inoise_spectrum * 1e9
echo transfer from VCTRL: $&transfer V/V
echo vn_1m_nv = $&vn
.endc

.end
