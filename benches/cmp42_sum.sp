cmp42_sum: wa_cmp42_1 over all 32 input cases, P1 P3 CIN through NMOS pass devices

.param tcase=10n tedge=50p tread=9n trise=2n
.csparam tcase={tcase}
.csparam tread={tread}
.csparam trise={trise}
.csparam supply={vdd}

Vdd vdd 0 {vdd}

* gray code, one input changes per case
Vp0 p0 0 pulse(0 {vdd} {tcase} {tedge} {tedge} {2*tcase-tedge} {4*tcase})
Vp1 p1s 0 pulse(0 {vdd} {2*tcase} {tedge} {tedge} {4*tcase-tedge} {8*tcase})
Vp2 p2 0 pulse(0 {vdd} {4*tcase} {tedge} {tedge} {8*tcase-tedge} {16*tcase})
Vp3 p3s 0 pulse(0 {vdd} {8*tcase} {tedge} {tedge} {16*tcase-tedge} {32*tcase})
Vcin cins 0 pulse(0 {vdd} {16*tcase} {tedge} {tedge} {32*tcase-tedge} {64*tcase})

* nfs drive
Xpass1 p1s vdd p1 0 sg13_lv_nmos w=0.74u l=0.13u
Xpass3 p3s vdd p3 0 sg13_lv_nmos w=0.74u l=0.13u
Xpassc cins vdd cin 0 sg13_lv_nmos w=0.74u l=0.13u

Xdut p0 p1 p2 p3 cin sum carry cout vdd 0 wa_cmp42_1
Csum sum 0 5f
Ccarry carry 0 5f
Ccout cout 0 5f

.control
let tstop = 32*tcase
tran 10p $&tstop
linearize v(p0) v(p1s) v(p2) v(p3s) v(cins) v(sum) v(carry) v(cout)
let step = time[1] - time[0]
let samples = length(time)

let cases_wrong = 0
let c_high_2ns = supply
let cout_high_2ns = supply
let seen = vector(32)*0
let c_before = 0
let cout_before = 0
let n = 0
while n lt 32
  let start = n*tcase
  let at = floor((start + tread)/step + 0.5)

  * applied inputs
  let level = v(p0)[at]
  let a0 = level gt 0.5*supply
  let level = v(p1s)[at]
  let a1 = level gt 0.5*supply
  let level = v(p2)[at]
  let a2 = level gt 0.5*supply
  let level = v(p3s)[at]
  let a3 = level gt 0.5*supply
  let level = v(cins)[at]
  let a4 = level gt 0.5*supply
  let ones = a0 + a1 + a2 + a3 + a4
  let code = a0 + 2*a1 + 4*a2 + 8*a3 + 16*a4
  let seen[code] = 1

  * outputs
  let level = v(sum)[at]
  let s_high = level gt 0.9*supply
  let s_low = level lt 0.1*supply
  let level = v(carry)[at]
  let c_high = level gt supply - 0.5
  let c_low = level lt 0.1*supply
  let level = v(cout)[at]
  let cout_high = level gt supply - 0.5
  let cout_low = level lt 0.1*supply

  * a case counts as right only when it was simulated, every output is decided and the weights add up
  let decided = (s_high + s_low)*(c_high + c_low)*(cout_high + cout_low)
  let weight = s_high + 2*(c_high + cout_high)
  let right = (at lt samples)*decided*(weight eq ones)
  let cases_wrong = cases_wrong + 1 - right
  if right eq 0
    echo "case $&n wrong: inputs $&a0 $&a1 $&a2 $&a3 $&a4, S C COUT read high $&s_high $&c_high $&cout_high, decided $&decided"
  end

  * rising nfs outputs, 2 ns after the edge
  let x = a0 + a1 + a2 - 2*(a0*a1 + a1*a2 + a0*a2) + 4*a0*a1*a2
  let c_expected = x*a3 + a3*a4 + x*a4 - 2*x*a3*a4
  let cout_expected = a0*a1 + a1*a2 + a0*a2 - 2*a0*a1*a2
  let early = floor((start + trise)/step + 0.5)
  if c_expected*(1 - c_before) eq 1
    let level = v(carry)[early]
    if level lt c_high_2ns
      let c_high_2ns = level
    end
  end
  if cout_expected*(1 - cout_before) eq 1
    let level = v(cout)[early]
    if level lt cout_high_2ns
      let cout_high_2ns = level
    end
  end
  let c_before = c_expected
  let cout_before = cout_expected
  let n = n + 1
end

* a case that was never applied is wrong as well
let cases_wrong = cases_wrong + 32 - mean(seen)*length(seen)
print cases_wrong c_high_2ns cout_high_2ns
.endc
