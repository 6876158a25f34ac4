nfs_chain: wa_cmp42_1 COUT and C into CIN and P3 of a second wa_cmp42_1, whose C drives a wa_rbuf_2, and S into P0 of a third

.param tcase=10n tedge=50p tread=2n
.csparam tcase={tcase}
.csparam tread={tread}
.csparam supply={vdd}

* 20 um of Metal2 on each NFS net, at the 0.169 fF/um that the PDK gives OpenROAD
* (LAYERS_RC Metal2 cap 1.69121E-04 pF/um in $PDK_ROOT/ihp-sg13g2/libs.tech/librelane/config.tcl)
.param wire_um=20 metal2_per_um=0.169f
.param cwire={wire_um*metal2_per_um}

Vdd vdd 0 {vdd}

* inputs of stage 1, one edge per case
* case  0 1 2 3 4 5 6 7 8
* P0    0 1 1 1 1 1 1 1 0
* P1    0 0 1 1 1 0 1 1 1
* P2    0 0 0 0 0 0 0 0 0
* P3    0 0 0 1 1 1 1 1 1
* CIN   0 0 0 0 1 1 1 0 0
Vp0 p0 0 pwl(0 0 {tcase} 0 {tcase+tedge} {vdd} {8*tcase} {vdd} {8*tcase+tedge} 0)
Vp1 p1s 0 pwl(0 0 {2*tcase} 0 {2*tcase+tedge} {vdd} {5*tcase} {vdd} {5*tcase+tedge} 0 {6*tcase} 0 {6*tcase+tedge} {vdd})
Vp3 p3s 0 pwl(0 0 {3*tcase} 0 {3*tcase+tedge} {vdd})
Vcin cins 0 pwl(0 0 {4*tcase} 0 {4*tcase+tedge} {vdd} {7*tcase} {vdd} {7*tcase+tedge} 0)

* nfs drive
Xpass1 p1s vdd p1 0 sg13_lv_nmos w=0.74u l=0.13u
Xpass3 p3s vdd p3 0 sg13_lv_nmos w=0.74u l=0.13u
Xpassc cins vdd cin 0 sg13_lv_nmos w=0.74u l=0.13u

Xstage1 p0 p1 0 p3 cin sum1 c1 cout1 vdd 0 wa_cmp42_1
Csum1 sum1 0 5f
Cwire_c1 c1 0 {cwire}
Cwire_cout1 cout1 0 {cwire}

* stage 2 has P0 = P1 = P2 = 0, so C = C1 & COUT1. Its C is taken because its COUT ignores P3 and CIN.
Xstage2 0 0 0 c1 cout1 sum2 c2 cout2 vdd 0 wa_cmp42_1
Csum2 sum2 0 5f
Ccout2 cout2 0 5f
Cwire_c2 c2 0 {cwire}

Xbuf c2 x vdd 0 wa_rbuf_2
Cx x 0 5f

* a second-stage compressor fed on P0 by stage 1's S, as in the block; with P2 high its COUT is S1
Xstage2s sum1 0 vdd 0 0 sum2s c2s cout2s vdd 0 wa_cmp42_1
Csum2s sum2s 0 5f
Cwire_cout2s cout2s 0 {cwire}
Ccout2s cout2s 0 5f

.control
let tstop = 9*tcase
tran 10p $&tstop
let floor_level = supply - 0.5
let half = supply/2

* stage 1, 2 ns after each input edge that raises the net
let cout1_level = supply
foreach case 2 6
  let at = $case*tcase + tread
  meas tran level find v(cout1) at=$&at
  if level lt cout1_level
    let cout1_level = level
  end
end
let c1_level = supply
foreach case 4 8
  let at = $case*tcase + tread
  meas tran level find v(c1) at=$&at
  if level lt c1_level
    let c1_level = level
  end
end

* stage 2, 2 ns after its own input crosses half VDD: C1 rises last in case 4, COUT1 in case 6
let from = 4*tcase
meas tran edge_c1 when v(c1)=$&half rise=1 td=$&from
let at = edge_c1 + tread
meas tran c2_after_c1 find v(c2) at=$&at
let from = 6*tcase
meas tran edge_cout1 when v(cout1)=$&half rise=1 td=$&from
let at = edge_cout1 + tread
meas tran c2_after_cout1 find v(c2) at=$&at
let c2_level = c2_after_c1
if c2_after_cout1 lt c2_level
  let c2_level = c2_after_cout1
end

* the whole chain, 2 ns after the stage-1 input edge (not judged)
let c2_chain_level = supply
foreach case 4 6
  let at = $case*tcase + tread
  meas tran level find v(c2) at=$&at
  if level lt c2_chain_level
    let c2_chain_level = level
  end
end

* S1 rises in cases 1, 3, 5 and 7, and COUT of the S-fed compressor follows it (not judged)
let cout2_chain_level = supply
foreach case 1 3 5 7
  let at = $case*tcase + tread
  meas tran level find v(cout2s) at=$&at
  if level lt cout2_chain_level
    let cout2_chain_level = level
  end
end

* low levels 2 ns after each stage-1 input edge that pulls the net down
let cout1_low = 0
foreach case 5 8
  let at = $case*tcase + tread
  meas tran level find v(cout1) at=$&at
  if level gt cout1_low
    let cout1_low = level
  end
end
let c1_low = 0
foreach case 7
  let at = $case*tcase + tread
  meas tran level find v(c1) at=$&at
  if level gt c1_low
    let c1_low = level
  end
end
let c2_low = 0
foreach case 5 7
  let at = $case*tcase + tread
  meas tran level find v(c2) at=$&at
  if level gt c2_low
    let c2_low = level
  end
end

* X leaves one rail for the other within 2 ns of C2 crossing half VDD
let x_rose = 1
foreach case 4 6
  let at = $case*tcase
  meas tran before find v(x) at=$&at
  meas tran edge when v(c2)=$&half rise=1 td=$&at
  let at = edge + tread
  meas tran after find v(x) at=$&at
  let x_rose = x_rose*(before lt 0.1*supply)*(after gt 0.9*supply)
end
let x_fell = 1
foreach case 5 7
  let at = $case*tcase
  meas tran before find v(x) at=$&at
  meas tran edge when v(c2)=$&half fall=1 td=$&at
  let at = edge + tread
  meas tran after find v(x) at=$&at
  let x_fell = x_fell*(before gt 0.9*supply)*(after lt 0.1*supply)
end

let cout1_margin = cout1_level - floor_level
let c1_margin = c1_level - floor_level
let c2_margin = c2_level - floor_level
let c2_chain_margin = c2_chain_level - floor_level
let cout2_chain_margin = cout2_chain_level - floor_level
print cout1_level cout1_margin c1_level c1_margin c2_level c2_margin x_rose x_fell
print c2_chain_level c2_chain_margin cout2_chain_level cout2_chain_margin cout1_low c1_low c2_low
.endc
