rbuf2_static: wa_rbuf_2 supply current 1 us after A rises through a pass device, over its leakage with A at VDD, and how far A stays under the supply

.param tedge=50p tstep=10n tread=1.01u
.csparam tread={tread}

* each cell has its own supply, so the pass device and its driver are not counted
Vnfs vdd_nfs 0 {vdd}
Videal vdd_ideal 0 {vdd}
Vdrive vdrive 0 {vdd}
Vstep as 0 pwl(0 0 {tstep} 0 {tstep+tedge} {vdd})

* nfs drive
Xpass as vdrive a 0 sg13_lv_nmos w=0.74u l=0.13u
Cwire a 0 2f

Xnfs a x_nfs vdd_nfs 0 wa_rbuf_2
Xideal as x_ideal vdd_ideal 0 wa_rbuf_2
Cnfs x_nfs 0 5f
Cideal x_ideal 0 5f

* trapezoidal integration rings by microamps in the supply current once the steps grow, so gear is used
.option method=gear

.control
tran 1n $&tread
let last = length(time) - 1
let idd_nfs = -i(vnfs)[last]
let idd_ideal = -i(videal)[last]
let level = v(a)[last]
let gap = v(vdd_nfs)[last] - level

* a short run or a leakage that is not positive fails
if (time[last] ge 0.999*tread)*(idd_ideal gt 0)
  let ratio = idd_nfs/idd_ideal
else
  let ratio = 1e3
  let gap = 1e3
end
print ratio idd_nfs idd_ideal level gap
.endc
