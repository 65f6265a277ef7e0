Matched 75 ohm pad in place of the front end
* The test appends .temp and the noise bench's own control block.
.param loss_db=6
.param k={10**(loss_db/20)}
.param rshunt={75*(k+1)/(k-1)}
.param rseries={75*(k*k-1)/(2*k)}

* source as in the fixture, noiseless
vsrc src 0 dc 0 ac 1
Rsource src rfin 75 noisy=0

* pi pad at the circuit temperature
Rsh1 rfin 0 {rshunt}
Rser rfin outp {rseries}
Rsh2 outp 0 {rshunt}

* matched load, noiseless so that the pad alone is measured
Rload outp outn 75 noisy=0
Vref outn 0 0
