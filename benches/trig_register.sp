trig_register: resolution time constant of the kit flip-flop that registers TRIG
* The controller registers TRIG once, in a sky130_fd_sc_hd__dfrtp_1. We find the data
* time that leaves the flip-flop balanced by bisection, then fit the clock-to-Q delay
* against ln(distance) to get tau and the metastability window for the MTBF.
.param tdata=4.9n
Vdd vdd 0 {vddd}
Vclk clk 0 pulse(0 {vddd} 5n 50p 50p 3.95n 8n)
Vdata data 0 pulse(0 {vddd} {tdata} 50p 50p 20n 40n)
Vrst_n rst_n 0 {vddd}
xreg clk data rst_n 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1
xload q 0 0 vdd vdd qb sky130_fd_sc_hd__inv_2
.save v(q) v(clk) v(vdd)
.tran 2p 12n

.control
set num_threads=1
* bisection for the balance point: Q rises if data came early enough
set early = 4.0e-9
set late = 5.2e-9
repeat 34
  let middle = ($early + $late)/2
  set middle = "$&middle"
  alterparam tdata = $middle
  reset
  run
  let qfinal = v(q)[length(v(q))-1]
  if qfinal > 0.5*v(vdd)[0]
    set early = $middle
  else
    set late = $middle
  end
  destroy all
end

* clock-to-Q delay for data 10 fs to 1 ps before the balance point
set delays = ( )
foreach distance 1e-14 3e-14 1e-13 3e-13 1e-12
  let tpoint = $early - $distance
  set tpoint = "$&tpoint"
  alterparam tdata = $tpoint
  reset
  run
  meas tran tq when v(q)=0.8 rise=1
  let delay = tq - 5.025e-9
  set delays = ( $delays "$&delay" )
  destroy all
end

* slope of delay against ln(distance)
let distances = vector(5)
let delays = vector(5)
let index = 0
foreach distance 1e-14 3e-14 1e-13 3e-13 1e-12
  let distances[index] = $distance
  let index = index + 1
end
let index = 0
foreach delay $delays
  let delays[index] = $delay
  let index = index + 1
end
print distances delays
let x = ln(distances)
let xm = mean(x)
let ym = mean(delays)
let slope = mean((x - xm)*(delays - ym))/mean((x - xm)*(x - xm))
let tau_ps = -slope*1e12
let intercept_ps = (ym - slope*xm)*1e12
echo "tau_ps = $&tau_ps"
echo "delay_intercept_ps = $&intercept_ps"
.endc
.end
