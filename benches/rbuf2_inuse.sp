rbuf2_inuse: wa_rbuf_2 with A fed through one 0.74 um NMOS pass device, its capacitance, leakage and switching energy as in use

* the centre of wa_rbuf_2's Liberty grid; the ramp spans the 10 % to 50 % slew of wa_sg13g2_nfs
.param slew_ns=0.3294 load_pf=0.1296
.param ramp={slew_ns*1n/0.4}
.param tfall=0.1n trise=10n tend=20n
.csparam tfall={tfall}
.csparam trise={trise}
.csparam tend={tend}
.csparam vsup={vdd}
.csparam cload={load_pf*1p}
.csparam slew_ns={slew_ns}
.csparam load_pf={load_pf}

* the driver and the pass device's gate have supplies of their own, so only the cell's draw is counted
Vdd vdd 0 {vdd}
Vgate gate 0 {vdd}
Vsource s 0 pwl(0 {vdd} {tfall} {vdd} {tfall+ramp} 0 {trise} 0 {trise+ramp} {vdd})

* nfs drive, with a probe for the charge that enters A
Xpass s gate drive 0 sg13_lv_nmos w=0.74u l=0.13u
Vprobe drive a 0

Xdut a x vdd 0 wa_rbuf_2
Cload x 0 {load_pf*1p}

* trapezoidal integration rings by microamps in the supply current once the steps grow, so gear is used
.option method=gear

.control
tran 1p $&tend 0 10p

let charge = integ(i(vprobe))
let supply = integ(-i(vdd))
let last = length(time) - 1
meas tran q_fell find charge at=$&trise
meas tran a_fell find v(a) at=$&trise
meas tran s_fell find supply at=$&trise
meas tran i_low find i(vdd) at=$&trise
meas tran x_fell find v(x) at=$&trise

* A starts at VDD behind the keeper, from the operating point
let a_start = v(a)[0]
let x_start = v(x)[0]
let i_high = -i(vdd)[0]
let i_end = -i(vdd)[last]
let i_low = -i_low

let capacitance_fall_ff = abs(q_fell)/abs(a_start - a_fell)*1e15
let capacitance_rise_ff = abs(charge[last] - q_fell)/abs(v(a)[last] - a_fell)*1e15
let capacitance_ff = (capacitance_rise_ff + capacitance_fall_ff)/2
let leakage_pw_1 = i_end*vsup*1e12

* supply energy of each edge less the mean of the static draw before and after it, and on the rise the load's charge
let fall_fj = (vsup*s_fell - (i_high + i_low)/2*vsup*trise)*1e15
let rise_fj = (vsup*(supply[last] - s_fell) - (i_low + i_end)/2*vsup*(tend - trise) - cload*vsup*(v(x)[last] - x_fell))*1e15
let energy_fj = rise_fj + fall_fj
let a_end = v(a)[last]
let x_end = v(x)[last]
print slew_ns load_pf capacitance_rise_ff capacitance_fall_ff capacitance_ff leakage_pw_1 rise_fj fall_fj energy_fj a_end x_end
.endc
