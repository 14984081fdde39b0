refbuf range: range pin from low power to fast speed and back through its 10 kohm source
.include cells/refbuf.spice
.param cload=1n

* low power from power-up, fast from 60 us, low power again from 140 us, 10 ns edges
vdd vdd 0 pwl(0 0 5u {vdd})
vrs rgs 0 pwl(0 0 60u 0 60.01u {vdd} 140u {vdd} 140.01u 0)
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
save v(load) i(vdd)
tran 10n 220u 40u 20n uic
let idd_ua = -1e6*i(vdd)
wrdata range.dat v(load) idd_ua
.endc
.end
