cmp42_static: wa_cmp42_1 supply current after an NFS input rises, over its leakage with the input held at VDD, and how far the input stays under the supply

.param tedge=50p tother=10n tstep=100n tread=1.1u
.param high_p0=0 high_p2=0 at_p1=1 at_p3=1 at_cin=1
.csparam tother={tother}
.csparam tstep={tstep}
.csparam tread={tread}

* each cell has its own supply, so the pass devices and drivers are not counted
Vnfs vdd_nfs 0 {vdd}
Videal vdd_ideal 0 {vdd}
Vdrive vdrive 0 {vdd}

Vp0 p0 0 {high_p0*vdd}
Vp2 p2 0 {high_p2*vdd}
Vp1 p1s 0 pwl(0 0 {at_p1} 0 {at_p1+tedge} {vdd})
Vp3 p3s 0 pwl(0 0 {at_p3} 0 {at_p3+tedge} {vdd})
Vcin cins 0 pwl(0 0 {at_cin} 0 {at_cin+tedge} {vdd})

* nfs drive
Xpass1 p1s vdrive p1 0 sg13_lv_nmos w=0.74u l=0.13u
Xpass3 p3s vdrive p3 0 sg13_lv_nmos w=0.74u l=0.13u
Xpassc cins vdrive cin 0 sg13_lv_nmos w=0.74u l=0.13u

Xnfs p0 p1 p2 p3 cin sum_nfs carry_nfs cout_nfs vdd_nfs 0 wa_cmp42_1
Xideal p0 p1s p2 p3s cins sum_ideal carry_ideal cout_ideal vdd_ideal 0 wa_cmp42_1

* trapezoidal integration rings by microamps in the supply current once the steps grow, so gear is used
.option method=gear

.control
let ratio = 0
let gap = 0
let idd_nfs = 0
let idd_ideal = 0
let never = 1

* input under test, then the other two nfs inputs, then P0 and P2
let under = 0
while under lt 3
  let others = 0
  while others lt 4
    let pair = 0
    while pair lt 4
      let rise = vector(3)*0 + never
      let rise[under] = tstep
      let k = 0
      let bit = 1
      while k lt 3
        if k ne under
          if floor(others/bit) - 2*floor(others/(2*bit)) eq 1
            let rise[k] = tother
          end
          let bit = 2*bit
        end
        let k = k + 1
      end
      let t1 = rise[0]
      let t3 = rise[1]
      let tc = rise[2]
      let h0 = pair - 2*floor(pair/2)
      let h2 = floor(pair/2)
      alterparam at_p1 = $&t1
      alterparam at_p3 = $&t3
      alterparam at_cin = $&tc
      alterparam high_p0 = $&h0
      alterparam high_p2 = $&h2
      reset
      tran 1n $&tread

      let last = length(time) - 1
      let now_nfs = -i(vnfs)[last]
      let now_ideal = -i(videal)[last]

      * the keepers must bring every nfs input that rose back to the supply
      let gaps = vector(3)*0
      let gaps[0] = v(vdd_nfs)[last] - v(p1)[last]
      let gaps[1] = v(vdd_nfs)[last] - v(p3)[last]
      let gaps[2] = v(vdd_nfs)[last] - v(cin)[last]
      let now_gap = 0
      let k = 0
      while k lt 3
        if (rise[k] lt never)*(gaps[k] gt now_gap)
          let now_gap = gaps[k]
        end
        let k = k + 1
      end

      * a short run or a leakage that is not positive fails the state
      let reached = time[last]
      if (reached ge 0.999*tread)*(now_ideal gt 0)
        let now_ratio = now_nfs/now_ideal
      else
        let now_ratio = 1e3
        let now_gap = 1e3
      end
      if now_gap gt gap
        let gap = now_gap
      end
      if now_ratio gt ratio
        let ratio = now_ratio
        let idd_nfs = now_nfs
        let idd_ideal = now_ideal
      end
      echo "state P0 $&h0 P2 $&h2 rise P1 $&t1 P3 $&t3 CIN $&tc: $&now_nfs A over $&now_ideal A, $&now_gap V under the supply"
      destroy all
      let pair = pair + 1
    end
    let others = others + 1
  end
  let under = under + 1
end

print ratio idd_nfs idd_ideal gap
.endc
