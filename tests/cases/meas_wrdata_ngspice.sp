wrdata layout case: three vectors, as the benches write v(vout) v(smp) v(vin)
va vout 0 sin(0.6 0.25 1meg)
vb smp 0 pulse(0 1.2 100n 1n 1n 200n 500n)
vc vin 0 dc 0.25
.control
tran 100n 1u 0 100n
wrdata meas_wrdata_ngspice.dat v(vout) v(smp) v(vin)
.endc
.end
