refbuf kick: closed loop after a 1 pC kick, and a second copy under a load-current step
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

* 2 uA sink from 1 us to 23 us, an eighth of the output stage's least idle current
* (15.6 uA at ss_cold in low-power speed), so the response stays linear
rin2 ins inp2 1k
xstep vdd 0 inp2 fb2 out2 range 0 refbuf
rwire2 out2 load2 0.2
cl2 load2 0 {cload}
rsense2 load2 fb2 0.2
istep load2 0 pulse(0 2u 1u 10n 10n 21.99u 1)

* The step needs 45 us; the kick's figure reads its record to 21 us only. A 10 ns step holds
* 12 points in a period of the fastest ring seen (8 MHz); against 5 ns the overshoot moved by
* 0.06 points of a percent and the ring ratio stayed below 2e-5 (ff_hot, extracted core), at
* two thirds of the run time.
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(load1) v(load2)
tran 10n 45u
wrdata ring.dat v(load1)
wrdata step.dat v(load2)
.endc
.end
