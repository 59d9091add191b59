* lumped: Q of the line inductor model over the judged band
* ----------------------------------------------------------------------------------------------

*** Include
.include ../spice/ms_lumped.spice

*** Force
* the 1.2 nH gate-line section alone, driven by an ac current
iin 0 a dc 0 ac 1
xl a 0 ms_lind lval=1.2n

*** Control
.control
ac lin 10 1g 10g
* Q = Im(Z) / Re(Z)
let z = v(a)
let q = imag(z) / real(z)
meas ac q_1g  find q at=1g
meas ac q_2g  find q at=2g
meas ac q_4g  find q at=4g
meas ac q_8g  find q at=8g
meas ac q_10g find q at=10g
let qv = real(q)
let q_min = vecmin(qv)
let q_max = vecmax(qv)
print q_min q_max
.endc
.end
