babrix_decap series resistance and capacitance at 900 MHz, one array between its two ports
.include ../cells/babrix_decap.spice

* the supply at the corner, with the ac drive across the ports
vsupply supply 0 dc {vdd} ac 1
xdecap supply 0 babrix_decap

.control
save v(supply) i(vsupply)
ac lin 1 900meg 900meg
let omega = 2*pi*900e6
let impedance = -v(supply)/i(vsupply)
let resistance = real(impedance)
let reactance = imag(impedance)

* an array that reads inductive or lossless here has not simulated as a capacitor
if reactance < 0 & resistance > 0
  let esr_ohm = resistance
  let capacitance_pf = -1e12/(omega*reactance)
  print esr_ohm capacitance_pf
else
  echo decap: impedance $&resistance $&reactance ohm is no lossy capacitor
end
.endc

.end
