* prop block bench
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn bias
xdac vdd 0 vbp vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dout iprop_ref dac
vdsense dout vring 0
xring vring 0 hold holdb ph0 ph1 ph2 ph3 ph4 ph5 ring_core
xout vdd 0 ph0 ph3 clk_out clk_vco outbuf
cout clk_out 0 200f
cvco clk_vco 0 15f
xprop vdd 0 up upb dn dnb iprop_ref sel0 sel1 sel2 pout prop
vpsense pout vring 0

* hold released after 3 ns
vhold holdd 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
vholdb holdbd 0 pwl(0 0 3n 0 3.05n {vdd})
rhold holdd hold 100
rholdb holdbd holdb 100

* lone 1 ns pump pulses, up then dn, at each prop_sel
vup upd 0 pwl(0 0 82n 0 82.05n {vdd} 83n {vdd} 83.05n 0 102n 0 102.05n {vdd} 103n {vdd} 103.05n 0 202n 0 202.05n {vdd} 203n {vdd} 203.05n 0 222n 0 222.05n {vdd} 223n {vdd} 223.05n 0 322n 0 322.05n {vdd} 323n {vdd} 323.05n 0 342n 0 342.05n {vdd} 343n {vdd} 343.05n 0)
vupb upbd 0 pwl(0 {vdd} 82n {vdd} 82.05n 0 83n 0 83.05n {vdd} 102n {vdd} 102.05n 0 103n 0 103.05n {vdd} 202n {vdd} 202.05n 0 203n 0 203.05n {vdd} 222n {vdd} 222.05n 0 223n 0 223.05n {vdd} 322n {vdd} 322.05n 0 323n 0 323.05n {vdd} 342n {vdd} 342.05n 0 343n 0 343.05n {vdd})
vdn dnd 0 pwl(0 0 122n 0 122.05n {vdd} 123n {vdd} 123.05n 0 142n 0 142.05n {vdd} 143n {vdd} 143.05n 0 242n 0 242.05n {vdd} 243n {vdd} 243.05n 0 262n 0 262.05n {vdd} 263n {vdd} 263.05n 0 362n 0 362.05n {vdd} 363n {vdd} 363.05n 0 382n 0 382.05n {vdd} 383n {vdd} 383.05n 0)
vdnb dnbd 0 pwl(0 {vdd} 122n {vdd} 122.05n 0 123n 0 123.05n {vdd} 142n {vdd} 142.05n 0 143n 0 143.05n {vdd} 242n {vdd} 242.05n 0 243n 0 243.05n {vdd} 262n {vdd} 262.05n 0 263n 0 263.05n {vdd} 362n {vdd} 362.05n 0 363n 0 363.05n {vdd} 382n {vdd} 382.05n 0 383n 0 383.05n {vdd})
rup upd up 100
rupb upbd upb 100
rdn dnd dn 100
rdnb dnbd dnb 100
vsel0 sel0 0 pwl(0 0 159.95n 0 160n {vdd} 279.95n {vdd} 280n {vdd})
vsel1 sel1 0 pwl(0 0 159.95n 0 160n {vdd} 279.95n {vdd} 280n {vdd})
vsel2 sel2 0 pwl(0 0 159.95n 0 160n 0 279.95n 0 280n {vdd})
.options method=trap

.control
tran 33p 400n 0 33p
meas tran idle0 avg i(vpsense) from=70n to=80n
meas tran up0 avg i(vpsense) from=80n to=120n
meas tran dn0 avg i(vpsense) from=120n to=160n
meas tran dac0 avg i(vdsense) from=70n to=80n
meas tran idle3 avg i(vpsense) from=190n to=200n
meas tran up3 avg i(vpsense) from=200n to=240n
meas tran dn3 avg i(vpsense) from=240n to=280n
meas tran dac3 avg i(vdsense) from=190n to=200n
meas tran idle7 avg i(vpsense) from=310n to=320n
meas tran up7 avg i(vpsense) from=320n to=360n
meas tran dn7 avg i(vpsense) from=360n to=400n
meas tran dac7 avg i(vdsense) from=310n to=320n
let iup0 = (up0 - idle0) * 20
let idn0 = (idle0 - dn0) * 20
let prop_alpha_sel0 = (iup0 + idn0) / 2 / dac0
let mis0 = 200 * abs(iup0 - idn0) / (iup0 + idn0)
let iup3 = (up3 - idle3) * 20
let idn3 = (idle3 - dn3) * 20
let prop_alpha_sel3 = (iup3 + idn3) / 2 / dac3
let mis3 = 200 * abs(iup3 - idn3) / (iup3 + idn3)
let iup7 = (up7 - idle7) * 20
let idn7 = (idle7 - dn7) * 20
let prop_alpha_sel7 = (iup7 + idn7) / 2 / dac7
let mis7 = 200 * abs(iup7 - idn7) / (iup7 + idn7)
let prop_updn_mismatch_pct = mis0
if mis3 > prop_updn_mismatch_pct
  let prop_updn_mismatch_pct = mis3
end
if mis7 > prop_updn_mismatch_pct
  let prop_updn_mismatch_pct = mis7
end
let prop_ip_ua = 1e6 * (iup3 + idn3) / 2
print prop_alpha_sel0 prop_alpha_sel3 prop_alpha_sel7 prop_updn_mismatch_pct prop_ip_ua
.endc
.end
