* refbuf
.subckt refbuf vdd vss ref_in ref

* input stage
xmn_in ref_b ref_in vss vss sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u $ quick on a 200 ps input edge
xmp_in ref_b ref_in vdd vdd sg13_lv_pmos w=3.2u l=0.13u ad=1.088p as=1.088p pd=7.08u ps=7.08u $ mid-rail threshold

* output driver
xmn_out ref ref_b vss vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ about 50 ps edge on the ref net
xmp_out ref ref_b vdd vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ equal rise and fall

* estimated wire loads
cw_refb ref_b vss 0.5f
.ends refbuf
