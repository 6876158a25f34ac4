encoder_table1: wa_boothenc_1 over the eight rows of Table I, in the order of tests/cases/encoder_table1.txt

* the rows, as Y2IM1 Y2I Y2IP1 and ZERO PX MX P2X M2X; tests/test_benches.py checks them against the case file
.param tcase=5n tedge=50p tread=4.5n
.csparam tcase={tcase}
.csparam tread={tread}
.csparam supply={vdd}

Vdd vdd 0 {vdd}

* each input follows the rows 0 to 7 of the case file, one row every tcase
Va ym1 0 pwl(0 0 4.95n 0 5n 0 9.95n 0 10n 0 14.95n 0 15n 0 19.95n 0 20n {vdd} 24.95n {vdd} 25n {vdd} 29.95n {vdd} 30n {vdd} 34.95n {vdd} 35n {vdd} 40n {vdd})
Vb yi 0 pwl(0 0 4.95n 0 5n 0 9.95n 0 10n {vdd} 14.95n {vdd} 15n {vdd} 19.95n {vdd} 20n 0 24.95n 0 25n 0 29.95n 0 30n {vdd} 34.95n {vdd} 35n {vdd} 40n {vdd})
Vc yp1 0 pwl(0 0 4.95n 0 5n {vdd} 9.95n {vdd} 10n 0 14.95n 0 15n {vdd} 19.95n {vdd} 20n 0 24.95n 0 25n {vdd} 29.95n {vdd} 30n 0 34.95n 0 35n {vdd} 40n {vdd})

Xdut ym1 yi yp1 zero px mx p2x m2x vdd 0 wa_boothenc_1
Czero zero 0 5f
Cpx px 0 5f
Cmx mx 0 5f
Cp2x p2x 0 5f
Cm2x m2x 0 5f

.control
tran 10p 40n
linearize v(ym1) v(yi) v(yp1) v(zero) v(px) v(mx) v(p2x) v(m2x)
let step = time[1] - time[0]
let samples = length(time)

* expected controls of each row, ZERO PX MX P2X M2X
let want = vector(40)*0
let want[0] = 1
let want[9] = 1
let want[11] = 1
let want[17] = 1
let want[21] = 1
let want[27] = 1
let want[33] = 1
let want[35] = 1

let rows_wrong = 0
let row = 0
while row lt 8
  let at = floor((row*tcase + tread)/step + 0.5)
  let wrong = 1 - (at lt samples)
  let out = 0
  while out lt 5
    if out eq 0
      let level = v(zero)[at]
    end
    if out eq 1
      let level = v(px)[at]
    end
    if out eq 2
      let level = v(mx)[at]
    end
    if out eq 3
      let level = v(p2x)[at]
    end
    if out eq 4
      let level = v(m2x)[at]
    end
    let high = level gt 0.9*supply
    let low = level lt 0.1*supply
    let expected = want[5*row + out]
    * a control counts as right only when it is decided and equals the coding
    let right = expected*high + (1 - expected)*low
    if right eq 0
      let wrong = 1
      echo "row $&row control $&out wrong: expected $&expected, read $&level V"
    end
    let out = out + 1
  end
  let rows_wrong = rows_wrong + (wrong gt 0)
  let row = row + 1
end
print rows_wrong
.endc
