* ring_core
.subckt ring_core vring vss hold holdb ph0 ph1 ph2 ph3 ph4 ph5
* the auxiliary inverters are half the main ones and each stage has a cross-coupled pair,
* because at equal strength the three-stage ring latches in common mode from any start.
* every device has few wide fingers, because the extraction keeps one device a finger and the
* closed-loop deck slows with their count.

* stage 0
xmn_a0 a0 a2 vss vss sg13_lv_nmos w=20u l=0.26u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u $ main, 2.1 ma at 600 mhz
xmp_a0 a0 a2 vring vring sg13_lv_pmos w=70u l=0.26u ng=4 ad=13.3p as=18.55p pd=71.52u ps=107.12u $ main, p/n 3.5 for even edges
xan_a0 a0 b1 vss vss sg13_lv_nmos w=10u l=0.26u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ aux from stage k-2, half of main
xap_a0 a0 b1 vring vring sg13_lv_pmos w=35u l=0.26u ng=2 ad=6.65p as=11.9p pd=35.76u ps=71.36u $ aux, half of main
xcn_a0 a0 b0 vss vss sg13_lv_nmos w=12.5u l=0.26u ng=1 ad=4.25p as=4.25p pd=25.68u ps=25.68u $ cross-coupled, 0.65 of main
xcp_a0 a0 b0 vring vring sg13_lv_pmos w=45.5u l=0.26u ng=5 ad=10.01p as=10.01p pd=56.8u ps=56.8u $ cross-coupled, 0.65 of main
xmn_b0 b0 b2 vss vss sg13_lv_nmos w=20u l=0.26u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_b0 b0 b2 vring vring sg13_lv_pmos w=70u l=0.26u ng=4 ad=13.3p as=18.55p pd=71.52u ps=107.12u
xan_b0 b0 a1 vss vss sg13_lv_nmos w=10u l=0.26u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xap_b0 b0 a1 vring vring sg13_lv_pmos w=35u l=0.26u ng=2 ad=6.65p as=11.9p pd=35.76u ps=71.36u
xcn_b0 b0 a0 vss vss sg13_lv_nmos w=12.5u l=0.26u ng=1 ad=4.25p as=4.25p pd=25.68u ps=25.68u
xcp_b0 b0 a0 vring vring sg13_lv_pmos w=45.5u l=0.26u ng=5 ad=10.01p as=10.01p pd=56.8u ps=56.8u

* stage 1
xmn_a1 a1 a0 vss vss sg13_lv_nmos w=20u l=0.26u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_a1 a1 a0 vring vring sg13_lv_pmos w=70u l=0.26u ng=4 ad=13.3p as=18.55p pd=71.52u ps=107.12u
xan_a1 a1 b2 vss vss sg13_lv_nmos w=10u l=0.26u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xap_a1 a1 b2 vring vring sg13_lv_pmos w=35u l=0.26u ng=2 ad=6.65p as=11.9p pd=35.76u ps=71.36u
xcn_a1 a1 b1 vss vss sg13_lv_nmos w=12.5u l=0.26u ng=1 ad=4.25p as=4.25p pd=25.68u ps=25.68u
xcp_a1 a1 b1 vring vring sg13_lv_pmos w=45.5u l=0.26u ng=5 ad=10.01p as=10.01p pd=56.8u ps=56.8u
xmn_b1 b1 b0 vss vss sg13_lv_nmos w=20u l=0.26u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_b1 b1 b0 vring vring sg13_lv_pmos w=70u l=0.26u ng=4 ad=13.3p as=18.55p pd=71.52u ps=107.12u
xan_b1 b1 a2 vss vss sg13_lv_nmos w=10u l=0.26u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xap_b1 b1 a2 vring vring sg13_lv_pmos w=35u l=0.26u ng=2 ad=6.65p as=11.9p pd=35.76u ps=71.36u
xcn_b1 b1 a1 vss vss sg13_lv_nmos w=12.5u l=0.26u ng=1 ad=4.25p as=4.25p pd=25.68u ps=25.68u
xcp_b1 b1 a1 vring vring sg13_lv_pmos w=45.5u l=0.26u ng=5 ad=10.01p as=10.01p pd=56.8u ps=56.8u

* stage 2
xmn_a2 a2 a1 vss vss sg13_lv_nmos w=20u l=0.26u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_a2 a2 a1 vring vring sg13_lv_pmos w=70u l=0.26u ng=4 ad=13.3p as=18.55p pd=71.52u ps=107.12u
xan_a2 a2 b0 vss vss sg13_lv_nmos w=10u l=0.26u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xap_a2 a2 b0 vring vring sg13_lv_pmos w=35u l=0.26u ng=2 ad=6.65p as=11.9p pd=35.76u ps=71.36u
xcn_a2 a2 b2 vss vss sg13_lv_nmos w=12.5u l=0.26u ng=1 ad=4.25p as=4.25p pd=25.68u ps=25.68u
xcp_a2 a2 b2 vring vring sg13_lv_pmos w=45.5u l=0.26u ng=5 ad=10.01p as=10.01p pd=56.8u ps=56.8u
xmn_b2 b2 b1 vss vss sg13_lv_nmos w=20u l=0.26u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_b2 b2 b1 vring vring sg13_lv_pmos w=70u l=0.26u ng=4 ad=13.3p as=18.55p pd=71.52u ps=107.12u
xan_b2 b2 a0 vss vss sg13_lv_nmos w=10u l=0.26u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xap_b2 b2 a0 vring vring sg13_lv_pmos w=35u l=0.26u ng=2 ad=6.65p as=11.9p pd=35.76u ps=71.36u
xcn_b2 b2 a2 vss vss sg13_lv_nmos w=12.5u l=0.26u ng=1 ad=4.25p as=4.25p pd=25.68u ps=25.68u
xcp_b2 b2 a2 vring vring sg13_lv_pmos w=45.5u l=0.26u ng=5 ad=10.01p as=10.01p pd=56.8u ps=56.8u

* hold pulls a0 and b2 low and the ring then drives b0 up against xan_b0, so ph0 is low and ph3
* high. at fs and -40 c on band 0 the pmos lose that ratio, b0 stays near 0.1 v and ph3 is low
* too, but the ring still releases into the wanted mode. there is no pull-up from vring and holdb
* is left unused. the other nodes carry the same device, off.
xh_a0 a0 hold vss vss sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u $ short, beats 105u of pmos
xh_b0 b0 vss vss vss sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u $ equal load on every node
xh_a1 a1 vss vss vss sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xh_b1 b1 vss vss vss sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xh_a2 a2 vss vss vss sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xh_b2 b2 hold vss vss sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u $ against 150.5u of pmos

* readout
xrn1_ph0 ra0 a0 vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ fanout near one, fast at 0.45 v
xrp1_ph0 ra0 a0 vring vring sg13_lv_pmos w=14u l=0.26u ng=1 ad=4.76p as=4.76p pd=28.68u ps=28.68u $ same p/n ratio as the ring
xrn2_ph0 ph0 ra0 vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives about 30 ff
xrp2_ph0 ph0 ra0 vring vring sg13_lv_pmos w=14u l=0.26u ng=1 ad=4.76p as=4.76p pd=28.68u ps=28.68u
xrn1_ph1 rb1 b1 vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrp1_ph1 rb1 b1 vring vring sg13_lv_pmos w=14u l=0.26u ng=1 ad=4.76p as=4.76p pd=28.68u ps=28.68u
xrn2_ph1 ph1 rb1 vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrp2_ph1 ph1 rb1 vring vring sg13_lv_pmos w=14u l=0.26u ng=1 ad=4.76p as=4.76p pd=28.68u ps=28.68u
xrn1_ph2 ra2 a2 vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrp1_ph2 ra2 a2 vring vring sg13_lv_pmos w=14u l=0.26u ng=1 ad=4.76p as=4.76p pd=28.68u ps=28.68u
xrn2_ph2 ph2 ra2 vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrp2_ph2 ph2 ra2 vring vring sg13_lv_pmos w=14u l=0.26u ng=1 ad=4.76p as=4.76p pd=28.68u ps=28.68u
xrn1_ph3 rb0 b0 vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrp1_ph3 rb0 b0 vring vring sg13_lv_pmos w=14u l=0.26u ng=1 ad=4.76p as=4.76p pd=28.68u ps=28.68u
xrn2_ph3 ph3 rb0 vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrp2_ph3 ph3 rb0 vring vring sg13_lv_pmos w=14u l=0.26u ng=1 ad=4.76p as=4.76p pd=28.68u ps=28.68u
xrn1_ph4 ra1 a1 vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrp1_ph4 ra1 a1 vring vring sg13_lv_pmos w=14u l=0.26u ng=1 ad=4.76p as=4.76p pd=28.68u ps=28.68u
xrn2_ph4 ph4 ra1 vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrp2_ph4 ph4 ra1 vring vring sg13_lv_pmos w=14u l=0.26u ng=1 ad=4.76p as=4.76p pd=28.68u ps=28.68u
xrn1_ph5 rb2 b2 vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrp1_ph5 rb2 b2 vring vring sg13_lv_pmos w=14u l=0.26u ng=1 ad=4.76p as=4.76p pd=28.68u ps=28.68u
xrn2_ph5 ph5 rb2 vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrp2_ph5 ph5 rb2 vring vring sg13_lv_pmos w=14u l=0.26u ng=1 ad=4.76p as=4.76p pd=28.68u ps=28.68u

.ends
