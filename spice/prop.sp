* prop
.subckt prop vdd vss up upb dn dnb iprop_ref prop_sel0 prop_sel1 prop_sel2 vring

* reference diode
xref iprop_ref iprop_ref vss vss sg13_lv_nmos w=20u l=3u ng=20 ad=3.8p as=4.1p pd=27.6u ps=30.2u ; 1 um fingers throughout the mirrors

* dn sink
xdnb dnbase iprop_ref vss vss sg13_lv_nmos w=48u l=3u ng=48 ad=9.12p as=9.42p pd=66.24u ps=68.84u ; alpha 0.15 always on
xdsb dnsrc vdd dnbase vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u ; matches the select drop
xdn0 dns0 iprop_ref vss vss sg13_lv_nmos w=16u l=3u ng=16 ad=3.04p as=3.34p pd=22.08u ps=24.68u ; 0.05 of the dac current a unit
xds0 dnsrc prop_sel0 dns0 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; static select, 4 um a unit
xdn1 dns1 iprop_ref vss vss sg13_lv_nmos w=32u l=3u ng=32 ad=6.08p as=6.38p pd=44.16u ps=46.76u
xds1 dnsrc prop_sel1 dns1 vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xdn2 dns2 iprop_ref vss vss sg13_lv_nmos w=64u l=3u ng=64 ad=12.16p as=12.46p pd=88.32u ps=90.92u
xds2 dnsrc prop_sel2 dns2 vss sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* up reference branch
xupb upbase iprop_ref vss vss sg13_lv_nmos w=6u l=3u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u ; one eighth of the dn sink
xusb upref vdd upbase vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; matches the select drop
xun0 ups0 iprop_ref vss vss sg13_lv_nmos w=2u l=3u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xus0 upref prop_sel0 ups0 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xun1 ups1 iprop_ref vss vss sg13_lv_nmos w=4u l=3u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
xus1 upref prop_sel1 ups1 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xun2 ups2 iprop_ref vss vss sg13_lv_nmos w=8u l=3u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u
xus2 upref prop_sel2 ups2 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xupd upref upref vdd vdd sg13_lv_pmos w=64u l=1u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u ; vdsat near 0.25 v at ss, 125 c
xupsrc upsrc upref vdd vdd sg13_lv_pmos w=456u l=1u ng=57 ad=86.64p as=89.04p pd=477.8u ps=494.4u ; 57 fingers of the diode's 8, so up matches dn through the switches

* input buffers
xb1n_up up_i up vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; light load on the pfd
xb1p_up up_i up vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xb2n_up up_o up_i vss vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u ; fast fall, slow rise, so the up pair makes before it breaks
xb2p_up up_o up_i vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xb1n_upb upb_i upb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xb1p_upb upb_i upb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; quick rise into the wide gate below
xb2n_upb upb_o upb_i vss vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u ; the switch opens only near ground, so a sharp fall keeps its delay from tracking vt
xb2p_upb upb_o upb_i vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xb1n_dn dn_i dn vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xb1p_dn dn_i dn vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xb2n_dn dn_o dn_i vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xb2p_dn dn_o dn_i vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u ; fast rise, slow fall, so the dn pair makes before it breaks
xb1n_dnb dnb_i dnb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xb1p_dnb dnb_i dnb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xb2n_dnb dnb_o dnb_i vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xb2p_dnb dnb_o dnb_i vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u

* steering
xsup vring upb_o upsrc vdd sg13_lv_pmos w=80u l=0.13u ng=13 ad=16.12p as=16.12p pd=91.39u ps=91.39u ; small drop keeps the up source saturated
xsupd dump up_o upsrc vdd sg13_lv_pmos w=80u l=0.13u ng=13 ad=16.12p as=16.12p pd=91.39u ps=91.39u
xsdn vring dn_o dnsrc vss sg13_lv_nmos w=40u l=0.13u ng=6 ad=7.6p as=9.6p pd=42.28u ps=56.21u ; half the up switch, stronger device
xsdnd dump dnb_o dnsrc vss sg13_lv_nmos w=40u l=0.13u ng=6 ad=7.6p as=9.6p pd=42.28u ps=56.21u

* dump regulator
xot otat iprop_ref vss vss sg13_lv_nmos w=1u l=3u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; a twentieth of the reference
xo1 otam dump otat vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; weak inversion for a low input range
xo2 gate vring otat vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xol1 otam otam vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; narrow load for gain
xol2 gate otam vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xreg dump gate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=5 ad=8.8p as=8.8p pd=50.2u ps=50.2u ; gate stays inside the ota output range
xsink dump iprop_ref vss vss sg13_lv_nmos w=18u l=3u ng=18 ad=3.42p as=3.72p pd=24.84u ps=27.44u ; fixed load above the idle up-dn excess at 0.3 v, so xreg can take either sign
xcm gate dump cap_cmim w=20u l=20u ; miller pole splitting
xcdump dump vss cap_cmim w=60u l=60u ; holds dump through a one-sided pulse
.ends
