refbuf burst: SAR-like burst of 1 pC kicks drawn from the load every 100 ns
.include cells/refbuf.spice
.param speed=1 cload=1n

vdd vdd 0 {vdd}
vrs rgs 0 {speed*vdd}
rrg rgs range 10k
vin ins 0 0.6
rin ins inp 1k

xbuf vdd 0 inp fb out range 0 refbuf
rwire out load 0.2
cl load 0 {cload}
rsense load fb 0.2

* 200 kicks from 2 us to 22 us, each 100 uA for 8 ns with 2 ns edges, 1 pC
vkick load kick 0
ikick kick 0 pulse(0 100u 2u 2n 2n 8n 100n 200)

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(load) i(vkick)
tran 1n 32u 0 2n
wrdata burst.dat v(load) i(vkick)
.endc
.end
