SUMAC-STROBE input-referred noise of one cell and the readout

* Estimate from .noise plus kT/C, because ngspice has no periodic noise
* analysis and its devices are silent in transient. Each phase of a read is a
* separate operating point, and the noise it leaves is referred to the input
* through the chain gain measured below. Spectra are integrated from 1 kHz,
* so the 1/f noise of the follower and its bias stays in the figure.

* supplies and bias
Vdd vdd 0 {vdd}
Vpre vpre 0 0.1
Ibias vdd ibias 10u

* 50 ohm source
Vsrc src 0 dc 0.25 ac 1
Rsrc src vin 50

* control levels, altered per phase
Vstb stb31 0 0
Vstbb stbb31 0 {vdd}
Vprech pre 0 0
Vrden rden 0 0
Vaddr raddr 0 {vdd}
Vsample sample 0 {vdd}

* Holds the bus at mid-scale for the operating point without adding noise,
* because during a read the bus and Cs float on their sampled charge.
Vhold hold 0 0.25
Rhold hold bus 1g noisy=0

* probe current for the bus capacitance
Iprobe 0 bus dc 0 ac 0

xarr vin bus
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 stb31
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd stbb31
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ vdd 0 sample_array

xro bus vpre pre rden raddr raddr raddr raddr raddr
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ ibias vout vdd 0 readout

.include $ROOT/benches/include/adc_load.sp
xadc vout sample vadc vdd 0 adc_load

.control
set num_threads=1
* Results live in the constant plot, declared here with failing values.
let fail = 0
let kt = 0
let supply = 0
let cell_v = 0
let bus_v = 0
let read_v = 0
let cbus = 0
let ctotal = 0
let follower_gain = 0

* temperature for the kT/C references
op
let kt = boltz * (@rsrc[temp] + 273.15)
let supply = v(vdd)

* tracking: cell 31 on the input bus
alter vstb dc = $&supply
alter vstbb dc = 0
noise v(xarr.xcell31.cs) vsrc dec 20 1k 100g
let cell_v = onoise_total
setplot const

* precharge: bus on VPRE, every read switch open
alter vstb dc = 0
alter vstbb dc = $&supply
alter vprech dc = $&supply
noise v(bus) vsrc dec 20 1k 100g
let bus_v = onoise_total
setplot const
alter vprech dc = 0

* bus capacitance with and without cell 31 on it
alter iprobe ac = 1
ac lin 1 10meg 10meg
let cbus = 1 / (2 * pi * 10e6 * mag(v(bus)))
setplot const
alter vrden dc = $&supply
ac lin 1 10meg 10meg
let ctotal = 1 / (2 * pi * 10e6 * mag(v(bus)))
setplot const
alter iprobe ac = 0

* follower gain into the ADC capacitor
dc vhold 0.2 0.3 0.1
let follower_gain = (v(vadc)[1] - v(vadc)[0]) / 0.1
setplot const

* read: cell 31 on the bus, ADC tracking the follower
noise v(vadc) vsrc dec 20 1k 100g
let read_v = onoise_total
setplot const

setplot const
let cs = ctotal - cbus
let sharing_gain = cs / ctotal
let chain_gain = sharing_gain * follower_gain
let cell_mv = 1e3 * cell_v
let precharge_mv = 1e3 * bus_v * (1 - sharing_gain) / sharing_gain
let readout_mv = 1e3 * read_v / chain_gain
let input_referred_mv = sqrt(cell_mv^2 + precharge_mv^2 + readout_mv^2)

* reference kT/C values, input-referred
let cell_ktc_mv = 1e3 * sqrt(kt / cs)
let precharge_ktc_mv = 1e3 * sqrt(kt * cbus) / cs

* Every device must make its noise. A term below its kT/C floor (the read
* path at least kT/C of the 1 pF ADC capacitor) or a gain out of range means
* a failed analysis, so the figure is withheld.
if kt < 1e-21
  let fail = 1
end
if cell_mv < 0.7 * cell_ktc_mv
  let fail = 1
end
if precharge_mv < 0.7 * precharge_ktc_mv
  let fail = 1
end
if readout_mv < 1e3 * sqrt(kt / 1p) / chain_gain
  let fail = 1
end
if chain_gain < 0.3
  let fail = 1
end
if chain_gain > 1
  let fail = 1
end

let cs_ff = cs * 1e15
let cbus_ff = cbus * 1e15
echo "sharing_gain = $&sharing_gain"
echo "follower_gain = $&follower_gain"
echo "chain_gain = $&chain_gain"
echo "cs_ff = $&cs_ff"
echo "cbus_ff = $&cbus_ff"
echo "cell_mv = $&cell_mv"
echo "cell_ktc_mv = $&cell_ktc_mv"
echo "precharge_mv = $&precharge_mv"
echo "precharge_ktc_mv = $&precharge_ktc_mv"
echo "readout_mv = $&readout_mv"
if fail = 0
  echo "input_referred_mv = $&input_referred_mv"
else
  echo "noise estimate failed a check"
end
.endc
.end
