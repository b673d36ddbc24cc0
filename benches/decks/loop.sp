* fostile closed loop
.include $header
.include $netlist
.include $root/spice/divider.sp
.include $root/spice/fostile.sp
.include $ctrl
.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5

vdd vdd 0 {vdd}
vss vss 0 0
$config
vrst rst_n 0 pwl($rst_pwl)
ven en_cfg 0 pwl($en_pwl)
vsrc ref_src 0 pwl($ref_edges)
rsrc ref_src ref_in 50
ven_clk clk_en_src 0 {vdd}
ren_clk clk_en_src clk_en 1k

xtop vdd vss ref_in clk_out clk_en clk_ref early up dn
+ band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 band_t7
+ band_t8 band_t9 band_t10 band_t11 band_t12 band_t13 band_t14
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ prop_sel0 prop_sel1 prop_sel2 n0 n1 n2 n3 pfd_en hold holdb fostile
cload clk_out vss 200f
$ctrl_instance
$preset

* divider and output buffer state at the dc point
$state

.control
set wr_singlescale
set wr_vecnames
* keep the analog truncation tolerance, which the controller's a devices would lower to 1
set xtrtol=7
tran $step $stop 0 $step
wrdata waves.txt v(clk_ref) v(xtop.div) v(clk_out) i(vdd) v(xtop.vring) v(hold) v(early) v(acquire) v(up) v(dn) v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(word6) v(word7) v(word8) v(word9)
.endc
.end
