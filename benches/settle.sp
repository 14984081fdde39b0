refbuf settle: 0.55 to 0.65 V input step through 1 kohm and back
.include cells/refbuf.spice
.param speed=1 cload=1n

vdd vdd 0 pwl(0 0 5u {vdd})
vrs rgs 0 pwl(0 0 5u {speed*vdd})
rrg rgs range 10k
vin ins 0 pwl(0 0.55 40u 0.55 40.01u 0.65 60u 0.65 60.01u 0.55)
rin ins inp 1k

xbuf vdd 0 inp fb out range 0 refbuf
rwire out load 0.2
cl load 0 {cload}
rsense load fb 0.2

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(load)
tran 5n 80u 30u 5n uic
wrdata settle.dat v(load)
.endc
.end
