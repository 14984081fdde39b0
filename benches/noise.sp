refbuf noise: output noise of the buffer in unity-gain feedback, small-signal estimate from .noise
.include cells/refbuf.spice
.param speed=1 cload=1n

vdd vdd 0 {vdd}
vrs rgs 0 {speed*vdd}
rrg rgs range 10k
vin ins 0 dc 0.6 ac 1
rin ins inp 1k

xbuf vdd 0 inp fb out range 0 refbuf
rwire out load 0.2
cl load 0 {cload}
rsense load fb 0.2

* KLU does not run .noise in this ngspice, so the sparse solver is set
.options sparse method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
noise v(load) vin dec 20 1 10meg
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
