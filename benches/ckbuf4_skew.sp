ckbuf4_skew: wa_ckbuf_4 rise and fall delays into four kit flip-flop clock pins

.param tedge=80p tperiod=4n
.csparam half={vdd/2}

Vdd vdd 0 {vdd}
Vclock a 0 pulse(0 {vdd} 1n {tedge} {tedge} {tperiod/2-tedge} {tperiod})

Xdut a clk vdd 0 wa_ckbuf_4
Xflop0 q0 clk 0 vdd vdd 0 sg13g2_dfrbpq_1
Xflop1 q1 clk 0 vdd vdd 0 sg13g2_dfrbpq_1
Xflop2 q2 clk 0 vdd vdd 0 sg13g2_dfrbpq_1
Xflop3 q3 clk 0 vdd vdd 0 sg13g2_dfrbpq_1

.control
tran 1p 10n
meas tran rise trig v(a) val=$&half rise=2 targ v(clk) val=$&half rise=2
meas tran fall trig v(a) val=$&half fall=2 targ v(clk) val=$&half fall=2
let rise_ps = rise*1e12
let fall_ps = fall*1e12
let mismatch = abs(rise - fall)/((rise + fall)/2)
print rise_ps fall_ps mismatch
.endc
