refbuf low_supply: supply at 1.2 V long enough to arm the supervisor, then down to the corner's own
.include cells/refbuf.spice
.param speed=1 cload=200p

* Up from 0 V in 1 us, at 1.2 V (or the corner's supply, where that is higher) until 30 us, then
* down to the corner's supply in 100 ns. The line is read 100 us after the fall, which a hold
* left acting inside the supply range has drained by several millivolts. The 1 ohm stands for
* the supply's own source impedance.
.param vhigh = {max(vdd, 1.2)}
vsup sup 0 pwl(0 0 1u {vhigh} 30u {vhigh} 30.1u {vdd})
rsup sup vdd 1

* range follows the supply pin in fast speed, as a pin tied to vdd does
erg rgs 0 vdd 0 {speed}
rrg rgs range 10k
vin ins 0 0.6
rin ins inp 1k

xbuf vdd 0 inp fb out range 0 refbuf
rwire out load 0.2
cl load 0 {cload}
rsense load fb 0.2

.options method=gear reltol=1e-4
.control
save v(load) v(inp)
tran 20n 130.1u 0 50n uic
meas tran vline find v(load) at=130.1u
meas tran vinp find v(inp) at=130.1u
let err = 1000*(vline - vinp)
echo "low_supply_err_mv = $&err"
.endc
.end
