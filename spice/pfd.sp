* pfd
.subckt pfd vdd vss ref div en up upb dn dnb

* input inverters
xmn_refb refb ref vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ light load on ref
xmp_refb refb ref vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balanced threshold
xmn_divb divb div vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as ref side
xmp_divb divb div vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as ref side
xmn_enb enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, minimum
xmp_enb enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, minimum

* up state: arm, latch and clear gates
xmn_uparm1 up_arm refb up_arm_s vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.15p pd=3.68u ps=1.7u $ stacked pair
xmn_uparm2 up_arm_s upn vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.15p as=0.51p pd=1.7u ps=3.68u $ stacked pair
xmp_uparm1 up_arm refb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ fast arm on ref edge
xmp_uparm2 up_arm upn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ hold only, keeps upn light
xmn_uplatch1 up_latch up_arm up_latch_s vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.15p pd=3.68u ps=1.7u $ stacked pair
xmn_uplatch2 up_latch_s up_clear vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.15p as=0.51p pd=1.7u ps=3.68u $ stacked pair
xmp_uplatch1 up_latch up_arm vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ matches arm gate
xmp_uplatch2 up_latch up_clear vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ matches arm gate
xmn_upclear1 up_clear up_latch up_clear_s vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.03p pd=1.28u ps=0.5u $ off the reset path
xmn_upclear2 up_clear_s rstn vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.03p as=0.102p pd=0.5u ps=1.28u $ light load on rstn
xmp_upclear1 up_clear up_latch vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ off the reset path
xmp_upclear2 up_clear rstn vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ light load on rstn

* up output gate
xmn_upn1 upn up_arm upn_s1 vss sg13_lv_nmos w=0.9u l=0.13u ad=0.306p as=0.09p pd=2.48u ps=1.1u $ stack top, small junction
xmn_upn2 upn_s1 up_latch upn_s2 vss sg13_lv_nmos w=0.9u l=0.13u ad=0.09p as=0.09p pd=1.1u ps=1.1u $ stack middle
xmn_upn3 upn_s2 rstn vss vss sg13_lv_nmos w=3.5u l=0.13u ad=0.35p as=1.19p pd=3.7u ps=7.68u $ wide foot for a fast fall
xmp_upn1 upn up_arm vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ hold only
xmp_upn2 upn up_latch vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ hold only
xmp_upn3 upn rstn vdd vdd sg13_lv_pmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ ends the pulse, sets overlap

* down state: arm, latch and clear gates
xmn_dnarm1 dn_arm divb dn_arm_s vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.15p pd=3.68u ps=1.7u $ mirror of up side
xmn_dnarm2 dn_arm_s dnn vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.15p as=0.51p pd=1.7u ps=3.68u $ mirror of up side
xmp_dnarm1 dn_arm divb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ mirror of up side
xmp_dnarm2 dn_arm dnn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ mirror of up side
xmn_dnlatch1 dn_latch dn_arm dn_latch_s vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.15p pd=3.68u ps=1.7u $ mirror of up side
xmn_dnlatch2 dn_latch_s dn_clear vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.15p as=0.51p pd=1.7u ps=3.68u $ mirror of up side
xmp_dnlatch1 dn_latch dn_arm vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ mirror of up side
xmp_dnlatch2 dn_latch dn_clear vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ mirror of up side
xmn_dnclear1 dn_clear dn_latch dn_clear_s vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.03p pd=1.28u ps=0.5u $ mirror of up side
xmn_dnclear2 dn_clear_s rstn vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.03p as=0.102p pd=0.5u ps=1.28u $ mirror of up side
xmp_dnclear1 dn_clear dn_latch vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mirror of up side
xmp_dnclear2 dn_clear rstn vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mirror of up side

* down output gate
xmn_dnn1 dnn dn_arm dnn_s1 vss sg13_lv_nmos w=0.9u l=0.13u ad=0.306p as=0.09p pd=2.48u ps=1.1u $ mirror of up side
xmn_dnn2 dnn_s1 dn_latch dnn_s2 vss sg13_lv_nmos w=0.9u l=0.13u ad=0.09p as=0.09p pd=1.1u ps=1.1u $ mirror of up side
xmn_dnn3 dnn_s2 rstn vss vss sg13_lv_nmos w=3.5u l=0.13u ad=0.35p as=1.19p pd=3.7u ps=7.68u $ mirror of up side
xmp_dnn1 dnn dn_arm vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ mirror of up side
xmp_dnn2 dnn dn_latch vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ mirror of up side
xmp_dnn3 dnn rstn vdd vdd sg13_lv_pmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ mirror of up side

* reset
* the reset is taken from inverted copies of upn and dnn, so it starts only once both
* outputs have switched. this loop and the delay after it set the overlap.
xmn_upseen up_seen upn vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak fall, not timed
xmp_upseen up_seen upn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ fast rise starts reset
xmn_dnseen dn_seen dnn vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ mirror of up side
xmp_dnseen dn_seen dnn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ mirror of up side
xmn_rst1 rst_early up_seen rst_s1 vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=0.3p pd=6.68u ps=3.2u $ strong pull-down of rst_early
xmn_rst2 rst_s1 dn_seen vss vss sg13_lv_nmos w=3u l=0.13u ad=0.3p as=1.02p pd=3.2u ps=6.68u $ strong pull-down of rst_early
xmn_rst3 rst_early dn_seen rst_s2 vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=0.3p pd=6.68u ps=3.2u $ mirrored stack, equal timing
xmn_rst4 rst_s2 up_seen vss vss sg13_lv_nmos w=3u l=0.13u ad=0.3p as=1.02p pd=3.2u ps=6.68u $ mirrored stack, equal timing
xmn_rsten rst_early enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds reset while disabled
xmp_rst1 rst_early up_seen rst_p vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ release is not timed
xmp_rst2 rst_early dn_seen rst_p vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ release is not timed
xmp_rsten rst_p enb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series device, kept wide

* reset delay
* one slow stage more, so that both steering switches in prop open fully at every compare
* (210 to 380 ps of overlap). a longer chain kept the detector bench's dc point from
* converging at ss and -40 c.
xmn_rstd1 rst_d1 rst_early vss vss sg13_lv_nmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ longer channel sets the delay
xmp_rstd1 rst_d1 rst_early vdd vdd sg13_lv_pmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ longer channel sets the delay
xmn_rstd2 rstn rst_d1 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives both output stacks
xmp_rstd2 rstn rst_d1 vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ drives both output stacks

* up drivers
xmn_upd1 up_d1 upn vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ small load on upn
xmp_upd1 up_d1 upn vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small load on upn
xmn_upd2 up_d2 up_d1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ taper toward output load
xmp_upd2 up_d2 up_d1 vdd vdd sg13_lv_pmos w=1.7u l=0.13u ad=0.578p as=0.578p pd=4.08u ps=4.08u $ taper toward output load
xmn_up up up_d2 vss vss sg13_lv_nmos w=2.6u l=0.13u ad=0.884p as=0.884p pd=5.88u ps=5.88u $ drives switch gate and wire
xmp_up up up_d2 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives switch gate and wire
xmn_upbd1 upb_d1 upn vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ one stage short of up path
xmp_upbd1 upb_d1 upn vdd vdd sg13_lv_pmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u $ one stage short of up path
xmn_upb upb upb_d1 vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ drives switch gate and wire
xmp_upb upb upb_d1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ad=1.53p as=1.53p pd=9.68u ps=9.68u $ drives switch gate and wire

* down drivers
xmn_dnd1 dn_d1 dnn vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ mirror of up side
xmp_dnd1 dn_d1 dnn vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirror of up side
xmn_dnd2 dn_d2 dn_d1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirror of up side
xmp_dnd2 dn_d2 dn_d1 vdd vdd sg13_lv_pmos w=1.7u l=0.13u ad=0.578p as=0.578p pd=4.08u ps=4.08u $ mirror of up side
xmn_dn dn dn_d2 vss vss sg13_lv_nmos w=2.6u l=0.13u ad=0.884p as=0.884p pd=5.88u ps=5.88u $ mirror of up side
xmp_dn dn dn_d2 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ mirror of up side
xmn_dnbd1 dnb_d1 dnn vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ mirror of up side
xmp_dnbd1 dnb_d1 dnn vdd vdd sg13_lv_pmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u $ mirror of up side
xmn_dnb dnb dnb_d1 vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ mirror of up side
xmp_dnb dnb dnb_d1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ad=1.53p as=1.53p pd=9.68u ps=9.68u $ mirror of up side

* estimated wire loads
cw_refb refb vss 0.5f
cw_divb divb vss 0.5f
cw_uparm up_arm vss 0.5f
cw_uplatch up_latch vss 0.5f
cw_upclear up_clear vss 0.5f
cw_upn upn vss 0.5f
cw_dnarm dn_arm vss 0.5f
cw_dnlatch dn_latch vss 0.5f
cw_dnclear dn_clear vss 0.5f
cw_dnn dnn vss 0.5f
cw_upseen up_seen vss 0.5f
cw_dnseen dn_seen vss 0.5f
cw_rstn rstn vss 1f
cw_rstearly rst_early vss 0.5f
cw_rstd1 rst_d1 vss 0.5f
cw_upd1 up_d1 vss 0.5f
cw_upd2 up_d2 vss 0.5f
cw_upbd1 upb_d1 vss 0.5f
cw_dnd1 dn_d1 vss 0.5f
cw_dnd2 dn_d2 vss 0.5f
cw_dnbd1 dnb_d1 vss 0.5f
.ends pfd
