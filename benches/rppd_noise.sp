refbuf rppd_noise: thermal noise of the kit's rppd against an ordinary resistor of the same value

* resistance from a 0.1 V test across a copy
vtest test 0 dc 0.1
xrtest test 0 0 rppd w=1u l=44.05u b=3

* no current through either, so only thermal noise is left
vref x 0 dc 0 ac 1
xrppd a x 0 rppd w=1u l=44.05u b=3
rplain c x 10k

.control
op
let r = 0.1/(-i(vtest))
alter rplain = $&r
noise v(a) vref dec 10 1 10meg
noise v(c) vref dec 10 1 10meg

* density at 1 kHz, the 31st point; noise1 and noise3 hold the spectra
let rppd_nv = 1e9*noise1.onoise_spectrum[30]
let plain_nv = 1e9*noise3.onoise_spectrum[30]
let ratio = rppd_nv/plain_nv
let r_kohm = op1.r/1000
echo "r_kohm = $&r_kohm"
echo "rppd_nv = $&rppd_nv"
echo "plain_nv = $&plain_nv"
echo "rppd_ratio = $&ratio"
.endc
.end
