* clkgate
.subckt clkgate vdd vss clk_in clk_en hold clk_out

* local clock
xcbn clkb clk_in vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives ten transmission gates
xcbp clkb clk_in vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcdn clkd clkb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcdp clkd clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xhbn holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, any size
xhbp holdb hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* first synchroniser flop
* hold clears both flops to a stored 0 in master and slave, so a release of hold while the
* clock is high cannot load a 1 from the master.
xa_in_n ma clkb clk_en vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ master open while the clock is low
xa_in_p ma clkd clk_en vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xa_mn1 mab ma na vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.08p pd=2.28u ps=1u $ nand with holdb, stacked
xa_mn2 na holdb vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.08p as=0.272p pd=1u ps=2.28u
xa_mp1 mab ma vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xa_mp2 mab holdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, small
xa_fn maf mab vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, the feedback only holds the node
xa_fp maf mab vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xa_kn ma clkd maf vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xa_kp ma clkb maf vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xa_sn sa clkd mab vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ slave open while the clock is high
xa_sp sa clkb mab vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xa_qn1 qa sa vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ nor with hold
xa_qn2 qa hold vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xa_qp1 qa sa pa vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.2p pd=4.68u ps=2.2u $ stacked pair, twice the width
xa_qp2 pa hold vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.2p as=0.68p pd=2.2u ps=4.68u
xa_gn qaf qa vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, the feedback only holds the node
xa_gp qaf qa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xa_hn sa clkb qaf vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xa_hp sa clkd qaf vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* second synchroniser flop, the same as the first
xb_in_n mb clkb qa vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xb_in_p mb clkd qa vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xb_mn1 mbb mb nb vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.08p pd=2.28u ps=1u
xb_mn2 nb holdb vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.08p as=0.272p pd=1u ps=2.28u
xb_mp1 mbb mb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xb_mp2 mbb holdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xb_fn mbf mbb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb_fp mbf mbb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xb_kn mb clkd mbf vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb_kp mb clkb mbf vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xb_sn sb clkd mbb vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xb_sp sb clkb mbb vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xb_qn1 qb sb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xb_qn2 qb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xb_qp1 qb sb pb vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.2p pd=4.68u ps=2.2u
xb_qp2 pb hold vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.2p as=0.68p pd=2.2u ps=4.68u
xb_gn qbf qb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb_gp qbf qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xb_hn sb clkb qbf vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb_hp sb clkd qbf vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* enable latch, open while the clock is low
* the flops change qb only after the rising edge, when this latch is already closed, so en
* moves only while the nand holds clk_out low.
xl_in_n lt clkb qb vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xl_in_p lt clkd qb vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl_in lb lt vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xl_ip lb lt vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl_fn lf lb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, the feedback only holds the node
xl_fp lf lb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xl_kn lt clkd lf vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xl_kp lt clkb lf vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xl_on en lb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the nand's enable side
xl_op en lb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* gating nand
* clk_in reaches the nand about two inverter delays before it reaches the latch, so the nand
* blocks before the latch opens, and en has settled long before the latch closes.
* the clock device sits at the output and the enable device at the rail, so the stack's middle
* node is discharged before the first passed edge as before every later one.
xgn1 gate clk_in mid vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=0.3p pd=6.68u ps=3.2u $ fanout of about three to the driver
xgn2 mid en vss vss sg13_lv_nmos w=3u l=0.13u ad=0.3p as=1.02p pd=3.2u ps=6.68u
xgp1 gate clk_in vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xgp2 gate en vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* tile driver, as sized in outbuf
xon clk_out gate vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 200 ff in about 80 ps
xop clk_out gate vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u

* estimated wire loads
cw_clkb clkb vss 2f
cw_clkd clkd vss 2f
cw_en en vss 1f
cw_gate gate vss 1f
.ends clkgate
