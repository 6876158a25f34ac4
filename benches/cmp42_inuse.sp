cmp42_inuse: wa_cmp42_1 with P1, P3 and CIN each fed through one 0.74 um NMOS pass device, their capacitance, leakage and switching energy as in use

* the centre of the Liberty grid of C and COUT; the ramp spans the 10 % to 50 % slew of wa_sg13g2_nfs
.param slew_ns=0.3294 load_pf=0.007
.param ramp={slew_ns*1n/0.4}
.param tfall=0.1n trise=10n tend=20n never=1
* start levels of P0, P1, P2, P3 and CIN, the edge time of P1, P3 and CIN, and the loads of C and COUT
.param l0=0 l1=0 l2=0 l3=0 l4=0 t1=1 t3=1 t4=1 load_c=0 load_cout=0
.csparam tfall={tfall}
.csparam trise={trise}
.csparam tend={tend}
.csparam never={never}
.csparam vsup={vdd}
.csparam cload={load_pf*1p}
.csparam slew_ns={slew_ns}
.csparam load_pf={load_pf}

* the drivers and the pass devices' gates have supplies of their own, so only the cell's draw is counted
Vdd vdd 0 {vdd}
Vgate gate 0 {vdd}
Vp0 p0 0 {l0*vdd}
Vp2 p2 0 {l2*vdd}
Vp1 p1s 0 pwl(0 {l1*vdd} {t1} {l1*vdd} {t1+ramp} {(1-l1)*vdd} {t1+trise-tfall} {(1-l1)*vdd} {t1+trise-tfall+ramp} {l1*vdd})
Vp3 p3s 0 pwl(0 {l3*vdd} {t3} {l3*vdd} {t3+ramp} {(1-l3)*vdd} {t3+trise-tfall} {(1-l3)*vdd} {t3+trise-tfall+ramp} {l3*vdd})
Vcin cins 0 pwl(0 {l4*vdd} {t4} {l4*vdd} {t4+ramp} {(1-l4)*vdd} {t4+trise-tfall} {(1-l4)*vdd} {t4+trise-tfall+ramp} {l4*vdd})

* nfs drive, with a probe for the charge that enters each pin
Xpass1 p1s gate p1d 0 sg13_lv_nmos w=0.74u l=0.13u
Xpass3 p3s gate p3d 0 sg13_lv_nmos w=0.74u l=0.13u
Xpassc cins gate cind 0 sg13_lv_nmos w=0.74u l=0.13u
Vprobe1 p1d p1 0
Vprobe3 p3d p3 0
Vprobec cind cin 0

* S is left open and only the arc's own output is loaded, as in the characterisation
Xdut p0 p1 p2 p3 cin s c cout vdd 0 wa_cmp42_1
Cc c 0 {load_c*1p + 1e-21}
Ccout cout 0 {load_cout*1p + 1e-21}

* trapezoidal integration rings by microamps in the supply current once the steps grow, so gear is used
.option method=gear

.control
* arcs P1 to COUT, P3 to C and CIN to C, each positive unate, over every side state that lets it through;
* each edge keeps its largest energy over the side states, as the Liberty keeps the slowest state's
let rise_fj = vector(3)*0 - 1e3
let fall_fj = vector(3)*0 - 1e3
let cap_rise_ff = vector(3)*0
let cap_fall_ff = vector(3)*0
let runs = vector(3)*0
let arc = 0
while arc lt 3
  let code = 0
  while code lt 16
    * the four other inputs from the bits of code, in the order P0, P1, P2, P3, CIN without the pin
    let levels = vector(5)*0
    let pin = 1 + 2*arc - (arc eq 2)
    let j = 0
    let bit = 0
    while j lt 5
      if j ne pin
        let levels[j] = floor(code/2^bit) - 2*floor(code/2^(bit + 1))
        let bit = bit + 1
      end
      let j = j + 1
    end
    let levels[pin] = 1
    let x = levels[0] + levels[1] + levels[2] - 2*(levels[0]*levels[1] + levels[1]*levels[2] + levels[0]*levels[2]) + 4*levels[0]*levels[1]*levels[2]
    if arc eq 0
      let through = levels[0] ne levels[2]
    end
    if arc eq 1
      let through = x ne levels[4]
    end
    if arc eq 2
      let through = x ne levels[3]
    end
    if through
      let v0 = levels[0]
      let v1 = levels[1]
      let v2 = levels[2]
      let v3 = levels[3]
      let v4 = levels[4]
      let e1 = never
      let e3 = never
      let e4 = never
      let lc = load_pf
      let lco = 0
      if arc eq 0
        let e1 = tfall
        let lc = 0
        let lco = load_pf
      end
      if arc eq 1
        let e3 = tfall
      end
      if arc eq 2
        let e4 = tfall
      end
      alterparam l0 = $&v0
      alterparam l1 = $&v1
      alterparam l2 = $&v2
      alterparam l3 = $&v3
      alterparam l4 = $&v4
      alterparam t1 = $&e1
      alterparam t3 = $&e3
      alterparam t4 = $&e4
      alterparam load_c = $&lc
      alterparam load_cout = $&lco
      reset
      tran 1p $&tend 0 10p

      if arc eq 0
        let charge = integ(i(vprobe1))
        let vpin = v(p1)
        let vout = v(cout)
      end
      if arc eq 1
        let charge = integ(i(vprobe3))
        let vpin = v(p3)
        let vout = v(c)
      end
      if arc eq 2
        let charge = integ(i(vprobec))
        let vpin = v(cin)
        let vout = v(c)
      end
      let supply = integ(-i(vdd))
      let last = length(time) - 1
      meas tran q_fell find charge at=$&trise
      meas tran pin_fell find vpin at=$&trise
      meas tran s_fell find supply at=$&trise
      meas tran i_low find i(vdd) at=$&trise
      meas tran out_fell find vout at=$&trise

      * the pin starts at VDD behind its keeper, from the operating point
      let i_high = -i(vdd)[0]
      let i_end = -i(vdd)[last]
      let i_low = -i_low
      let fell = abs(q_fell)/abs(vpin[0] - pin_fell)*1e15
      let rose = abs(charge[last] - q_fell)/abs(vpin[last] - pin_fell)*1e15

      * supply energy of each edge less the mean of the static draw before and after it, and on the rise the load's charge
      let now_fall = (vsup*s_fell - (i_high + i_low)/2*vsup*trise)*1e15
      let now_rise = (vsup*(supply[last] - s_fell) - (i_low + i_end)/2*vsup*(tend - trise) - cload*vsup*(vout[last] - out_fell))*1e15
      if (time[last] lt 0.999*tend) or (vpin[last] lt 0.5*vsup) or (vout[last] lt 0.5*vsup)
        let now_rise = 1e6
        let now_fall = 1e6
      end
      echo "arc $&arc state $&v0$&v1$&v2$&v3$&v4: rise $&now_rise fJ, fall $&now_fall fJ, pin $&rose and $&fell fF"
      if now_rise gt rise_fj[arc]
        let rise_fj[arc] = now_rise
      end
      if now_fall gt fall_fj[arc]
        let fall_fj[arc] = now_fall
      end
      if rose gt cap_rise_ff[arc]
        let cap_rise_ff[arc] = rose
      end
      if fell gt cap_fall_ff[arc]
        let cap_fall_ff[arc] = fell
      end
      let runs[arc] = runs[arc] + 1
      destroy all
    end
    let code = code + 1
  end
  let arc = arc + 1
end

* leakage in every state with P1, P3 or CIN high, each held at VDD by its keeper behind the pass device
alterparam t1 = $&never
alterparam t3 = $&never
alterparam t4 = $&never
let code = 0
while code lt 32
  let b0 = floor(code/16) - 2*floor(code/32)
  let b1 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/2) - 2*floor(code/4)
  let b4 = code - 2*floor(code/2)
  if b1 + b3 + b4 gt 0
    alterparam l0 = $&b0
    alterparam l1 = $&b1
    alterparam l2 = $&b2
    alterparam l3 = $&b3
    alterparam l4 = $&b4
    reset
    op
    let leak_pw = -i(vdd)*vsup*1e12
    * a high pin left under the supply would read the restorer's crowbar current, not leakage
    let short = b1*(v(p1) lt vsup - 0.01) + b3*(v(p3) lt vsup - 0.01) + b4*(v(cin) lt vsup - 0.01)
    if short gt 0
      let leak_pw = 1e9
    end
    echo "leakage_pw_$&b0$&b1$&b2$&b3$&b4 = $&leak_pw"
    destroy all
  end
  let code = code + 1
end

let p1_energy_fj = rise_fj[0] + fall_fj[0]
let p3_energy_fj = rise_fj[1] + fall_fj[1]
let cin_energy_fj = rise_fj[2] + fall_fj[2]
let p1_capacitance_rise_ff = cap_rise_ff[0]
let p1_capacitance_fall_ff = cap_fall_ff[0]
let p3_capacitance_rise_ff = cap_rise_ff[1]
let p3_capacitance_fall_ff = cap_fall_ff[1]
let cin_capacitance_rise_ff = cap_rise_ff[2]
let cin_capacitance_fall_ff = cap_fall_ff[2]
let p1_capacitance_ff = (cap_rise_ff[0] + cap_fall_ff[0])/2
let p3_capacitance_ff = (cap_rise_ff[1] + cap_fall_ff[1])/2
let cin_capacitance_ff = (cap_rise_ff[2] + cap_fall_ff[2])/2
let p1_slew_ns = slew_ns
let p3_slew_ns = slew_ns
let cin_slew_ns = slew_ns
let p1_load_pf = load_pf
let p3_load_pf = load_pf
let cin_load_pf = load_pf
echo "side states run: $&runs"
print p1_slew_ns p1_load_pf p1_capacitance_ff p1_capacitance_rise_ff p1_capacitance_fall_ff p1_energy_fj
print p3_slew_ns p3_load_pf p3_capacitance_ff p3_capacitance_rise_ff p3_capacitance_fall_ff p3_energy_fj
print cin_slew_ns cin_load_pf cin_capacitance_ff cin_capacitance_rise_ff cin_capacitance_fall_ff cin_energy_fj
.endc
