refbuf offset: output minus input at both ends of the input range, short record
.include cells/refbuf.spice
.param speed=0 cload=1n

vdd vdd 0 pwl(0 0 5u {vdd})
vrs rgs 0 pwl(0 0 5u {speed*vdd})
rrg rgs range 10k
vin ins 0 pwl(0 0.55 60u 0.55 60.01u 0.65)
rin ins inp 1k

xbuf vdd 0 inp fb out range 0 refbuf
rwire out load 0.2
cl load 0 {cload}
rsense load fb 0.2

.options method=gear reltol=1e-4
.control
save v(out) v(inp)
tran 50n 110u uic
meas tran e55 find v(out) at=55u
meas tran i55 find v(inp) at=55u
meas tran e65 find v(out) at=105u
meas tran i65 find v(inp) at=105u
let err55 = 1000*(e55 - i55)
let err65 = 1000*(e65 - i65)
echo "err_mv = $&err55"
echo "err_mv = $&err65"
.endc
.end
