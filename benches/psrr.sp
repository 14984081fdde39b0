refbuf psrr: supply rejection in unity-gain feedback, 20 log10 |vdd / out|
.include cells/refbuf.spice
.param speed=1 cload=1n

* range follows the supply in fast speed, as a pin tied to vdd does
vdd vdd 0 dc {vdd} ac 1
vrs rgs 0 dc {speed*vdd} ac {speed}
rrg rgs range 10k
vin ins 0 0.6
rin ins inp 1k

xbuf vdd 0 inp fb out range 0 refbuf
rwire out load 0.2
cl load 0 {cload}
rsense load fb 0.2

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(load) v(vdd)
ac dec 40 1 100meg
let gain = v(load)/v(vdd)
wrdata psrr.dat gain
.endc
.end
