refbuf psrr: supply rejection in unity-gain feedback, 20 log10 |vdd / out|
.include cells/refbuf.spice
.param speed=1 cload=1n

* range follows the supply in fast speed, as a pin tied to vdd does
vdd vdd 0 dc {vdd} ac 1
vrs rgs 0 dc {speed*vdd} ac {speed}
rrg rgs range 10k
vin ins 0 0.6
rin ins inp 1k

xbuf vdd 0 inp fb out range refbuf
rwire out load 0.2
cl load 0 {cload}
rsense load fb 0.2

.options method=gear reltol=1e-4
.control
ac dec 20 100 1meg
meas ac out_1k find vdb(load) at=1k
meas ac out_100k find vdb(load) at=100k
let psrr_1k = -out_1k
let psrr_100k = -out_100k
echo "psrr_1k_db = $&psrr_1k"
echo "psrr_100k_db = $&psrr_100k"
.endc
.end
