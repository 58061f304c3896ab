model_ac: tracking phase of each cell of the sample array at 100 MHz, mid-range, with the trigger on VIN

* supplies
Vdd vdd 0 {vdd}
Vpre bus 0 0.1

* The trigger's first pair loads VIN with about 1 pF, as much as the array. Its
* latches are held in reset and its threshold is the record bench's.
Vth vth 0 0.2
Ibias_trig vdd ibias_trig 10u
xtrig vin vth 0 0 vdd ibias_trig trig_latch vdd 0 trigger

* 50 ohm source at mid-range
Vsrc src 0 dc 0.25 ac 1
Rsrc src vin 50

* tap levels, altered per cell
Vs0 s0 0 0
Vsb0 sb0 0 {vdd}
Vs1 s1 0 0
Vsb1 sb1 0 {vdd}
Vs2 s2 0 0
Vsb2 sb2 0 {vdd}
Vs3 s3 0 0
Vsb3 sb3 0 {vdd}
Vs4 s4 0 0
Vsb4 sb4 0 {vdd}
Vs5 s5 0 0
Vsb5 sb5 0 {vdd}
Vs6 s6 0 0
Vsb6 sb6 0 {vdd}
Vs7 s7 0 0
Vsb7 sb7 0 {vdd}
Vs8 s8 0 0
Vsb8 sb8 0 {vdd}
Vs9 s9 0 0
Vsb9 sb9 0 {vdd}
Vs10 s10 0 0
Vsb10 sb10 0 {vdd}
Vs11 s11 0 0
Vsb11 sb11 0 {vdd}
Vs12 s12 0 0
Vsb12 sb12 0 {vdd}
Vs13 s13 0 0
Vsb13 sb13 0 {vdd}
Vs14 s14 0 0
Vsb14 sb14 0 {vdd}
Vs15 s15 0 0
Vsb15 sb15 0 {vdd}
Vs16 s16 0 0
Vsb16 sb16 0 {vdd}
Vs17 s17 0 0
Vsb17 sb17 0 {vdd}
Vs18 s18 0 0
Vsb18 sb18 0 {vdd}
Vs19 s19 0 0
Vsb19 sb19 0 {vdd}
Vs20 s20 0 0
Vsb20 sb20 0 {vdd}
Vs21 s21 0 0
Vsb21 sb21 0 {vdd}
Vs22 s22 0 0
Vsb22 sb22 0 {vdd}
Vs23 s23 0 0
Vsb23 sb23 0 {vdd}
Vs24 s24 0 0
Vsb24 sb24 0 {vdd}
Vs25 s25 0 0
Vsb25 sb25 0 {vdd}
Vs26 s26 0 0
Vsb26 sb26 0 {vdd}
Vs27 s27 0 0
Vsb27 sb27 0 {vdd}
Vs28 s28 0 0
Vsb28 sb28 0 {vdd}
Vs29 s29 0 0
Vsb29 sb29 0 {vdd}
Vs30 s30 0 0
Vsb30 sb30 0 {vdd}
Vs31 s31 0 0
Vsb31 sb31 0 {vdd}

xarr vin bus
+ s0 s1 s2 s3 s4 s5 s6 s7
+ s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 s18 s19 s20 s21 s22 s23
+ s24 s25 s26 s27 s28 s29 s30 s31
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7
+ sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15
+ sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23
+ sb24 sb25 sb26 sb27 sb28 sb29 sb30 sb31
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ vdd 0 sample_array

.control
set num_threads=1
* Results live in the constant plot, declared here with failing values.
let supply = 0
let phase = vector(32) * 0 + 1
op
let supply = v(vdd)
setplot const

* each cell with the next one tracking beside it, cell 0 after cell 31
let cell = 0
foreach hold @HOLD_NODES@
  let next = cell + 1
  if next = 32
    let next = 0
  end
  alter vs$&cell dc = $&supply
  alter vsb$&cell dc = 0
  alter vs$&next dc = $&supply
  alter vsb$&next dc = 0
  ac lin 1 100meg 100meg
  let phase[$&cell] = ph(v($hold))
  setplot const
  alter vs$&cell dc = 0
  alter vsb$&cell dc = $&supply
  alter vs$&next dc = 0
  alter vsb$&next dc = $&supply
  let cell = cell + 1
end

* A phase that was never written stays at +1 rad, which the script rejects.
let k = 0
while k < 32
  let f = phase[k]
  echo "phase_cell$&k = $&f"
  let k = k + 1
end
.endc
.end
