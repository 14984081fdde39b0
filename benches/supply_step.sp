refbuf supply_step: 20 mV supply steps with 100 ns edges, up and back down
.include cells/refbuf.spice
.param speed=1 cload=1n

* 20 mV up at 1 us and back down at 9 us. The 1 ohm stands for the supply's own source
* impedance, so the pin also sags with the buffer's current.
vsup sup 0 pwl(0 {vdd} 1u {vdd} 1.1u {vdd+20m} 9u {vdd+20m} 9.1u {vdd})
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
set wr_singlescale
set wr_vecnames
save v(load) v(vdd)
tran 5n 17u 0 5n
wrdata supply_step.dat v(load) v(vdd)
.endc
.end
