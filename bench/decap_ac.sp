decap_ac: capacitance of one decoupling cell at the 32 MHz clock, top plate biased at vref

vtop top 0 dc {vref} ac 1
xdut top 0 decap

.control
ac lin 1 32meg 32meg

* The source current leaves the top terminal, so the cell's admittance is -i(vtop).
let y = -i(vtop)
let c_pf = 1e12*imag(y)/(2*pi*32e6)
let esr_ohm = real(1/y)
echo "c_pf = $&c_pf"
echo "esr_ohm = $&esr_ohm"
.endc

.end
