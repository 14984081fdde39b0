refbuf loadstep: closed loop under a small load-current step
.include cells/refbuf.spice
.param speed=1 cload=1n vin=0.6

vdd vdd 0 {vdd}
vrs rgs 0 {speed*vdd}
rrg rgs range 10k
vin ins 0 {vin}

* 2 uA sink from 1 us to 23 us, an eighth of the output stage's least idle current
* (15.6 uA at ss_cold in low-power speed), so the response stays linear
rin2 ins inp2 1k
xstep vdd 0 inp2 fb2 out2 range 0 refbuf
rwire2 out2 load2 0.2
cl2 load2 0 {cload}
rsense2 load2 fb2 0.2
istep load2 0 pulse(0 2u 1u 10n 10n 21.99u 1)

* A 20 ns step holds 6 points in a period of the fastest ring seen (8 MHz); against 10 ns the
* overshoot moved by 0.07 points of a percent (ff_hot, low power, 1 nF, extracted core) at
* half the run time.
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(load2)
tran 20n 45u
wrdata step.dat v(load2)
.endc
.end
