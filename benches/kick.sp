refbuf kick: closed loop after a 1 pC kick
.include cells/refbuf.spice
.param speed=1 cload=1n vin=0.6

vdd vdd 0 {vdd}
vrs rgs 0 {speed*vdd}
rrg rgs range 10k
vin ins 0 {vin}

* kicked by a short current pulse at 1 us
rin1 ins inp1 1k
xkick vdd 0 inp1 fb1 out1 range 0 refbuf
rwire1 out1 load1 0.2
cl1 load1 0 {cload}
rsense1 load1 fb1 0.2
ikick 0 load1 pulse(0 20u 1u 1n 1n 50n 1)

* The figure reads the record to 21 us. A 10 ns step holds 12 points in a period of the
* fastest ring seen (8 MHz); against 5 ns the ring ratio stayed below 2e-5 (ff_hot, extracted
* core).
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(load1)
tran 10n 21.2u
wrdata ring.dat v(load1)
.endc
.end
