cmp42_level: wa_cmp42_1 C and COUT high levels 2 ns after every single-input edge that raises them, at max_capacitance

* cload is max_capacitance of C and COUT in cells/catalog.toml, and the two must agree (tests/test_benches.py)
.param cload=10f load_factor=1

* levels are read tread after the start of the edge
.param tedge=50p tstep=0.5n tread=2n
* input bits before (b) and after (e) the edge
.param b0=0 b1=0 b2=0 b3=0 b4=0 e0=0 e1=0 e2=0 e3=0 e4=0
.csparam supply={vdd}
.csparam tstep={tstep}
.csparam tread={tread}

Vdd vdd 0 {vdd}

* P1, P3 and CIN high at vdd - 0.55 from ideal sources, as the logic check drives them
Vp0 p0 0 pwl(0 {b0*vdd} {tstep} {b0*vdd} {tstep+tedge} {e0*vdd})
Vp1 p1 0 pwl(0 {b1*(vdd-0.55)} {tstep} {b1*(vdd-0.55)} {tstep+tedge} {e1*(vdd-0.55)})
Vp2 p2 0 pwl(0 {b2*vdd} {tstep} {b2*vdd} {tstep+tedge} {e2*vdd})
Vp3 p3 0 pwl(0 {b3*(vdd-0.55)} {tstep} {b3*(vdd-0.55)} {tstep+tedge} {e3*(vdd-0.55)})
Vcin cin 0 pwl(0 {b4*(vdd-0.55)} {tstep} {b4*(vdd-0.55)} {tstep+tedge} {e4*(vdd-0.55)})

Xdut p0 p1 p2 p3 cin sum carry cout vdd 0 wa_cmp42_1
Csum sum 0 5f
Ccarry carry 0 {cload*load_factor}
Ccout cout 0 {cload*load_factor}

.control
let floor_level = supply - 0.5
let read_at = tstep + tread
let run_end = read_at + 0.1n
let c_level = 0
let cout_level = 0
let c_cases = 0
let cout_cases = 0
let c_worst = -1
let cout_worst = -1

* every input state, then every input that steps from it
let code = 0
while code lt 32
  let k = 0
  while k lt 5
    let after = code + (1 - 2*(floor(code/2^k) - 2*floor(code/2^(k + 1))))*2^k
    let before_bits = vector(5)
    let after_bits = vector(5)
    let j = 0
    while j lt 5
      let before_bits[j] = floor(code/2^j) - 2*floor(code/2^(j + 1))
      let after_bits[j] = floor(after/2^j) - 2*floor(after/2^(j + 1))
      let j = j + 1
    end

    * expected outputs on both sides of the edge
    let a = before_bits
    let x = a[0] + a[1] + a[2] - 2*(a[0]*a[1] + a[1]*a[2] + a[0]*a[2]) + 4*a[0]*a[1]*a[2]
    let cout_before = a[0]*a[1] + a[1]*a[2] + a[0]*a[2] - 2*a[0]*a[1]*a[2]
    let c_before = x*a[3] + a[3]*a[4] + x*a[4] - 2*x*a[3]*a[4]
    let a = after_bits
    let x = a[0] + a[1] + a[2] - 2*(a[0]*a[1] + a[1]*a[2] + a[0]*a[2]) + 4*a[0]*a[1]*a[2]
    let cout_after = a[0]*a[1] + a[1]*a[2] + a[0]*a[2] - 2*a[0]*a[1]*a[2]
    let c_after = x*a[3] + a[3]*a[4] + x*a[4] - 2*x*a[3]*a[4]
    let c_rises = (1 - c_before)*c_after
    let cout_rises = (1 - cout_before)*cout_after

    if c_rises + cout_rises gt 0
      let v0 = before_bits[0]
      let v1 = before_bits[1]
      let v2 = before_bits[2]
      let v3 = before_bits[3]
      let v4 = before_bits[4]
      let w0 = after_bits[0]
      let w1 = after_bits[1]
      let w2 = after_bits[2]
      let w3 = after_bits[3]
      let w4 = after_bits[4]
      alterparam b0 = $&v0
      alterparam b1 = $&v1
      alterparam b2 = $&v2
      alterparam b3 = $&v3
      alterparam b4 = $&v4
      alterparam e0 = $&w0
      alterparam e1 = $&w1
      alterparam e2 = $&w2
      alterparam e3 = $&w3
      alterparam e4 = $&w4
      reset
      tran 5p $&run_end
      meas tran c_now find v(carry) at=$&read_at
      meas tran cout_now find v(cout) at=$&read_at

      if c_rises eq 1
        if (c_cases eq 0) or (c_now lt c_level)
          let c_level = c_now
          let c_worst = 10*code + k
        end
        let c_cases = c_cases + 1
      end
      if cout_rises eq 1
        if (cout_cases eq 0) or (cout_now lt cout_level)
          let cout_level = cout_now
          let cout_worst = 10*code + k
        end
        let cout_cases = cout_cases + 1
      end
      destroy all
    end
    let k = k + 1
  end
  let code = code + 1
end

* with no case run, a level stays at 0 and its margin fails
let c_margin = c_level - floor_level
let cout_margin = cout_level - floor_level
echo "worst cases as 10 x state + stepped input, state bits P0 P1 P2 P3 CIN from bit 0"
print c_level c_margin c_worst c_cases cout_level cout_margin cout_worst cout_cases
.endc
