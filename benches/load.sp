refbuf load: source and sink current ramps on the line, for the 1 mV points
.include cells/refbuf.spice
.param speed=1 cload=1n vin=0.6
.param isource=4m isink=500u

vdd vdd 0 {vdd}
vrs rgs 0 {speed*vdd}
rrg rgs range 10k
vin ins 0 {vin}

* load ramp
* It rises to 1/400 of its end in 20 us, then by a factor e every 0.33 ms to 2.02 ms. The
* exponential keeps the line's L di/dt error a small share of the reading at every corner
* (a 1 ms span read up to 2.5 % lower than this 2 ms one).
bramp ramp 0 v=min(max((time - 20u)/20u, 0), 1)*exp(ln(400)*(time - 2.02m)/2m)

* buffer sourcing
rin1 ins inp1 1k
xsource vdd 0 inp1 fb1 out1 range 0 refbuf
rwire1 out1 load1 0.2
cl1 load1 0 {cload}
rsense1 load1 fb1 0.2
vmeter1 load1 meter1 0
* The tanh factor lets go of the load once the line is 0.1 V off, past the buffer's limit.
bsource meter1 0 i={isource}*v(ramp)*0.5*(1 + tanh((v(load1) - {vin} + 0.1)/0.01))

* buffer sinking
rin2 ins inp2 1k
xsink vdd 0 inp2 fb2 out2 range 0 refbuf
rwire2 out2 load2 0.2
cl2 load2 0 {cload}
rsense2 load2 fb2 0.2
vmeter2 load2 meter2 0
bsink 0 meter2 i={isink}*v(ramp)*0.5*(1 - tanh((v(load2) - {vin} - 0.1)/0.01))

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(load1) v(load2) i(vmeter1) i(vmeter2)
* 1 us steps read the same currents as 0.5 us within 0.03 uA (ff_hot, low power, extracted core)
tran 1u 2.02m
wrdata source.dat v(load1) i(vmeter1)
wrdata sink.dat v(load2) i(vmeter2)
.endc
.end
