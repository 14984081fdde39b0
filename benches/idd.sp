refbuf idd: quiescent supply current, reference included
.include cells/refbuf.spice
.param speed=1 cload=1n

vdd vdd 0 pwl(0 0 5u {vdd})
vrs rgs 0 pwl(0 0 5u {speed*vdd})
rrg rgs range 10k
vin ins 0 0.6
rin ins inp 1k

xbuf vdd 0 inp fb out range 0 refbuf
rwire out load 0.2
cl load 0 {cload}
rsense load fb 0.2

.options method=gear reltol=1e-4
.control
save i(vdd)
tran 50n 100u uic
meas tran iavg avg i(vdd) from=80u to=100u
let idd = -1e6*iavg
echo "idd_ua = $&idd"
.endc
.end
