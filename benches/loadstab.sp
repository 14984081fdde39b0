refbuf loadstab: DC error and loop gain with the rated load current on the line
.include cells/refbuf.spice
.param speed=1 cload=1n vin=0.6 sink=0

* rated output currents
* Each is at most half of the least 1 mV point of the load bench over the corners.
.param source_fast=80u source_lp=50u sink_fast=50u sink_lp=25u
.param rated_source={speed*source_fast + (1 - speed)*source_lp}
.param rated_sink={speed*sink_fast + (1 - speed)*sink_lp}

vdd vdd 0 {vdd}
vrs rgs 0 {speed*vdd}
rrg rgs range 10k
vin ins 0 {vin}

* closed loop, for the DC error
rin1 ins inp1 1k
xclosed vdd 0 inp1 fb1 out1 range 0 refbuf
rwire1 out1 load1 0.2
cl1 load1 0 {cload}
rsense1 load1 fb1 0.2
iload1 load1 0 {(1 - sink)*rated_source - sink*rated_sink}

* loop gain by a series voltage source between the line and fb, which is a gate, so the loop
* stays closed at DC even where ngspice falls back to a transient for the operating point
rin2 ins inp2 1k
xopen vdd 0 inp2 fb2 out2 range 0 refbuf
rwire2 out2 load2 0.2
cl2 load2 0 {cload}
iload2 load2 0 {(1 - sink)*rated_source - sink*rated_sink}
vinj fb2 load2 dc 0 ac 1

* The error is read after a transient from the operating point, so that an operating
* point that failed and fell back to a transient one still ends settled. That fallback runs
* for 80 us, so that the buffer has started and settled before the AC analysis takes it.
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 100n 80u 0
save v(load1) v(inp1) v(load2) v(fb2)
tran 0.5u 60u
meas tran line avg v(load1) from=50u to=60u
meas tran input avg v(inp1) from=50u to=60u
let err = 1000*(line - input)
echo "err_mv = $&err"
ac dec 40 10 10g
let loop = -v(load2)/v(fb2)
wrdata loop.dat loop
.endc
.end
