* detector: refbuf, pfd and bbpd on shared ref and div nets
.include $header
.include $netlist
.options method=trap reltol=1e-4 trtol=3

vdd vdd 0 {vdd}
vss vss 0 0
vdd_refbuf vdd_refbuf 0 {vdd}
vdd_pfd vdd_pfd 0 {vdd}
vdd_bbpd vdd_bbpd 0 {vdd}

* reference from a 50 ohm source
vsrc ref_src 0 pwl($ref_wave)
rsrc ref_src ref_in 50
xrefbuf vdd_refbuf vss ref_in ref refbuf

* divider output stage
vdiv div_src 0 pwl($div_wave)
xmn_divb div_b div_src vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_divb div_b div_src vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_div div div_b vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_div div div_b vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

ven en 0 $enable
xpfd vdd_pfd vss ref div en up upb dn dnb pfd
xbbpd vdd_bbpd vss ref div early late bbpd

* logic clock pin, switch gates and wires
cref ref vss 25f
cdiv div vss 12f
cup up vss 36f
cupb upb vss 36f
cdn dn vss 36f
cdnb dnb vss 36f
cearly early vss 7f
clate late vss 4f

.control
set wr_singlescale
set wr_vecnames
tran $step $stop 0 $step
wrdata detector.txt v(ref_in) v(ref) v(div) v(up) v(upb) v(dn) v(dnb) v(early) v(late) v(xbbpd.sense_early) v(xbbpd.sense_late) i(vdd_refbuf) i(vdd_pfd) i(vdd_bbpd)
.endc
.end
