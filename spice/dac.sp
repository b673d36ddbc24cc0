* dac
.subckt dac vdd vss vbp band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 band_t7 band_t8 band_t9 band_t10 band_t11 band_t12 band_t13 band_t14 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vring iprop_ref

* vbp low-pass
xrf vbp vbpf vss rhigh w=0.5u l=25u b=1 ; about 150 kohm, pole near 19 khz, below the band where bias flicker counts
xcf vbpf vdd cap_cmim w=150u l=150u ; to vdd so vsg holds through supply steps

* filter bypass at power-up
* xrf alone would leave the dac current 10 to 20 % low when hold is released, so a
* transmission gate shorts it until a timer started by the bias current runs out.
* xrf is not made longer because the gate leakage of the dac mirrors, 1 to 10 na,
* drops across it and lowers the dac current by about 0.6 % per 100 kohm at ff, 125 c.
xtc vtimer vbp vdd vdd sg13_lv_pmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; tens of na once the bias runs, none before
xct vtimer vss cap_cmim w=40u l=40u ; timer, bypass ends near half of vdd
xtin vfast vtimer vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtip vfast vtimer vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbn vbp vfast vbpf vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; still on at ss, 1.14 v, -40 c
xbp vbp vtimer vbpf vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* base current
xbase vring vbpf vdd vdd sg13_lv_pmos w=345.6u l=1u ng=192 ad=65.664p as=66.204p pd=418.56u ps=422.76u ; always on, 192 cells of 1.8 um (1536 fine steps) set the bottom of band 0
xbaser iprop_ref vbpf vdd vdd sg13_lv_pmos w=21.6u l=1u ng=12 ad=4.104p as=4.644p pd=26.16u ps=30.36u ; replica at one sixteenth

* band unit 0
xin1b0 b0_n band_t0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; local drivers, small load
xip1b0 b0_n band_t0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b0 b0_p b0_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b0 b0_p b0_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu0 bu0 vbpf vdd vdd sg13_lv_pmos w=172.8u l=1u ng=96 ad=32.832p as=33.372p pd=209.28u ps=213.48u ; 96 cells of 1.8 um, 768 fine steps; 1.8 um keeps the top code near 640 mhz at ss, -40 c with pre_layout=1 devices
xsb0 vring b0_n bu0 vdd sg13_lv_pmos w=70.88u l=0.13u ng=8 ad=13.4672p as=16.1252p pd=73.92u ps=92.24u ; low drop into vring
xdb0 vss b0_p bu0 vdd sg13_lv_pmos w=14.16u l=0.13u ng=2 ad=2.6904p as=4.8144p pd=14.92u ps=29.68u ; narrow, parks the drain near mid vring
xbr0 br0 vbpf vdd vdd sg13_lv_pmos w=10.8u l=1u ng=6 ad=2.052p as=2.592p pd=13.08u ps=17.28u ; replica at one sixteenth
xsbr0 iprop_ref b0_n br0 vdd sg13_lv_pmos w=4.43u l=0.13u ad=1.5062p as=1.5062p pd=9.54u ps=9.54u
xdbr0 vss b0_p br0 vdd sg13_lv_pmos w=0.72u l=0.13u ad=0.2448p as=0.2448p pd=2.12u ps=2.12u

* band unit 1
xin1b1 b1_n band_t1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b1 b1_n band_t1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b1 b1_p b1_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b1 b1_p b1_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu1 bu1 vbpf vdd vdd sg13_lv_pmos w=172.8u l=1u ng=96 ad=32.832p as=33.372p pd=209.28u ps=213.48u
xsb1 vring b1_n bu1 vdd sg13_lv_pmos w=70.88u l=0.13u ng=8 ad=13.4672p as=16.1252p pd=73.92u ps=92.24u
xdb1 vss b1_p bu1 vdd sg13_lv_pmos w=14.16u l=0.13u ng=2 ad=2.6904p as=4.8144p pd=14.92u ps=29.68u
xbr1 br1 vbpf vdd vdd sg13_lv_pmos w=10.8u l=1u ng=6 ad=2.052p as=2.592p pd=13.08u ps=17.28u
xsbr1 iprop_ref b1_n br1 vdd sg13_lv_pmos w=4.43u l=0.13u ad=1.5062p as=1.5062p pd=9.54u ps=9.54u
xdbr1 vss b1_p br1 vdd sg13_lv_pmos w=0.72u l=0.13u ad=0.2448p as=0.2448p pd=2.12u ps=2.12u

* band unit 2
xin1b2 b2_n band_t2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b2 b2_n band_t2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b2 b2_p b2_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b2 b2_p b2_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu2 bu2 vbpf vdd vdd sg13_lv_pmos w=172.8u l=1u ng=96 ad=32.832p as=33.372p pd=209.28u ps=213.48u
xsb2 vring b2_n bu2 vdd sg13_lv_pmos w=70.88u l=0.13u ng=8 ad=13.4672p as=16.1252p pd=73.92u ps=92.24u
xdb2 vss b2_p bu2 vdd sg13_lv_pmos w=14.16u l=0.13u ng=2 ad=2.6904p as=4.8144p pd=14.92u ps=29.68u
xbr2 br2 vbpf vdd vdd sg13_lv_pmos w=10.8u l=1u ng=6 ad=2.052p as=2.592p pd=13.08u ps=17.28u
xsbr2 iprop_ref b2_n br2 vdd sg13_lv_pmos w=4.43u l=0.13u ad=1.5062p as=1.5062p pd=9.54u ps=9.54u
xdbr2 vss b2_p br2 vdd sg13_lv_pmos w=0.72u l=0.13u ad=0.2448p as=0.2448p pd=2.12u ps=2.12u

* band unit 3
xin1b3 b3_n band_t3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b3 b3_n band_t3 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b3 b3_p b3_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b3 b3_p b3_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu3 bu3 vbpf vdd vdd sg13_lv_pmos w=172.8u l=1u ng=96 ad=32.832p as=33.372p pd=209.28u ps=213.48u
xsb3 vring b3_n bu3 vdd sg13_lv_pmos w=70.88u l=0.13u ng=8 ad=13.4672p as=16.1252p pd=73.92u ps=92.24u
xdb3 vss b3_p bu3 vdd sg13_lv_pmos w=14.16u l=0.13u ng=2 ad=2.6904p as=4.8144p pd=14.92u ps=29.68u
xbr3 br3 vbpf vdd vdd sg13_lv_pmos w=10.8u l=1u ng=6 ad=2.052p as=2.592p pd=13.08u ps=17.28u
xsbr3 iprop_ref b3_n br3 vdd sg13_lv_pmos w=4.43u l=0.13u ad=1.5062p as=1.5062p pd=9.54u ps=9.54u
xdbr3 vss b3_p br3 vdd sg13_lv_pmos w=0.72u l=0.13u ad=0.2448p as=0.2448p pd=2.12u ps=2.12u

* band unit 4
xin1b4 b4_n band_t4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b4 b4_n band_t4 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b4 b4_p b4_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b4 b4_p b4_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu4 bu4 vbpf vdd vdd sg13_lv_pmos w=172.8u l=1u ng=96 ad=32.832p as=33.372p pd=209.28u ps=213.48u
xsb4 vring b4_n bu4 vdd sg13_lv_pmos w=70.88u l=0.13u ng=8 ad=13.4672p as=16.1252p pd=73.92u ps=92.24u
xdb4 vss b4_p bu4 vdd sg13_lv_pmos w=14.16u l=0.13u ng=2 ad=2.6904p as=4.8144p pd=14.92u ps=29.68u
xbr4 br4 vbpf vdd vdd sg13_lv_pmos w=10.8u l=1u ng=6 ad=2.052p as=2.592p pd=13.08u ps=17.28u
xsbr4 iprop_ref b4_n br4 vdd sg13_lv_pmos w=4.43u l=0.13u ad=1.5062p as=1.5062p pd=9.54u ps=9.54u
xdbr4 vss b4_p br4 vdd sg13_lv_pmos w=0.72u l=0.13u ad=0.2448p as=0.2448p pd=2.12u ps=2.12u

* band unit 5
xin1b5 b5_n band_t5 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b5 b5_n band_t5 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b5 b5_p b5_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b5 b5_p b5_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu5 bu5 vbpf vdd vdd sg13_lv_pmos w=172.8u l=1u ng=96 ad=32.832p as=33.372p pd=209.28u ps=213.48u
xsb5 vring b5_n bu5 vdd sg13_lv_pmos w=70.88u l=0.13u ng=8 ad=13.4672p as=16.1252p pd=73.92u ps=92.24u
xdb5 vss b5_p bu5 vdd sg13_lv_pmos w=14.16u l=0.13u ng=2 ad=2.6904p as=4.8144p pd=14.92u ps=29.68u
xbr5 br5 vbpf vdd vdd sg13_lv_pmos w=10.8u l=1u ng=6 ad=2.052p as=2.592p pd=13.08u ps=17.28u
xsbr5 iprop_ref b5_n br5 vdd sg13_lv_pmos w=4.43u l=0.13u ad=1.5062p as=1.5062p pd=9.54u ps=9.54u
xdbr5 vss b5_p br5 vdd sg13_lv_pmos w=0.72u l=0.13u ad=0.2448p as=0.2448p pd=2.12u ps=2.12u

* band unit 6
xin1b6 b6_n band_t6 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b6 b6_n band_t6 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b6 b6_p b6_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b6 b6_p b6_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu6 bu6 vbpf vdd vdd sg13_lv_pmos w=172.8u l=1u ng=96 ad=32.832p as=33.372p pd=209.28u ps=213.48u
xsb6 vring b6_n bu6 vdd sg13_lv_pmos w=70.88u l=0.13u ng=8 ad=13.4672p as=16.1252p pd=73.92u ps=92.24u
xdb6 vss b6_p bu6 vdd sg13_lv_pmos w=14.16u l=0.13u ng=2 ad=2.6904p as=4.8144p pd=14.92u ps=29.68u
xbr6 br6 vbpf vdd vdd sg13_lv_pmos w=10.8u l=1u ng=6 ad=2.052p as=2.592p pd=13.08u ps=17.28u
xsbr6 iprop_ref b6_n br6 vdd sg13_lv_pmos w=4.43u l=0.13u ad=1.5062p as=1.5062p pd=9.54u ps=9.54u
xdbr6 vss b6_p br6 vdd sg13_lv_pmos w=0.72u l=0.13u ad=0.2448p as=0.2448p pd=2.12u ps=2.12u

* band unit 7
xin1b7 b7_n band_t7 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b7 b7_n band_t7 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b7 b7_p b7_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b7 b7_p b7_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu7 bu7 vbpf vdd vdd sg13_lv_pmos w=172.8u l=1u ng=96 ad=32.832p as=33.372p pd=209.28u ps=213.48u
xsb7 vring b7_n bu7 vdd sg13_lv_pmos w=70.88u l=0.13u ng=8 ad=13.4672p as=16.1252p pd=73.92u ps=92.24u
xdb7 vss b7_p bu7 vdd sg13_lv_pmos w=14.16u l=0.13u ng=2 ad=2.6904p as=4.8144p pd=14.92u ps=29.68u
xbr7 br7 vbpf vdd vdd sg13_lv_pmos w=10.8u l=1u ng=6 ad=2.052p as=2.592p pd=13.08u ps=17.28u
xsbr7 iprop_ref b7_n br7 vdd sg13_lv_pmos w=4.43u l=0.13u ad=1.5062p as=1.5062p pd=9.54u ps=9.54u
xdbr7 vss b7_p br7 vdd sg13_lv_pmos w=0.72u l=0.13u ad=0.2448p as=0.2448p pd=2.12u ps=2.12u

* band unit 8
xin1b8 b8_n band_t8 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b8 b8_n band_t8 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b8 b8_p b8_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b8 b8_p b8_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu8 bu8 vbpf vdd vdd sg13_lv_pmos w=172.8u l=1u ng=96 ad=32.832p as=33.372p pd=209.28u ps=213.48u
xsb8 vring b8_n bu8 vdd sg13_lv_pmos w=70.88u l=0.13u ng=8 ad=13.4672p as=16.1252p pd=73.92u ps=92.24u
xdb8 vss b8_p bu8 vdd sg13_lv_pmos w=14.16u l=0.13u ng=2 ad=2.6904p as=4.8144p pd=14.92u ps=29.68u
xbr8 br8 vbpf vdd vdd sg13_lv_pmos w=10.8u l=1u ng=6 ad=2.052p as=2.592p pd=13.08u ps=17.28u
xsbr8 iprop_ref b8_n br8 vdd sg13_lv_pmos w=4.43u l=0.13u ad=1.5062p as=1.5062p pd=9.54u ps=9.54u
xdbr8 vss b8_p br8 vdd sg13_lv_pmos w=0.72u l=0.13u ad=0.2448p as=0.2448p pd=2.12u ps=2.12u

* band unit 9
xin1b9 b9_n band_t9 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b9 b9_n band_t9 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b9 b9_p b9_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b9 b9_p b9_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu9 bu9 vbpf vdd vdd sg13_lv_pmos w=172.8u l=1u ng=96 ad=32.832p as=33.372p pd=209.28u ps=213.48u
xsb9 vring b9_n bu9 vdd sg13_lv_pmos w=70.88u l=0.13u ng=8 ad=13.4672p as=16.1252p pd=73.92u ps=92.24u
xdb9 vss b9_p bu9 vdd sg13_lv_pmos w=14.16u l=0.13u ng=2 ad=2.6904p as=4.8144p pd=14.92u ps=29.68u
xbr9 br9 vbpf vdd vdd sg13_lv_pmos w=10.8u l=1u ng=6 ad=2.052p as=2.592p pd=13.08u ps=17.28u
xsbr9 iprop_ref b9_n br9 vdd sg13_lv_pmos w=4.43u l=0.13u ad=1.5062p as=1.5062p pd=9.54u ps=9.54u
xdbr9 vss b9_p br9 vdd sg13_lv_pmos w=0.72u l=0.13u ad=0.2448p as=0.2448p pd=2.12u ps=2.12u

* band unit 10
xin1b10 b10_n band_t10 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b10 b10_n band_t10 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b10 b10_p b10_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b10 b10_p b10_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu10 bu10 vbpf vdd vdd sg13_lv_pmos w=172.8u l=1u ng=96 ad=32.832p as=33.372p pd=209.28u ps=213.48u
xsb10 vring b10_n bu10 vdd sg13_lv_pmos w=70.88u l=0.13u ng=8 ad=13.4672p as=16.1252p pd=73.92u ps=92.24u
xdb10 vss b10_p bu10 vdd sg13_lv_pmos w=14.16u l=0.13u ng=2 ad=2.6904p as=4.8144p pd=14.92u ps=29.68u
xbr10 br10 vbpf vdd vdd sg13_lv_pmos w=10.8u l=1u ng=6 ad=2.052p as=2.592p pd=13.08u ps=17.28u
xsbr10 iprop_ref b10_n br10 vdd sg13_lv_pmos w=4.43u l=0.13u ad=1.5062p as=1.5062p pd=9.54u ps=9.54u
xdbr10 vss b10_p br10 vdd sg13_lv_pmos w=0.72u l=0.13u ad=0.2448p as=0.2448p pd=2.12u ps=2.12u

* band unit 11
xin1b11 b11_n band_t11 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b11 b11_n band_t11 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b11 b11_p b11_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b11 b11_p b11_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu11 bu11 vbpf vdd vdd sg13_lv_pmos w=172.8u l=1u ng=96 ad=32.832p as=33.372p pd=209.28u ps=213.48u
xsb11 vring b11_n bu11 vdd sg13_lv_pmos w=70.88u l=0.13u ng=8 ad=13.4672p as=16.1252p pd=73.92u ps=92.24u
xdb11 vss b11_p bu11 vdd sg13_lv_pmos w=14.16u l=0.13u ng=2 ad=2.6904p as=4.8144p pd=14.92u ps=29.68u
xbr11 br11 vbpf vdd vdd sg13_lv_pmos w=10.8u l=1u ng=6 ad=2.052p as=2.592p pd=13.08u ps=17.28u
xsbr11 iprop_ref b11_n br11 vdd sg13_lv_pmos w=4.43u l=0.13u ad=1.5062p as=1.5062p pd=9.54u ps=9.54u
xdbr11 vss b11_p br11 vdd sg13_lv_pmos w=0.72u l=0.13u ad=0.2448p as=0.2448p pd=2.12u ps=2.12u

* band unit 12
xin1b12 b12_n band_t12 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b12 b12_n band_t12 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b12 b12_p b12_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b12 b12_p b12_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu12 bu12 vbpf vdd vdd sg13_lv_pmos w=172.8u l=1u ng=96 ad=32.832p as=33.372p pd=209.28u ps=213.48u
xsb12 vring b12_n bu12 vdd sg13_lv_pmos w=70.88u l=0.13u ng=8 ad=13.4672p as=16.1252p pd=73.92u ps=92.24u
xdb12 vss b12_p bu12 vdd sg13_lv_pmos w=14.16u l=0.13u ng=2 ad=2.6904p as=4.8144p pd=14.92u ps=29.68u
xbr12 br12 vbpf vdd vdd sg13_lv_pmos w=10.8u l=1u ng=6 ad=2.052p as=2.592p pd=13.08u ps=17.28u
xsbr12 iprop_ref b12_n br12 vdd sg13_lv_pmos w=4.43u l=0.13u ad=1.5062p as=1.5062p pd=9.54u ps=9.54u
xdbr12 vss b12_p br12 vdd sg13_lv_pmos w=0.72u l=0.13u ad=0.2448p as=0.2448p pd=2.12u ps=2.12u

* band unit 13
xin1b13 b13_n band_t13 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b13 b13_n band_t13 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b13 b13_p b13_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b13 b13_p b13_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu13 bu13 vbpf vdd vdd sg13_lv_pmos w=172.8u l=1u ng=96 ad=32.832p as=33.372p pd=209.28u ps=213.48u
xsb13 vring b13_n bu13 vdd sg13_lv_pmos w=70.88u l=0.13u ng=8 ad=13.4672p as=16.1252p pd=73.92u ps=92.24u
xdb13 vss b13_p bu13 vdd sg13_lv_pmos w=14.16u l=0.13u ng=2 ad=2.6904p as=4.8144p pd=14.92u ps=29.68u
xbr13 br13 vbpf vdd vdd sg13_lv_pmos w=10.8u l=1u ng=6 ad=2.052p as=2.592p pd=13.08u ps=17.28u
xsbr13 iprop_ref b13_n br13 vdd sg13_lv_pmos w=4.43u l=0.13u ad=1.5062p as=1.5062p pd=9.54u ps=9.54u
xdbr13 vss b13_p br13 vdd sg13_lv_pmos w=0.72u l=0.13u ad=0.2448p as=0.2448p pd=2.12u ps=2.12u

* band unit 14
xin1b14 b14_n band_t14 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b14 b14_n band_t14 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b14 b14_p b14_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b14 b14_p b14_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu14 bu14 vbpf vdd vdd sg13_lv_pmos w=172.8u l=1u ng=96 ad=32.832p as=33.372p pd=209.28u ps=213.48u
xsb14 vring b14_n bu14 vdd sg13_lv_pmos w=70.88u l=0.13u ng=8 ad=13.4672p as=16.1252p pd=73.92u ps=92.24u
xdb14 vss b14_p bu14 vdd sg13_lv_pmos w=14.16u l=0.13u ng=2 ad=2.6904p as=4.8144p pd=14.92u ps=29.68u
xbr14 br14 vbpf vdd vdd sg13_lv_pmos w=10.8u l=1u ng=6 ad=2.052p as=2.592p pd=13.08u ps=17.28u
xsbr14 iprop_ref b14_n br14 vdd sg13_lv_pmos w=4.43u l=0.13u ad=1.5062p as=1.5062p pd=9.54u ps=9.54u
xdbr14 vss b14_p br14 vdd sg13_lv_pmos w=0.72u l=0.13u ad=0.2448p as=0.2448p pd=2.12u ps=2.12u

* fine bit 9
xin1f9 f9_n fine9 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1f9 f9_n fine9 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2f9 f9_p f9_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2f9 f9_p f9_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfu9 fu9 vbpf vdd vdd sg13_lv_pmos w=115.2u l=1u ng=64 ad=21.888p as=22.428p pd=139.52u ps=143.72u ; 64 cells, 512 fine steps
xsf9 vring f9_n fu9 vdd sg13_lv_pmos w=47.2u l=0.13u ng=5 ad=10.384p as=10.384p pd=58.84u ps=58.84u
xdf9 vss f9_p fu9 vdd sg13_lv_pmos w=9.44u l=0.13u ad=3.2096p as=3.2096p pd=19.56u ps=19.56u
xfr9 fr9 vbpf vdd vdd sg13_lv_pmos w=7.2u l=1u ng=4 ad=1.368p as=1.908p pd=8.72u ps=12.92u ; replica of bits 9 to 5 only
xsfr9 iprop_ref f9_n fr9 vdd sg13_lv_pmos w=2.95u l=0.13u ad=1.003p as=1.003p pd=6.58u ps=6.58u
xdfr9 vss f9_p fr9 vdd sg13_lv_pmos w=0.48u l=0.13u ad=0.1632p as=0.1632p pd=1.64u ps=1.64u

* fine bit 8
xin1f8 f8_n fine8 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1f8 f8_n fine8 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2f8 f8_p f8_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2f8 f8_p f8_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfu8 fu8 vbpf vdd vdd sg13_lv_pmos w=57.6u l=1u ng=32 ad=10.944p as=11.484p pd=69.76u ps=73.96u
xsf8 vring f8_n fu8 vdd sg13_lv_pmos w=23.61u l=0.13u ng=3 ad=5.6664p as=5.6664p pd=32.92u ps=32.92u
xdf8 vss f8_p fu8 vdd sg13_lv_pmos w=4.72u l=0.13u ad=1.6048p as=1.6048p pd=10.12u ps=10.12u
xfr8 fr8 vbpf vdd vdd sg13_lv_pmos w=3.6u l=1u ng=2 ad=0.684p as=1.224p pd=4.36u ps=8.56u
xsfr8 iprop_ref f8_n fr8 vdd sg13_lv_pmos w=1.48u l=0.13u ad=0.5032p as=0.5032p pd=3.64u ps=3.64u
xdfr8 vss f8_p fr8 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* fine bit 7
xin1f7 f7_n fine7 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1f7 f7_n fine7 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2f7 f7_p f7_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2f7 f7_p f7_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfu7 fu7 vbpf vdd vdd sg13_lv_pmos w=28.8u l=1u ng=16 ad=5.472p as=6.012p pd=34.88u ps=39.08u
xsf7 vring f7_n fu7 vdd sg13_lv_pmos w=11.81u l=0.13u ad=4.0154p as=4.0154p pd=24.3u ps=24.3u
xdf7 vss f7_p fu7 vdd sg13_lv_pmos w=2.36u l=0.13u ad=0.8024p as=0.8024p pd=5.4u ps=5.4u
xfr7 fr7 vbpf vdd vdd sg13_lv_pmos w=1.8u l=1u ad=0.612p as=0.612p pd=4.28u ps=4.28u
xsfr7 iprop_ref f7_n fr7 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdfr7 vss f7_p fr7 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* fine bit 6
xin1f6 f6_n fine6 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1f6 f6_n fine6 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2f6 f6_p f6_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2f6 f6_p f6_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfu6 fu6 vbpf vdd vdd sg13_lv_pmos w=14.4u l=1u ng=8 ad=2.736p as=3.276p pd=17.44u ps=21.64u
xsf6 vring f6_n fu6 vdd sg13_lv_pmos w=5.9u l=0.13u ad=2.006p as=2.006p pd=12.48u ps=12.48u
xdf6 vss f6_p fu6 vdd sg13_lv_pmos w=0.96u l=0.13u ad=0.3264p as=0.3264p pd=2.6u ps=2.6u
xfr6_0 fr6_s1 vbpf vdd vdd sg13_lv_pmos w=1.8u l=1u ad=0.612p as=0.612p pd=4.28u ps=4.28u
xfr6_1 fr6 vbpf fr6_s1 vdd sg13_lv_pmos w=1.8u l=1u ad=0.612p as=0.612p pd=4.28u ps=4.28u
xsfr6 iprop_ref f6_n fr6 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdfr6 vss f6_p fr6 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* fine bit 5
xin1f5 f5_n fine5 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1f5 f5_n fine5 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2f5 f5_p f5_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2f5 f5_p f5_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfu5 fu5 vbpf vdd vdd sg13_lv_pmos w=7.2u l=1u ng=4 ad=1.368p as=1.908p pd=8.72u ps=12.92u
xsf5 vring f5_n fu5 vdd sg13_lv_pmos w=2.95u l=0.13u ad=1.003p as=1.003p pd=6.58u ps=6.58u
xdf5 vss f5_p fu5 vdd sg13_lv_pmos w=0.48u l=0.13u ad=0.1632p as=0.1632p pd=1.64u ps=1.64u
xfr5_0 fr5_s1 vbpf vdd vdd sg13_lv_pmos w=1.8u l=1u ad=0.612p as=0.612p pd=4.28u ps=4.28u
xfr5_1 fr5_s2 vbpf fr5_s1 vdd sg13_lv_pmos w=1.8u l=1u ad=0.612p as=0.612p pd=4.28u ps=4.28u
xfr5_2 fr5_s3 vbpf fr5_s2 vdd sg13_lv_pmos w=1.8u l=1u ad=0.612p as=0.612p pd=4.28u ps=4.28u
xfr5_3 fr5 vbpf fr5_s3 vdd sg13_lv_pmos w=1.8u l=1u ad=0.612p as=0.612p pd=4.28u ps=4.28u
xsfr5 iprop_ref f5_n fr5 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdfr5 vss f5_p fr5 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* fine bit 4
xin1f4 f4_n fine4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1f4 f4_n fine4 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2f4 f4_p f4_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2f4 f4_p f4_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfu4 fu4 vbpf vdd vdd sg13_lv_pmos w=3.6u l=1u ng=2 ad=0.684p as=1.224p pd=4.36u ps=8.56u
xsf4 vring f4_n fu4 vdd sg13_lv_pmos w=1.48u l=0.13u ad=0.5032p as=0.5032p pd=3.64u ps=3.64u
xdf4 vss f4_p fu4 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* fine bit 3
xin1f3 f3_n fine3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1f3 f3_n fine3 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2f3 f3_p f3_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2f3 f3_p f3_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfu3 fu3 vbpf vdd vdd sg13_lv_pmos w=1.8u l=1u ad=0.612p as=0.612p pd=4.28u ps=4.28u
xsf3 vring f3_n fu3 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdf3 vss f3_p fu3 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* fine bit 2
xin1f2 f2_n fine2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1f2 f2_n fine2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2f2 f2_p f2_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2f2 f2_p f2_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfu2_0 fu2_s1 vbpf vdd vdd sg13_lv_pmos w=1.8u l=1u ad=0.612p as=0.612p pd=4.28u ps=4.28u ; 2 cells in series for 1/2 cell
xfu2_1 fu2 vbpf fu2_s1 vdd sg13_lv_pmos w=1.8u l=1u ad=0.612p as=0.612p pd=4.28u ps=4.28u
xsf2 vring f2_n fu2 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdf2 vss f2_p fu2 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* fine bit 1
xin1f1 f1_n fine1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1f1 f1_n fine1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2f1 f1_p f1_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2f1 f1_p f1_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfu1_0 fu1_s1 vbpf vdd vdd sg13_lv_pmos w=1.8u l=1u ad=0.612p as=0.612p pd=4.28u ps=4.28u ; 4 cells in series for 1/4 cell
xfu1_1 fu1_s2 vbpf fu1_s1 vdd sg13_lv_pmos w=1.8u l=1u ad=0.612p as=0.612p pd=4.28u ps=4.28u
xfu1_2 fu1_s3 vbpf fu1_s2 vdd sg13_lv_pmos w=1.8u l=1u ad=0.612p as=0.612p pd=4.28u ps=4.28u
xfu1_3 fu1 vbpf fu1_s3 vdd sg13_lv_pmos w=1.8u l=1u ad=0.612p as=0.612p pd=4.28u ps=4.28u
xsf1 vring f1_n fu1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdf1 vss f1_p fu1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* fine bit 0
xin1f0 f0_n fine0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1f0 f0_n fine0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2f0 f0_p f0_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2f0 f0_p f0_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfu0_0 fu0_s1 vbpf vdd vdd sg13_lv_pmos w=1.8u l=1u ad=0.612p as=0.612p pd=4.28u ps=4.28u ; 8 cells in series for 1/8 cell
xfu0_1 fu0_s2 vbpf fu0_s1 vdd sg13_lv_pmos w=1.8u l=1u ad=0.612p as=0.612p pd=4.28u ps=4.28u
xfu0_2 fu0_s3 vbpf fu0_s2 vdd sg13_lv_pmos w=1.8u l=1u ad=0.612p as=0.612p pd=4.28u ps=4.28u
xfu0_3 fu0_s4 vbpf fu0_s3 vdd sg13_lv_pmos w=1.8u l=1u ad=0.612p as=0.612p pd=4.28u ps=4.28u
xfu0_4 fu0_s5 vbpf fu0_s4 vdd sg13_lv_pmos w=1.8u l=1u ad=0.612p as=0.612p pd=4.28u ps=4.28u
xfu0_5 fu0_s6 vbpf fu0_s5 vdd sg13_lv_pmos w=1.8u l=1u ad=0.612p as=0.612p pd=4.28u ps=4.28u
xfu0_6 fu0_s7 vbpf fu0_s6 vdd sg13_lv_pmos w=1.8u l=1u ad=0.612p as=0.612p pd=4.28u ps=4.28u
xfu0_7 fu0 vbpf fu0_s7 vdd sg13_lv_pmos w=1.8u l=1u ad=0.612p as=0.612p pd=4.28u ps=4.28u
xsf0 vring f0_n fu0 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdf0 vss f0_p fu0 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends
