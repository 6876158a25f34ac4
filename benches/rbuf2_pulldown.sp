rbuf2_pulldown: wa_rbuf_2 with A held high by its keeper, pulled low through two series pass devices

.param tedge=50p tup=10n tdown=1u tend=1.02u
.csparam tdown={tdown}
.csparam tend={tend}
.csparam half={vdd/2}
.csparam tsave={tdown-1n}

Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Vsource s 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tdown} {vdd} {tdown+tedge} 0)

* two series pass devices, as a carry output pulls down in the block
Xpass2 s vdrive m 0 sg13_lv_nmos w=0.74u l=0.13u
Xpass1 m vdrive a 0 sg13_lv_nmos w=0.74u l=0.13u
Cwire a 0 2f

Xdut a x vdd 0 wa_rbuf_2
Cload x 0 5f

.option method=gear

.control
tran 10p $&tend $&tsave
meas tran held find v(a) at=$&tdown
meas tran fall_s trig v(s) val=$&half fall=1 targ v(x) val=$&half fall=1
let delay_ns = fall_s*1e9
print held delay_ns
.endc
