* gate: clkgate between outbuf's output stage and the tile's 200 ff
.include $header
.include $netlist
.options method=trap reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0
vdd_gate vdd_gate 0 {vdd}

* ring clock from a 50 ohm source through a copy of outbuf's last two stages
vclk clk_src 0 pwl($clk_wave)
rclk clk_src clk_a 50
xzn clk_z clk_a vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xzp clk_z clk_a vdd vdd sg13_lv_pmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
xon clk_ring clk_z vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xop clk_ring clk_z vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u

* enable and hold from logic outputs
ven en_src 0 pwl($en_wave)
ren en_src clk_en 1k
vhold hold_src 0 pwl($hold_wave)
rhold hold_src hold 1k

xgate vdd_gate vss clk_ring clk_en hold clk_out clkgate

* wires and the tile
cw_ring clk_ring vss 10f
cw_en clk_en vss 10f
cw_hold hold vss 10f
cload clk_out vss 200f

.control
set wr_singlescale
set wr_vecnames
tran $step $stop 0 $step
wrdata gate.txt v(clk_ring) v(clk_en) v(clk_out) i(vdd_gate)
.endc
.end
