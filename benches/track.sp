refbuf track: output against input at 0.55, 0.60 and 0.65 V from power-up
.include cells/refbuf.spice
.param speed=1 cload=1n

vdd vdd 0 pwl(0 0 10u {vdd})
vrs rgs 0 pwl(0 0 10u {speed*vdd})
rrg rgs range 10k
vin ins 0 pwl(0 0.55 100u 0.55 100.01u 0.60 150u 0.60 150.01u 0.65)
rin ins inp 1k

xbuf vdd 0 inp fb out range 0 refbuf
rwire out load 0.2
cl load 0 {cload}
rsense load fb 0.2

.options method=gear reltol=1e-4
.control
save v(out) v(inp)
tran 50n 200u uic
meas tran e55 find v(out) at=95u
meas tran i55 find v(inp) at=95u
meas tran e60 find v(out) at=145u
meas tran i60 find v(inp) at=145u
meas tran e65 find v(out) at=195u
meas tran i65 find v(inp) at=195u
let err55 = 1000*(e55 - i55)
let err60 = 1000*(e60 - i60)
let err65 = 1000*(e65 - i65)
echo "err_mv = $&err55"
echo "err_mv = $&err60"
echo "err_mv = $&err65"
.endc
.end
