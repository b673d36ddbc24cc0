* bbpd
.subckt bbpd vdd vss ref div early late

* sampled pair from ref
* one more stage than the clock path, to match the latch's aperture delay after its clock edge.
xmn_refb ref_b ref vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ light load on ref
xmp_refb ref_b ref vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ light load on ref
xmn_refd ref_d ref_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, sets the sampling delay
xmp_refd ref_d ref_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small, sets the sampling delay
xmn_refn ref_n ref_d vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stiff against kickback
xmp_refn ref_n ref_d vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stiff against kickback
xmn_refp ref_d vdd ref_p vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ pass pair, one inverter delay
xmp_refp ref_d vss ref_p vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ pass pair, one inverter delay

* clock from div
xmn_divb div_b div vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ light load on div
xmp_divb div_b div vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ light load on div
xmn_clk clk div_b vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives tail and precharge
xmp_clk clk div_b vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ sharp clock edge

* strongarm latch
xmn_tail tail clk vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches input pair
xmn_inp node_late ref_p tail vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ offset well below 1 ps
xmn_inn node_early ref_n tail vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ offset well below 1 ps
xmn_latp sense_late sense_early node_late vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fast regeneration
xmn_latn sense_early sense_late node_early vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fast regeneration
xmp_latp sense_late sense_early vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fast regeneration
xmp_latn sense_early sense_late vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fast regeneration
* the pair's inputs swap rails soon after the decision. the always-on device keeps a path
* to the tail for both sides, so the low output cannot float at mid-rail.
xmn_short node_late vdd node_early vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ small, keeps gain
xmp_prelate sense_late clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ precharge in half a period
xmp_preearly sense_early clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ precharge in half a period
xmp_prenlate node_late clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ precharge in half a period
xmp_prenearly node_early clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ precharge in half a period

* set-reset latch
xmn_early1 early sense_early early_s vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.08p pd=2.28u ps=1u $ drives logic pin and wire
xmn_early2 early_s late vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.08p as=0.272p pd=1u ps=2.28u $ drives logic pin and wire
xmp_early1 early sense_early vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives logic pin and wire
xmp_early2 early late vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives logic pin and wire
xmn_late1 late sense_late late_s vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.08p pd=2.28u ps=1u $ equal load on both sides
xmn_late2 late_s early vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.08p as=0.272p pd=1u ps=2.28u $ equal load on both sides
xmp_late1 late sense_late vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ equal load on both sides
xmp_late2 late early vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ equal load on both sides

* estimated wire loads
cw_refb ref_b vss 0.5f
cw_refd ref_d vss 0.5f
cw_refp ref_p vss 0.5f
cw_refn ref_n vss 0.5f
cw_divb div_b vss 0.5f
cw_clk clk vss 0.5f
cw_tail tail vss 0.5f
cw_nodelate node_late vss 0.5f
cw_nodeearly node_early vss 0.5f
cw_senselate sense_late vss 0.5f
cw_senseearly sense_early vss 0.5f
.ends bbpd
