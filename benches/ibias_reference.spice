.subckt pecwin_ibias_reference ibias vdd vss tracking=1 fixed=10u

* TRACKING REFERENCE
* The product's reference current follows the res_high_po body, so that the LSB
* (units * Ru * I) stays at 25 mV. A long strip keeps the heads under 1% of it.
* Its current times 10 uA * Rtyp / 1 V gives exactly 10 uA at tt and 27 C.
Vforce force vss dc 1.0
Vsense force sense dc 0
XRref sense vss vss sky130_fd_pr__res_high_po w=1.41 l=200
Fout vdd ibias Vsense {tracking*10u*rtyp}
.param rtyp = {325*200.247/1.409*(1 + 0.514e-3*(27-30) + 0.122e-5*(27-30)**2) + 345.8312/(1.409+0.1558)}

* FIXED CURRENT
* Used with tracking=0 to show the converter on a reference that does not track.
Ifixed vdd ibias {(1-tracking)*fixed}
.ends
