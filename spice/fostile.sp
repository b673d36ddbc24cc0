* fostile
.subckt fostile vdd vss ref_in clk_out clk_en clk_ref early up dn
+ band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 band_t7
+ band_t8 band_t9 band_t10 band_t11 band_t12 band_t13 band_t14
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ prop_sel0 prop_sel1 prop_sel2 n0 n1 n2 n3 pfd_en hold holdb

xrefbuf vdd vss ref_in clk_ref refbuf
xpfd vdd vss clk_ref div pfd_en up upb dn dnb pfd
xbbpd vdd vss clk_ref div early late bbpd
xbias vdd vss vbp vbn bias
xdac vdd vss vbp
+ band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 band_t7
+ band_t8 band_t9 band_t10 band_t11 band_t12 band_t13 band_t14
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ vring iprop_ref dac
xprop vdd vss up upb dn dnb iprop_ref prop_sel0 prop_sel1 prop_sel2 vring prop
xring vring vss hold holdb ph0 ph1 ph2 ph3 ph4 ph5 ring_core
xout vdd vss ph0 ph3 clk_ring clk_vco outbuf
xgate vdd vss clk_ring clk_en hold clk_out clkgate
xdiv vdd vss clk_vco n0 n1 n2 n3 div divider

* estimated wire loads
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
cw_clkring clk_ring vss 10f
cw_clken clk_en vss 5f
cw_early early vss 5f
cw_late late vss 2f
.ends fostile
