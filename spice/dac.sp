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
xct vtimer vss cap_cmim w=40u l=40u ; 65 to 180 us, long enough to cover supply ramps of 100 us
xtin vfast vtimer vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtip vfast vtimer vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbn vbp vfast vbpf vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; still on at ss, 1.14 v, -40 c
xbp vbp vtimer vbpf vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* base current
xbase vring vbpf vdd vdd sg13_lv_pmos w=330.62u l=1u ng=271 ad=63p as=63p pd=435.1u ps=435.1u ; always on, sets the bottom of band 0
xbaser iprop_ref vbpf vdd vdd sg13_lv_pmos w=19.52u l=1u ng=16 ad=3.709p as=4.075p pd=25.6u ps=28.64u ; replica at one sixteenth

* band unit 0
xin1b0 b0_n band_t0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; local drivers, small load
xip1b0 b0_n band_t0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b0 b0_p b0_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b0 b0_p b0_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu0 bu0 vbpf vdd vdd sg13_lv_pmos w=144u l=1u ng=96 ad=27.36p as=27.81p pd=180.5u ps=184.1u ; 96 cells of 1.5 um, 768 fine steps
xsb0 vring b0_n bu0 vdd sg13_lv_pmos w=59.04u l=0.13u ng=8 ad=11.22p as=13.43p pd=62.08u ps=77.44u ; low drop into vring
xdb0 vss b0_p bu0 vdd sg13_lv_pmos w=11.8u l=0.13u ng=2 ad=2.242p as=4.012p pd=12.56u ps=24.96u ; narrow, parks the drain near mid vring
xbr0 br0 vbpf vdd vdd sg13_lv_pmos w=9u l=1u ng=6 ad=1.71p as=2.16p pd=11.28u ps=14.88u ; replica at one sixteenth
xsbr0 iprop_ref b0_n br0 vdd sg13_lv_pmos w=3.69u l=0.13u ad=1.255p as=1.255p pd=8.06u ps=8.06u
xdbr0 vss b0_p br0 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* band unit 1
xin1b1 b1_n band_t1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b1 b1_n band_t1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b1 b1_p b1_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b1 b1_p b1_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu1 bu1 vbpf vdd vdd sg13_lv_pmos w=144u l=1u ng=96 ad=27.36p as=27.81p pd=180.5u ps=184.1u
xsb1 vring b1_n bu1 vdd sg13_lv_pmos w=59.04u l=0.13u ng=8 ad=11.22p as=13.43p pd=62.08u ps=77.44u
xdb1 vss b1_p bu1 vdd sg13_lv_pmos w=11.8u l=0.13u ng=2 ad=2.242p as=4.012p pd=12.56u ps=24.96u
xbr1 br1 vbpf vdd vdd sg13_lv_pmos w=9u l=1u ng=6 ad=1.71p as=2.16p pd=11.28u ps=14.88u
xsbr1 iprop_ref b1_n br1 vdd sg13_lv_pmos w=3.69u l=0.13u ad=1.255p as=1.255p pd=8.06u ps=8.06u
xdbr1 vss b1_p br1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* band unit 2
xin1b2 b2_n band_t2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b2 b2_n band_t2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b2 b2_p b2_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b2 b2_p b2_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu2 bu2 vbpf vdd vdd sg13_lv_pmos w=144u l=1u ng=96 ad=27.36p as=27.81p pd=180.5u ps=184.1u
xsb2 vring b2_n bu2 vdd sg13_lv_pmos w=59.04u l=0.13u ng=8 ad=11.22p as=13.43p pd=62.08u ps=77.44u
xdb2 vss b2_p bu2 vdd sg13_lv_pmos w=11.8u l=0.13u ng=2 ad=2.242p as=4.012p pd=12.56u ps=24.96u
xbr2 br2 vbpf vdd vdd sg13_lv_pmos w=9u l=1u ng=6 ad=1.71p as=2.16p pd=11.28u ps=14.88u
xsbr2 iprop_ref b2_n br2 vdd sg13_lv_pmos w=3.69u l=0.13u ad=1.255p as=1.255p pd=8.06u ps=8.06u
xdbr2 vss b2_p br2 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* band unit 3
xin1b3 b3_n band_t3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b3 b3_n band_t3 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b3 b3_p b3_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b3 b3_p b3_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu3 bu3 vbpf vdd vdd sg13_lv_pmos w=144u l=1u ng=96 ad=27.36p as=27.81p pd=180.5u ps=184.1u
xsb3 vring b3_n bu3 vdd sg13_lv_pmos w=59.04u l=0.13u ng=8 ad=11.22p as=13.43p pd=62.08u ps=77.44u
xdb3 vss b3_p bu3 vdd sg13_lv_pmos w=11.8u l=0.13u ng=2 ad=2.242p as=4.012p pd=12.56u ps=24.96u
xbr3 br3 vbpf vdd vdd sg13_lv_pmos w=9u l=1u ng=6 ad=1.71p as=2.16p pd=11.28u ps=14.88u
xsbr3 iprop_ref b3_n br3 vdd sg13_lv_pmos w=3.69u l=0.13u ad=1.255p as=1.255p pd=8.06u ps=8.06u
xdbr3 vss b3_p br3 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* band unit 4
xin1b4 b4_n band_t4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b4 b4_n band_t4 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b4 b4_p b4_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b4 b4_p b4_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu4 bu4 vbpf vdd vdd sg13_lv_pmos w=144u l=1u ng=96 ad=27.36p as=27.81p pd=180.5u ps=184.1u
xsb4 vring b4_n bu4 vdd sg13_lv_pmos w=59.04u l=0.13u ng=8 ad=11.22p as=13.43p pd=62.08u ps=77.44u
xdb4 vss b4_p bu4 vdd sg13_lv_pmos w=11.8u l=0.13u ng=2 ad=2.242p as=4.012p pd=12.56u ps=24.96u
xbr4 br4 vbpf vdd vdd sg13_lv_pmos w=9u l=1u ng=6 ad=1.71p as=2.16p pd=11.28u ps=14.88u
xsbr4 iprop_ref b4_n br4 vdd sg13_lv_pmos w=3.69u l=0.13u ad=1.255p as=1.255p pd=8.06u ps=8.06u
xdbr4 vss b4_p br4 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* band unit 5
xin1b5 b5_n band_t5 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b5 b5_n band_t5 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b5 b5_p b5_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b5 b5_p b5_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu5 bu5 vbpf vdd vdd sg13_lv_pmos w=144u l=1u ng=96 ad=27.36p as=27.81p pd=180.5u ps=184.1u
xsb5 vring b5_n bu5 vdd sg13_lv_pmos w=59.04u l=0.13u ng=8 ad=11.22p as=13.43p pd=62.08u ps=77.44u
xdb5 vss b5_p bu5 vdd sg13_lv_pmos w=11.8u l=0.13u ng=2 ad=2.242p as=4.012p pd=12.56u ps=24.96u
xbr5 br5 vbpf vdd vdd sg13_lv_pmos w=9u l=1u ng=6 ad=1.71p as=2.16p pd=11.28u ps=14.88u
xsbr5 iprop_ref b5_n br5 vdd sg13_lv_pmos w=3.69u l=0.13u ad=1.255p as=1.255p pd=8.06u ps=8.06u
xdbr5 vss b5_p br5 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* band unit 6
xin1b6 b6_n band_t6 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b6 b6_n band_t6 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b6 b6_p b6_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b6 b6_p b6_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu6 bu6 vbpf vdd vdd sg13_lv_pmos w=144u l=1u ng=96 ad=27.36p as=27.81p pd=180.5u ps=184.1u
xsb6 vring b6_n bu6 vdd sg13_lv_pmos w=59.04u l=0.13u ng=8 ad=11.22p as=13.43p pd=62.08u ps=77.44u
xdb6 vss b6_p bu6 vdd sg13_lv_pmos w=11.8u l=0.13u ng=2 ad=2.242p as=4.012p pd=12.56u ps=24.96u
xbr6 br6 vbpf vdd vdd sg13_lv_pmos w=9u l=1u ng=6 ad=1.71p as=2.16p pd=11.28u ps=14.88u
xsbr6 iprop_ref b6_n br6 vdd sg13_lv_pmos w=3.69u l=0.13u ad=1.255p as=1.255p pd=8.06u ps=8.06u
xdbr6 vss b6_p br6 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* band unit 7
xin1b7 b7_n band_t7 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b7 b7_n band_t7 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b7 b7_p b7_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b7 b7_p b7_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu7 bu7 vbpf vdd vdd sg13_lv_pmos w=144u l=1u ng=96 ad=27.36p as=27.81p pd=180.5u ps=184.1u
xsb7 vring b7_n bu7 vdd sg13_lv_pmos w=59.04u l=0.13u ng=8 ad=11.22p as=13.43p pd=62.08u ps=77.44u
xdb7 vss b7_p bu7 vdd sg13_lv_pmos w=11.8u l=0.13u ng=2 ad=2.242p as=4.012p pd=12.56u ps=24.96u
xbr7 br7 vbpf vdd vdd sg13_lv_pmos w=9u l=1u ng=6 ad=1.71p as=2.16p pd=11.28u ps=14.88u
xsbr7 iprop_ref b7_n br7 vdd sg13_lv_pmos w=3.69u l=0.13u ad=1.255p as=1.255p pd=8.06u ps=8.06u
xdbr7 vss b7_p br7 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* band unit 8
xin1b8 b8_n band_t8 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b8 b8_n band_t8 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b8 b8_p b8_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b8 b8_p b8_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu8 bu8 vbpf vdd vdd sg13_lv_pmos w=144u l=1u ng=96 ad=27.36p as=27.81p pd=180.5u ps=184.1u
xsb8 vring b8_n bu8 vdd sg13_lv_pmos w=59.04u l=0.13u ng=8 ad=11.22p as=13.43p pd=62.08u ps=77.44u
xdb8 vss b8_p bu8 vdd sg13_lv_pmos w=11.8u l=0.13u ng=2 ad=2.242p as=4.012p pd=12.56u ps=24.96u
xbr8 br8 vbpf vdd vdd sg13_lv_pmos w=9u l=1u ng=6 ad=1.71p as=2.16p pd=11.28u ps=14.88u
xsbr8 iprop_ref b8_n br8 vdd sg13_lv_pmos w=3.69u l=0.13u ad=1.255p as=1.255p pd=8.06u ps=8.06u
xdbr8 vss b8_p br8 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* band unit 9
xin1b9 b9_n band_t9 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b9 b9_n band_t9 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b9 b9_p b9_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b9 b9_p b9_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu9 bu9 vbpf vdd vdd sg13_lv_pmos w=144u l=1u ng=96 ad=27.36p as=27.81p pd=180.5u ps=184.1u
xsb9 vring b9_n bu9 vdd sg13_lv_pmos w=59.04u l=0.13u ng=8 ad=11.22p as=13.43p pd=62.08u ps=77.44u
xdb9 vss b9_p bu9 vdd sg13_lv_pmos w=11.8u l=0.13u ng=2 ad=2.242p as=4.012p pd=12.56u ps=24.96u
xbr9 br9 vbpf vdd vdd sg13_lv_pmos w=9u l=1u ng=6 ad=1.71p as=2.16p pd=11.28u ps=14.88u
xsbr9 iprop_ref b9_n br9 vdd sg13_lv_pmos w=3.69u l=0.13u ad=1.255p as=1.255p pd=8.06u ps=8.06u
xdbr9 vss b9_p br9 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* band unit 10
xin1b10 b10_n band_t10 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b10 b10_n band_t10 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b10 b10_p b10_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b10 b10_p b10_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu10 bu10 vbpf vdd vdd sg13_lv_pmos w=144u l=1u ng=96 ad=27.36p as=27.81p pd=180.5u ps=184.1u
xsb10 vring b10_n bu10 vdd sg13_lv_pmos w=59.04u l=0.13u ng=8 ad=11.22p as=13.43p pd=62.08u ps=77.44u
xdb10 vss b10_p bu10 vdd sg13_lv_pmos w=11.8u l=0.13u ng=2 ad=2.242p as=4.012p pd=12.56u ps=24.96u
xbr10 br10 vbpf vdd vdd sg13_lv_pmos w=9u l=1u ng=6 ad=1.71p as=2.16p pd=11.28u ps=14.88u
xsbr10 iprop_ref b10_n br10 vdd sg13_lv_pmos w=3.69u l=0.13u ad=1.255p as=1.255p pd=8.06u ps=8.06u
xdbr10 vss b10_p br10 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* band unit 11
xin1b11 b11_n band_t11 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b11 b11_n band_t11 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b11 b11_p b11_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b11 b11_p b11_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu11 bu11 vbpf vdd vdd sg13_lv_pmos w=144u l=1u ng=96 ad=27.36p as=27.81p pd=180.5u ps=184.1u
xsb11 vring b11_n bu11 vdd sg13_lv_pmos w=59.04u l=0.13u ng=8 ad=11.22p as=13.43p pd=62.08u ps=77.44u
xdb11 vss b11_p bu11 vdd sg13_lv_pmos w=11.8u l=0.13u ng=2 ad=2.242p as=4.012p pd=12.56u ps=24.96u
xbr11 br11 vbpf vdd vdd sg13_lv_pmos w=9u l=1u ng=6 ad=1.71p as=2.16p pd=11.28u ps=14.88u
xsbr11 iprop_ref b11_n br11 vdd sg13_lv_pmos w=3.69u l=0.13u ad=1.255p as=1.255p pd=8.06u ps=8.06u
xdbr11 vss b11_p br11 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* band unit 12
xin1b12 b12_n band_t12 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b12 b12_n band_t12 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b12 b12_p b12_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b12 b12_p b12_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu12 bu12 vbpf vdd vdd sg13_lv_pmos w=144u l=1u ng=96 ad=27.36p as=27.81p pd=180.5u ps=184.1u
xsb12 vring b12_n bu12 vdd sg13_lv_pmos w=59.04u l=0.13u ng=8 ad=11.22p as=13.43p pd=62.08u ps=77.44u
xdb12 vss b12_p bu12 vdd sg13_lv_pmos w=11.8u l=0.13u ng=2 ad=2.242p as=4.012p pd=12.56u ps=24.96u
xbr12 br12 vbpf vdd vdd sg13_lv_pmos w=9u l=1u ng=6 ad=1.71p as=2.16p pd=11.28u ps=14.88u
xsbr12 iprop_ref b12_n br12 vdd sg13_lv_pmos w=3.69u l=0.13u ad=1.255p as=1.255p pd=8.06u ps=8.06u
xdbr12 vss b12_p br12 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* band unit 13
xin1b13 b13_n band_t13 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b13 b13_n band_t13 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b13 b13_p b13_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b13 b13_p b13_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu13 bu13 vbpf vdd vdd sg13_lv_pmos w=144u l=1u ng=96 ad=27.36p as=27.81p pd=180.5u ps=184.1u
xsb13 vring b13_n bu13 vdd sg13_lv_pmos w=59.04u l=0.13u ng=8 ad=11.22p as=13.43p pd=62.08u ps=77.44u
xdb13 vss b13_p bu13 vdd sg13_lv_pmos w=11.8u l=0.13u ng=2 ad=2.242p as=4.012p pd=12.56u ps=24.96u
xbr13 br13 vbpf vdd vdd sg13_lv_pmos w=9u l=1u ng=6 ad=1.71p as=2.16p pd=11.28u ps=14.88u
xsbr13 iprop_ref b13_n br13 vdd sg13_lv_pmos w=3.69u l=0.13u ad=1.255p as=1.255p pd=8.06u ps=8.06u
xdbr13 vss b13_p br13 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* band unit 14
xin1b14 b14_n band_t14 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1b14 b14_n band_t14 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2b14 b14_p b14_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2b14 b14_p b14_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbu14 bu14 vbpf vdd vdd sg13_lv_pmos w=144u l=1u ng=96 ad=27.36p as=27.81p pd=180.5u ps=184.1u
xsb14 vring b14_n bu14 vdd sg13_lv_pmos w=59.04u l=0.13u ng=8 ad=11.22p as=13.43p pd=62.08u ps=77.44u
xdb14 vss b14_p bu14 vdd sg13_lv_pmos w=11.8u l=0.13u ng=2 ad=2.242p as=4.012p pd=12.56u ps=24.96u
xbr14 br14 vbpf vdd vdd sg13_lv_pmos w=9u l=1u ng=6 ad=1.71p as=2.16p pd=11.28u ps=14.88u
xsbr14 iprop_ref b14_n br14 vdd sg13_lv_pmos w=3.69u l=0.13u ad=1.255p as=1.255p pd=8.06u ps=8.06u
xdbr14 vss b14_p br14 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* fine bit 9
xin1f9 f9_n fine9 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1f9 f9_n fine9 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2f9 f9_p f9_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2f9 f9_p f9_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfu9 fu9 vbpf vdd vdd sg13_lv_pmos w=96u l=1u ng=64 ad=18.24p as=18.69p pd=120.3u ps=123.9u ; 64 cells, 512 fine steps
xsf9 vring f9_n fu9 vdd sg13_lv_pmos w=39.35u l=0.13u ng=5 ad=8.657p as=8.657p pd=49.42u ps=49.42u
xdf9 vss f9_p fu9 vdd sg13_lv_pmos w=7.87u l=0.13u ad=2.676p as=2.676p pd=16.42u ps=16.42u
xfr9 fr9 vbpf vdd vdd sg13_lv_pmos w=6u l=1u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u ; replica of bits 9 to 5 only
xsfr9 iprop_ref f9_n fr9 vdd sg13_lv_pmos w=2.46u l=0.13u ad=0.8364p as=0.8364p pd=5.6u ps=5.6u
xdfr9 vss f9_p fr9 vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u

* fine bit 8
xin1f8 f8_n fine8 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1f8 f8_n fine8 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2f8 f8_p f8_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2f8 f8_p f8_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfu8 fu8 vbpf vdd vdd sg13_lv_pmos w=48u l=1u ng=32 ad=9.12p as=9.57p pd=60.16u ps=63.76u
xsf8 vring f8_n fu8 vdd sg13_lv_pmos w=19.68u l=0.13u ng=3 ad=4.723p as=4.723p pd=27.68u ps=27.68u
xdf8 vss f8_p fu8 vdd sg13_lv_pmos w=3.93u l=0.13u ad=1.336p as=1.336p pd=8.54u ps=8.54u
xfr8 fr8 vbpf vdd vdd sg13_lv_pmos w=3u l=1u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xsfr8 iprop_ref f8_n fr8 vdd sg13_lv_pmos w=1.23u l=0.13u ad=0.4182p as=0.4182p pd=3.14u ps=3.14u
xdfr8 vss f8_p fr8 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* fine bit 7
xin1f7 f7_n fine7 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1f7 f7_n fine7 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2f7 f7_p f7_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2f7 f7_p f7_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfu7 fu7 vbpf vdd vdd sg13_lv_pmos w=24u l=1u ng=16 ad=4.56p as=5.01p pd=30.08u ps=33.68u
xsf7 vring f7_n fu7 vdd sg13_lv_pmos w=9.84u l=0.13u ad=3.346p as=3.346p pd=20.36u ps=20.36u
xdf7 vss f7_p fu7 vdd sg13_lv_pmos w=1.97u l=0.13u ad=0.6698p as=0.6698p pd=4.62u ps=4.62u
xfr7 fr7 vbpf vdd vdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xsfr7 iprop_ref f7_n fr7 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdfr7 vss f7_p fr7 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* fine bit 6
xin1f6 f6_n fine6 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1f6 f6_n fine6 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2f6 f6_p f6_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2f6 f6_p f6_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfu6 fu6 vbpf vdd vdd sg13_lv_pmos w=12u l=1u ng=8 ad=2.28p as=2.73p pd=15.04u ps=18.64u
xsf6 vring f6_n fu6 vdd sg13_lv_pmos w=4.92u l=0.13u ad=1.673p as=1.673p pd=10.52u ps=10.52u
xdf6 vss f6_p fu6 vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xfr6_0 fr6_s1 vbpf vdd vdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xfr6_1 fr6 vbpf fr6_s1 vdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xsfr6 iprop_ref f6_n fr6 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdfr6 vss f6_p fr6 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* fine bit 5
xin1f5 f5_n fine5 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1f5 f5_n fine5 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2f5 f5_p f5_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2f5 f5_p f5_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfu5 fu5 vbpf vdd vdd sg13_lv_pmos w=6u l=1u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u
xsf5 vring f5_n fu5 vdd sg13_lv_pmos w=2.46u l=0.13u ad=0.8364p as=0.8364p pd=5.6u ps=5.6u
xdf5 vss f5_p fu5 vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xfr5_0 fr5_s1 vbpf vdd vdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xfr5_1 fr5_s2 vbpf fr5_s1 vdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xfr5_2 fr5_s3 vbpf fr5_s2 vdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xfr5_3 fr5 vbpf fr5_s3 vdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xsfr5 iprop_ref f5_n fr5 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdfr5 vss f5_p fr5 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* fine bit 4
xin1f4 f4_n fine4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1f4 f4_n fine4 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2f4 f4_p f4_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2f4 f4_p f4_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfu4 fu4 vbpf vdd vdd sg13_lv_pmos w=3u l=1u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xsf4 vring f4_n fu4 vdd sg13_lv_pmos w=1.23u l=0.13u ad=0.4182p as=0.4182p pd=3.14u ps=3.14u
xdf4 vss f4_p fu4 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* fine bit 3
xin1f3 f3_n fine3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1f3 f3_n fine3 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2f3 f3_p f3_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2f3 f3_p f3_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfu3 fu3 vbpf vdd vdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xsf3 vring f3_n fu3 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdf3 vss f3_p fu3 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* fine bit 2
xin1f2 f2_n fine2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1f2 f2_n fine2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2f2 f2_p f2_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2f2 f2_p f2_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfu2_0 fu2_s1 vbpf vdd vdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; 2 cells in series for 1/2 cell
xfu2_1 fu2 vbpf fu2_s1 vdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xsf2 vring f2_n fu2 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdf2 vss f2_p fu2 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* fine bit 1
xin1f1 f1_n fine1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1f1 f1_n fine1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2f1 f1_p f1_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2f1 f1_p f1_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfu1_0 fu1_s1 vbpf vdd vdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; 4 cells in series for 1/4 cell
xfu1_1 fu1_s2 vbpf fu1_s1 vdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xfu1_2 fu1_s3 vbpf fu1_s2 vdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xfu1_3 fu1 vbpf fu1_s3 vdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xsf1 vring f1_n fu1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdf1 vss f1_p fu1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* fine bit 0
xin1f0 f0_n fine0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip1f0 f0_n fine0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin2f0 f0_p f0_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xip2f0 f0_p f0_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfu0_0 fu0_s1 vbpf vdd vdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; 8 cells in series for 1/8 cell
xfu0_1 fu0_s2 vbpf fu0_s1 vdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xfu0_2 fu0_s3 vbpf fu0_s2 vdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xfu0_3 fu0_s4 vbpf fu0_s3 vdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xfu0_4 fu0_s5 vbpf fu0_s4 vdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xfu0_5 fu0_s6 vbpf fu0_s5 vdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xfu0_6 fu0_s7 vbpf fu0_s6 vdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xfu0_7 fu0 vbpf fu0_s7 vdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xsf0 vring f0_n fu0 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdf0 vss f0_p fu0 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends
