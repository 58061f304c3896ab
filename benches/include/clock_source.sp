* 500 MHz differential clock source, 50 ohm a leg
* EN above 0.5 V runs the clock; EN low parks CKP high and CKN low, so
* benches without the controller can stop the clock during readout. Move EN
* only while CKP is high to keep the legs continuous. HIGH moves the crossing
* of the legs' falling CKP edge that much later than half a period, which
* makes a duty-cycle error (20p gives a 51/49 % clock).
.subckt clock_source CKP CKN EN period=2n edge=100p delay=0 high=0
Vphase phase 0 pulse(0 1 {delay} {edge} {edge} {period/2-edge+high} {period})
Bckp ckp_src 0 V = 0.2 + 0.2*(v(phase) + u(0.5 - v(EN)) - v(phase)*u(0.5 - v(EN)))
Bckn ckn_src 0 V = 0.4 - 0.2*(v(phase) + u(0.5 - v(EN)) - v(phase)*u(0.5 - v(EN)))
Rckp ckp_src CKP 50
Rckn ckn_src CKN 50
.ends clock_source
