* Behavioural RC wake-up

* Known answer: the output tone's amplitude follows en through an RC of tau, so it rises
* as 1 - exp(-t/tau) and enters final -1 dB at tau ln(1 / (1 - 10^(-1/20))) = 2.2165 tau.
* A switch empties the RC while en is low (10 ps), so that each wake starts from zero.
* The reference is the same tone at the final level throughout, 17 dB into 50 ohm.
.param tau = 10n
.param again = {0.5*10**(17/20)}
ven en 0 pwl(0 0 14.975n 0 15.025n 1.2 74.975n 1.2 75.025n 0 89.975n 0 90.025n 1.2
+ 149.975n 1.2 150.025n 0)
* -40 dBm into 50 ohm: 6.3246 mV open-circuit peak
vsrc src 0 sin(0 6.3246m 2.44g)
bdrive gin 0 v = v(en) / 1.2
rg gin g 1k
cg g 0 {tau / 1k}
bsleep nen 0 v = 1.2 - v(en)
sclr g 0 nen 0 clr
.model clr sw(vt=0.6 vh=0.01 ron=1 roff=1e12)
bout rfout 0 v = {again} * v(src) * v(g)
bref rfout_ref 0 v = {again} * v(src)
.control
set num_threads=1
tran 5p 165n 0 10p
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(en) v(src) v(rfout) v(rfout_ref)
.endc
.end
