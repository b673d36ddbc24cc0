* bias
.subckt bias vdd vss vbp vbn

* beta multiplier, current rising with temperature
xmp1 vbn ptat vdd vdd sg13_lv_pmos w=24u l=1u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u ; core mirror
xmp2 ptat ptat vdd vdd sg13_lv_pmos w=24u l=1u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xmn1 vbn vbn vss vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; long for low vds sensitivity
xmn2 ptat vbn nr vss sg13_lv_nmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; four times xmn1
xr nr vss vss rppd w=1u l=22u ; about 22 ua a branch
xps start vss vdd vdd sg13_lv_pmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak pull-up, about 1 ua
xns start vbn vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; holds start low once running
xnst ptat start vbn vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; kicks the loop out of zero current

* vgs over r, current falling with temperature
xmcd ctat ctat vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; core mirror
xmcm ctatg ctat vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xmc2 ctat ctatg nc vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; follower, puts vgs of xmc1 across xrc
xmc1 ctatg nc vss vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; moderate inversion
xrc nc vss vss rppd w=0.5u l=50u ; about 15 ua
xcc ctatg vss cap_cmim w=20u l=20u ; dominant pole of the vgs loop
xcs sense ctat vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; pulls sense high once running
xcd sense vdd vss vss sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; weak pull-down
xck ctatg sense vdd vdd sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; kicks while sense is low

* output diode, 0.4 ptat and 0.6 ctat
xsp vbp vbn vss vss sg13_lv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; ptat share
xsc vbp nc vss vss sg13_lv_nmos w=13u l=2u ad=4.42p as=4.42p pd=26.68u ps=26.68u ; ctat share
xmo vbp vbp vdd vdd sg13_lv_pmos w=36u l=1u ng=6 ad=6.84p as=8.64p pd=38.28u ps=50.88u ; same l and density as the dac cells
.ends
