refbuf stab: loop gain broken at fb
.include cells/refbuf.spice
.param speed=1 cload=1n vin=0.6

vdd vdd 0 {vdd}
vrs rgs 0 {speed*vdd}
rrg rgs range 10k
vin ins 0 {vin}

* loop broken at fb: the inductor closes it at DC, the capacitor injects the test signal
rin1 ins inp1 1k
xopen vdd 0 inp1 fb1 out1 range 0 refbuf
rwire1 out1 load1 0.2
cl1 load1 0 {cload}
lbreak load1 fb1 1g
cinj fb1 inj 1
vinj inj 0 dc 0 ac 1

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(out1) v(fb1)
ac dec 40 10 10g
let loop = -v(out1)/v(fb1)
wrdata loop.dat loop
.endc
.end
