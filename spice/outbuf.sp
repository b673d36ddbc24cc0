* outbuf
.subckt outbuf vdd vss ph0 ph3 clk_out clk_vco

* bias at the slicer's switching point. a replica feeds both inputs through resistors, since
* a feedback resistor across each slicer would let it relax at the lowest ring frequencies.
xbn vm vm vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ replica of the slicer
xbp vm vm vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u

* ac coupling
xc0 ph0 x0 cap_cmim w=5u l=5u $ 38 ff, five times the slicer input
xc3 ph3 x3 cap_cmim w=5u l=5u
xr0 vm x0 vss rppd w=0.5u l=20u b=5 $ 63 kohm, 2.4 ns with the coupling cap
xr3 vm x3 vss rppd w=0.5u l=20u b=5

* slicers with a weak cross-coupled pair
xsn0 y0 x0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small input, little attenuation
xsp0 y0 x0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xsn3 y3 x3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsp3 y3 x3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xkn0 y0 y3 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ keeps y0 and y3 complementary
xkp0 y0 y3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xkn3 y3 y0 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xkp3 y3 y0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* second stage, both sides for equal slicer loads
xin0 z0 y0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fanout of about five to the drivers
xip0 z0 y0 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
xin3 z3 y3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip3 z3 y3 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u

* drivers
xon clk_out z3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 200 ff in about 80 ps
xop clk_out z3 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
xvn clk_vco z3 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ first tspc cell, 10-20 ff
xvp clk_vco z3 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u
.ends
