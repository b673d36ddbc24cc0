* fostile proportional transfer per compare
.include $header
.include $netlist
.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5

vdd vdd 0 {vdd}
vss vss 0 0
$codes
vhold hold_drive 0 pwl(0 $vdd $release $vdd $release_end 0)
vholdb holdb_drive 0 pwl(0 0 $release 0 $release_end $vdd)
rhold hold_drive hold 1k
rholdb holdb_drive holdb 1k
ven en 0 {vdd}

* reference through its buffer from 50 ohm, divider edges from the logic's 1 kohm
vsrc ref_src 0 pwl($ref_wave)
rsrc ref_src ref_in 50
vdiv div_drive 0 pwl($div_wave)
rdiv div_drive div 1k

xrefbuf vdd vss ref_in clk_ref refbuf
xpfd vdd vss clk_ref div en up upb dn dnb pfd
xbbpd vdd vss clk_ref div early late bbpd
xbias vdd vss vbp vbn bias
xdac vdd vss vbp
+ band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 band_t7
+ band_t8 band_t9 band_t10 band_t11 band_t12 band_t13 band_t14
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ vring iprop_ref dac
xprop vdd vss up upb dn dnb iprop_ref prop_sel0 prop_sel1 prop_sel2 vring prop
xring vring vss hold holdb ph0 ph1 ph2 ph3 ph4 ph5 ring_core
xout vdd vss ph0 ph3 clk_out clk_vco outbuf
cload clk_out vss 200f
cw_ref clk_ref vss 15f
cw_div div vss 12f
cw_up up vss 6f
cw_upb upb vss 6f
cw_dn dn vss 6f
cw_dnb dnb vss 6f
cw_vring vring vss 25f
cw_iprop iprop_ref vss 8f
cw_vbp vbp vss 5f
cw_ph0 ph0 vss 4f
cw_ph3 ph3 vss 4f
cw_clkvco clk_vco vss 8f
cw_early early vss 5f
cw_late late vss 2f

* output buffer state at the dc point, as in the closed deck
$state

.control
set wr_singlescale
set wr_vecnames
tran $step $stop 0 $step
wrdata transfer.txt v(clk_out) v(clk_ref) v(div) v(up) v(dn)
.endc
.end
