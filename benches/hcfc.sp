refbuf hcfc: stage-1 node voltages that give gmC over gm1 and the two cascodes' gm over CC
.include cells/refbuf.spice
.param speed=1 vin=0.6

vdd vdd 0 {vdd}
vrs rgs 0 {speed*vdd}
rrg rgs range 10k
vin ins 0 {vin}

* The replica that sets vcn follows inp, so the signal enters at fb, with out at AC ground.
* V1 is held at AC ground too: its swing would reach f through the cascode's drain conductance.
rina ins inpa 1k
xa vdd 0 inpa fba outa range 0 refbuf
cgnda outa 0 1
lfba outa fba 1g
cinja fba inja 1
vinja inja 0 dc 0 ac 1
cv1a xa.xcore.v1 0 1

* signal at out through CC1 and CC2, inp and fb at AC ground; the inductor closes the loop at DC
rinb ins inpb 1k
xb vdd 0 inpb fbb outb range 0 refbuf
lfbb outb fbb 1g
cgndb fbb 0 1
cdrvb drvb outb 1
vdrvb drvb 0 dc 0 ac 1
cv1b xb.xcore.v1 0 1

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(xa.xcore.b) v(xa.xcore.f) v(xb.xcore.e) v(xb.xcore.f)
ac dec 20 10k 1meg
wrdata hcfc.dat v(xa.xcore.b) v(xa.xcore.f) v(xb.xcore.e) v(xb.xcore.f)
.endc
.end
