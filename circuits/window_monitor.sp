* Window monitor

.subckt window_monitor vctrl sample tap4 tap3 tap2 tap1 tap0 track4 track3 track2 track1 track0
+ preset_en high low follow vtap vdd vss
* ladder, 56 units of vdd/56
* Tap code c sits on node rung<10+c>. 0.22 kohm a unit keeps the ladder near 57 uA at 0.70 V.
Rladder1 rung1 vss {0.22k*rscale}
Rladder2 rung2 rung1 {0.22k*rscale}
Rladder3 rung3 rung2 {0.22k*rscale}
Rladder4 rung4 rung3 {0.22k*rscale}
Rladder5 rung5 rung4 {0.22k*rscale}
Rladder6 rung6 rung5 {0.22k*rscale}
Rladder7 rung7 rung6 {0.22k*rscale}
Rladder8 rung8 rung7 {0.22k*rscale}
Rladder9 rung9 rung8 {0.22k*rscale}
Rladder10 rung10 rung9 {0.22k*rscale}
Rladder11 rung11 rung10 {0.22k*rscale}
Rladder12 rung12 rung11 {0.22k*rscale}
Rladder13 rung13 rung12 {0.22k*rscale}
Rladder14 rung14 rung13 {0.22k*rscale}
Rladder15 rung15 rung14 {0.22k*rscale}
Rladder16 rung16 rung15 {0.22k*rscale}
Rladder17 rung17 rung16 {0.22k*rscale}
Rladder18 rung18 rung17 {0.22k*rscale}
Rladder19 rung19 rung18 {0.22k*rscale}
Rladder20 rung20 rung19 {0.22k*rscale}
Rladder21 rung21 rung20 {0.22k*rscale}
Rladder22 rung22 rung21 {0.22k*rscale}
Rladder23 rung23 rung22 {0.22k*rscale}
Rladder24 rung24 rung23 {0.22k*rscale}
Rladder25 rung25 rung24 {0.22k*rscale}
Rladder26 rung26 rung25 {0.22k*rscale}
Rladder27 rung27 rung26 {0.22k*rscale}
Rladder28 rung28 rung27 {0.22k*rscale}
Rladder29 rung29 rung28 {0.22k*rscale}
Rladder30 rung30 rung29 {0.22k*rscale}
Rladder31 rung31 rung30 {0.22k*rscale}
Rladder32 rung32 rung31 {0.22k*rscale}
Rladder33 rung33 rung32 {0.22k*rscale}
Rladder34 rung34 rung33 {0.22k*rscale}
Rladder35 rung35 rung34 {0.22k*rscale}
Rladder36 rung36 rung35 {0.22k*rscale}
Rladder37 rung37 rung36 {0.22k*rscale}
Rladder38 rung38 rung37 {0.22k*rscale}
Rladder39 rung39 rung38 {0.22k*rscale}
Rladder40 rung40 rung39 {0.22k*rscale}
Rladder41 rung41 rung40 {0.22k*rscale}
Rladder42 rung42 rung41 {0.22k*rscale}
Rladder43 rung43 rung42 {0.22k*rscale}
Rladder44 rung44 rung43 {0.22k*rscale}
Rladder45 rung45 rung44 {0.22k*rscale}
Rladder46 rung46 rung45 {0.22k*rscale}
Rladder47 rung47 rung46 {0.22k*rscale}
Rladder48 rung48 rung47 {0.22k*rscale}
Rladder49 rung49 rung48 {0.22k*rscale}
Rladder50 rung50 rung49 {0.22k*rscale}
Rladder51 rung51 rung50 {0.22k*rscale}
Rladder52 rung52 rung51 {0.22k*rscale}
Rladder53 rung53 rung52 {0.22k*rscale}
Rladder54 rung54 rung53 {0.22k*rscale}
Rladder55 rung55 rung54 {0.22k*rscale}
Rladder56 vdd rung55 {0.22k*rscale}

* window tap decoupling
* Each comparator input fed from the ladder holds about as much capacitance as C1 on vctrl, so that
* the comparator's kickback moves both inputs alike and leaves no offset.
Ctap_high rung34 vss {0.25p*cscale}
Ctap_low rung18 vss {0.25p*cscale}

* preset tap multiplexer
* Codes below 8 select code 8 and codes above 24 select code 24.
Ntap0p tap0_b tap0 vdd vdd pmos_lvt l=20n nfin=1
Ntap0n tap0_b tap0 vss vss nmos_lvt l=20n nfin=1
Ntap1p tap1_b tap1 vdd vdd pmos_lvt l=20n nfin=1
Ntap1n tap1_b tap1 vss vss nmos_lvt l=20n nfin=1
Ntap2p tap2_b tap2 vdd vdd pmos_lvt l=20n nfin=1
Ntap2n tap2_b tap2 vss vss nmos_lvt l=20n nfin=1
Ntap3p tap3_b tap3 vdd vdd pmos_lvt l=20n nfin=1
Ntap3n tap3_b tap3 vss vss nmos_lvt l=20n nfin=1
Ntap4p tap4_b tap4 vdd vdd pmos_lvt l=20n nfin=1
Ntap4n tap4_b tap4 vss vss nmos_lvt l=20n nfin=1
Npm8_9a rung18 tap0_b pm8_9 vss nmos_lvt l=20n nfin=2
Npm8_9b rung18 tap0 pm8_9 vdd pmos_lvt l=20n nfin=2
Npm8_9c rung19 tap0 pm8_9 vss nmos_lvt l=20n nfin=2
Npm8_9d rung19 tap0_b pm8_9 vdd pmos_lvt l=20n nfin=2
Npm10_11a rung20 tap0_b pm10_11 vss nmos_lvt l=20n nfin=2
Npm10_11b rung20 tap0 pm10_11 vdd pmos_lvt l=20n nfin=2
Npm10_11c rung21 tap0 pm10_11 vss nmos_lvt l=20n nfin=2
Npm10_11d rung21 tap0_b pm10_11 vdd pmos_lvt l=20n nfin=2
Npm8_11a pm8_9 tap1_b pm8_11 vss nmos_lvt l=20n nfin=2
Npm8_11b pm8_9 tap1 pm8_11 vdd pmos_lvt l=20n nfin=2
Npm8_11c pm10_11 tap1 pm8_11 vss nmos_lvt l=20n nfin=2
Npm8_11d pm10_11 tap1_b pm8_11 vdd pmos_lvt l=20n nfin=2
Npm12_13a rung22 tap0_b pm12_13 vss nmos_lvt l=20n nfin=2
Npm12_13b rung22 tap0 pm12_13 vdd pmos_lvt l=20n nfin=2
Npm12_13c rung23 tap0 pm12_13 vss nmos_lvt l=20n nfin=2
Npm12_13d rung23 tap0_b pm12_13 vdd pmos_lvt l=20n nfin=2
Npm14_15a rung24 tap0_b pm14_15 vss nmos_lvt l=20n nfin=2
Npm14_15b rung24 tap0 pm14_15 vdd pmos_lvt l=20n nfin=2
Npm14_15c rung25 tap0 pm14_15 vss nmos_lvt l=20n nfin=2
Npm14_15d rung25 tap0_b pm14_15 vdd pmos_lvt l=20n nfin=2
Npm12_15a pm12_13 tap1_b pm12_15 vss nmos_lvt l=20n nfin=2
Npm12_15b pm12_13 tap1 pm12_15 vdd pmos_lvt l=20n nfin=2
Npm12_15c pm14_15 tap1 pm12_15 vss nmos_lvt l=20n nfin=2
Npm12_15d pm14_15 tap1_b pm12_15 vdd pmos_lvt l=20n nfin=2
Npm8_15a pm8_11 tap2_b pm8_15 vss nmos_lvt l=20n nfin=2
Npm8_15b pm8_11 tap2 pm8_15 vdd pmos_lvt l=20n nfin=2
Npm8_15c pm12_15 tap2 pm8_15 vss nmos_lvt l=20n nfin=2
Npm8_15d pm12_15 tap2_b pm8_15 vdd pmos_lvt l=20n nfin=2
Npm0_15a rung18 tap3_b pm0_15 vss nmos_lvt l=20n nfin=2
Npm0_15b rung18 tap3 pm0_15 vdd pmos_lvt l=20n nfin=2
Npm0_15c pm8_15 tap3 pm0_15 vss nmos_lvt l=20n nfin=2
Npm0_15d pm8_15 tap3_b pm0_15 vdd pmos_lvt l=20n nfin=2
Npm16_17a rung26 tap0_b pm16_17 vss nmos_lvt l=20n nfin=2
Npm16_17b rung26 tap0 pm16_17 vdd pmos_lvt l=20n nfin=2
Npm16_17c rung27 tap0 pm16_17 vss nmos_lvt l=20n nfin=2
Npm16_17d rung27 tap0_b pm16_17 vdd pmos_lvt l=20n nfin=2
Npm18_19a rung28 tap0_b pm18_19 vss nmos_lvt l=20n nfin=2
Npm18_19b rung28 tap0 pm18_19 vdd pmos_lvt l=20n nfin=2
Npm18_19c rung29 tap0 pm18_19 vss nmos_lvt l=20n nfin=2
Npm18_19d rung29 tap0_b pm18_19 vdd pmos_lvt l=20n nfin=2
Npm16_19a pm16_17 tap1_b pm16_19 vss nmos_lvt l=20n nfin=2
Npm16_19b pm16_17 tap1 pm16_19 vdd pmos_lvt l=20n nfin=2
Npm16_19c pm18_19 tap1 pm16_19 vss nmos_lvt l=20n nfin=2
Npm16_19d pm18_19 tap1_b pm16_19 vdd pmos_lvt l=20n nfin=2
Npm20_21a rung30 tap0_b pm20_21 vss nmos_lvt l=20n nfin=2
Npm20_21b rung30 tap0 pm20_21 vdd pmos_lvt l=20n nfin=2
Npm20_21c rung31 tap0 pm20_21 vss nmos_lvt l=20n nfin=2
Npm20_21d rung31 tap0_b pm20_21 vdd pmos_lvt l=20n nfin=2
Npm22_23a rung32 tap0_b pm22_23 vss nmos_lvt l=20n nfin=2
Npm22_23b rung32 tap0 pm22_23 vdd pmos_lvt l=20n nfin=2
Npm22_23c rung33 tap0 pm22_23 vss nmos_lvt l=20n nfin=2
Npm22_23d rung33 tap0_b pm22_23 vdd pmos_lvt l=20n nfin=2
Npm20_23a pm20_21 tap1_b pm20_23 vss nmos_lvt l=20n nfin=2
Npm20_23b pm20_21 tap1 pm20_23 vdd pmos_lvt l=20n nfin=2
Npm20_23c pm22_23 tap1 pm20_23 vss nmos_lvt l=20n nfin=2
Npm20_23d pm22_23 tap1_b pm20_23 vdd pmos_lvt l=20n nfin=2
Npm16_23a pm16_19 tap2_b pm16_23 vss nmos_lvt l=20n nfin=2
Npm16_23b pm16_19 tap2 pm16_23 vdd pmos_lvt l=20n nfin=2
Npm16_23c pm20_23 tap2 pm16_23 vss nmos_lvt l=20n nfin=2
Npm16_23d pm20_23 tap2_b pm16_23 vdd pmos_lvt l=20n nfin=2
Npm16_31a pm16_23 tap3_b pm16_31 vss nmos_lvt l=20n nfin=2
Npm16_31b pm16_23 tap3 pm16_31 vdd pmos_lvt l=20n nfin=2
Npm16_31c rung34 tap3 pm16_31 vss nmos_lvt l=20n nfin=2
Npm16_31d rung34 tap3_b pm16_31 vdd pmos_lvt l=20n nfin=2
Npm0_31a pm0_15 tap4_b preset_tap vss nmos_lvt l=20n nfin=2
Npm0_31b pm0_15 tap4 preset_tap vdd pmos_lvt l=20n nfin=2
Npm0_31c pm16_31 tap4 preset_tap vss nmos_lvt l=20n nfin=2
Npm0_31d pm16_31 tap4_b preset_tap vdd pmos_lvt l=20n nfin=2
Cpreset_tap preset_tap vss {0.1p*cscale}

* tracking tap multiplexer, clamped alike
Ntrack0p track0_b track0 vdd vdd pmos_lvt l=20n nfin=1
Ntrack0n track0_b track0 vss vss nmos_lvt l=20n nfin=1
Ntrack1p track1_b track1 vdd vdd pmos_lvt l=20n nfin=1
Ntrack1n track1_b track1 vss vss nmos_lvt l=20n nfin=1
Ntrack2p track2_b track2 vdd vdd pmos_lvt l=20n nfin=1
Ntrack2n track2_b track2 vss vss nmos_lvt l=20n nfin=1
Ntrack3p track3_b track3 vdd vdd pmos_lvt l=20n nfin=1
Ntrack3n track3_b track3 vss vss nmos_lvt l=20n nfin=1
Ntrack4p track4_b track4 vdd vdd pmos_lvt l=20n nfin=1
Ntrack4n track4_b track4 vss vss nmos_lvt l=20n nfin=1
Ntm8_9a rung18 track0_b tm8_9 vss nmos_lvt l=20n nfin=2
Ntm8_9b rung18 track0 tm8_9 vdd pmos_lvt l=20n nfin=2
Ntm8_9c rung19 track0 tm8_9 vss nmos_lvt l=20n nfin=2
Ntm8_9d rung19 track0_b tm8_9 vdd pmos_lvt l=20n nfin=2
Ntm10_11a rung20 track0_b tm10_11 vss nmos_lvt l=20n nfin=2
Ntm10_11b rung20 track0 tm10_11 vdd pmos_lvt l=20n nfin=2
Ntm10_11c rung21 track0 tm10_11 vss nmos_lvt l=20n nfin=2
Ntm10_11d rung21 track0_b tm10_11 vdd pmos_lvt l=20n nfin=2
Ntm8_11a tm8_9 track1_b tm8_11 vss nmos_lvt l=20n nfin=2
Ntm8_11b tm8_9 track1 tm8_11 vdd pmos_lvt l=20n nfin=2
Ntm8_11c tm10_11 track1 tm8_11 vss nmos_lvt l=20n nfin=2
Ntm8_11d tm10_11 track1_b tm8_11 vdd pmos_lvt l=20n nfin=2
Ntm12_13a rung22 track0_b tm12_13 vss nmos_lvt l=20n nfin=2
Ntm12_13b rung22 track0 tm12_13 vdd pmos_lvt l=20n nfin=2
Ntm12_13c rung23 track0 tm12_13 vss nmos_lvt l=20n nfin=2
Ntm12_13d rung23 track0_b tm12_13 vdd pmos_lvt l=20n nfin=2
Ntm14_15a rung24 track0_b tm14_15 vss nmos_lvt l=20n nfin=2
Ntm14_15b rung24 track0 tm14_15 vdd pmos_lvt l=20n nfin=2
Ntm14_15c rung25 track0 tm14_15 vss nmos_lvt l=20n nfin=2
Ntm14_15d rung25 track0_b tm14_15 vdd pmos_lvt l=20n nfin=2
Ntm12_15a tm12_13 track1_b tm12_15 vss nmos_lvt l=20n nfin=2
Ntm12_15b tm12_13 track1 tm12_15 vdd pmos_lvt l=20n nfin=2
Ntm12_15c tm14_15 track1 tm12_15 vss nmos_lvt l=20n nfin=2
Ntm12_15d tm14_15 track1_b tm12_15 vdd pmos_lvt l=20n nfin=2
Ntm8_15a tm8_11 track2_b tm8_15 vss nmos_lvt l=20n nfin=2
Ntm8_15b tm8_11 track2 tm8_15 vdd pmos_lvt l=20n nfin=2
Ntm8_15c tm12_15 track2 tm8_15 vss nmos_lvt l=20n nfin=2
Ntm8_15d tm12_15 track2_b tm8_15 vdd pmos_lvt l=20n nfin=2
Ntm0_15a rung18 track3_b tm0_15 vss nmos_lvt l=20n nfin=2
Ntm0_15b rung18 track3 tm0_15 vdd pmos_lvt l=20n nfin=2
Ntm0_15c tm8_15 track3 tm0_15 vss nmos_lvt l=20n nfin=2
Ntm0_15d tm8_15 track3_b tm0_15 vdd pmos_lvt l=20n nfin=2
Ntm16_17a rung26 track0_b tm16_17 vss nmos_lvt l=20n nfin=2
Ntm16_17b rung26 track0 tm16_17 vdd pmos_lvt l=20n nfin=2
Ntm16_17c rung27 track0 tm16_17 vss nmos_lvt l=20n nfin=2
Ntm16_17d rung27 track0_b tm16_17 vdd pmos_lvt l=20n nfin=2
Ntm18_19a rung28 track0_b tm18_19 vss nmos_lvt l=20n nfin=2
Ntm18_19b rung28 track0 tm18_19 vdd pmos_lvt l=20n nfin=2
Ntm18_19c rung29 track0 tm18_19 vss nmos_lvt l=20n nfin=2
Ntm18_19d rung29 track0_b tm18_19 vdd pmos_lvt l=20n nfin=2
Ntm16_19a tm16_17 track1_b tm16_19 vss nmos_lvt l=20n nfin=2
Ntm16_19b tm16_17 track1 tm16_19 vdd pmos_lvt l=20n nfin=2
Ntm16_19c tm18_19 track1 tm16_19 vss nmos_lvt l=20n nfin=2
Ntm16_19d tm18_19 track1_b tm16_19 vdd pmos_lvt l=20n nfin=2
Ntm20_21a rung30 track0_b tm20_21 vss nmos_lvt l=20n nfin=2
Ntm20_21b rung30 track0 tm20_21 vdd pmos_lvt l=20n nfin=2
Ntm20_21c rung31 track0 tm20_21 vss nmos_lvt l=20n nfin=2
Ntm20_21d rung31 track0_b tm20_21 vdd pmos_lvt l=20n nfin=2
Ntm22_23a rung32 track0_b tm22_23 vss nmos_lvt l=20n nfin=2
Ntm22_23b rung32 track0 tm22_23 vdd pmos_lvt l=20n nfin=2
Ntm22_23c rung33 track0 tm22_23 vss nmos_lvt l=20n nfin=2
Ntm22_23d rung33 track0_b tm22_23 vdd pmos_lvt l=20n nfin=2
Ntm20_23a tm20_21 track1_b tm20_23 vss nmos_lvt l=20n nfin=2
Ntm20_23b tm20_21 track1 tm20_23 vdd pmos_lvt l=20n nfin=2
Ntm20_23c tm22_23 track1 tm20_23 vss nmos_lvt l=20n nfin=2
Ntm20_23d tm22_23 track1_b tm20_23 vdd pmos_lvt l=20n nfin=2
Ntm16_23a tm16_19 track2_b tm16_23 vss nmos_lvt l=20n nfin=2
Ntm16_23b tm16_19 track2 tm16_23 vdd pmos_lvt l=20n nfin=2
Ntm16_23c tm20_23 track2 tm16_23 vss nmos_lvt l=20n nfin=2
Ntm16_23d tm20_23 track2_b tm16_23 vdd pmos_lvt l=20n nfin=2
Ntm16_31a tm16_23 track3_b tm16_31 vss nmos_lvt l=20n nfin=2
Ntm16_31b tm16_23 track3 tm16_31 vdd pmos_lvt l=20n nfin=2
Ntm16_31c rung34 track3 tm16_31 vss nmos_lvt l=20n nfin=2
Ntm16_31d rung34 track3_b tm16_31 vdd pmos_lvt l=20n nfin=2
Ntm0_31a tm0_15 track4_b track_tap vss nmos_lvt l=20n nfin=2
Ntm0_31b tm0_15 track4 track_tap vdd pmos_lvt l=20n nfin=2
Ntm0_31c tm16_31 track4 track_tap vss nmos_lvt l=20n nfin=2
Ntm0_31d tm16_31 track4_b track_tap vdd pmos_lvt l=20n nfin=2
Ctrack_tap track_tap vss {0.25p*cscale}

* buffer enables
* Neither input pair covers the window at 0.665 V, so two amplifiers share the output. Amplifier n
* serves codes 16 and up and amplifier p codes below 16, and only the one in use is biased.
Nen1 enn_b preset_en vdd vdd pmos_lvt l=20n nfin=1
Nen2 enn_b tap4 vdd vdd pmos_lvt l=20n nfin=1
Nen3 enn_b preset_en enn_mid vss nmos_lvt l=20n nfin=2
Nen4 enn_mid tap4 vss vss nmos_lvt l=20n nfin=2
Nen5 enn enn_b vdd vdd pmos_lvt l=20n nfin=1
Nen6 enn enn_b vss vss nmos_lvt l=20n nfin=1
Nen7 enp_b preset_en vdd vdd pmos_lvt l=20n nfin=1
Nen8 enp_b tap4_b vdd vdd pmos_lvt l=20n nfin=1
Nen9 enp_b preset_en enp_mid vss nmos_lvt l=20n nfin=2
Nen10 enp_mid tap4_b vss vss nmos_lvt l=20n nfin=2
Nen11 enp enp_b vdd vdd pmos_lvt l=20n nfin=1
Nen12 enp enp_b vss vss nmos_lvt l=20n nfin=1
Nen13 preset_en_b preset_en vdd vdd pmos_lvt l=20n nfin=1
Nen14 preset_en_b preset_en vss vss nmos_lvt l=20n nfin=1

* amplifier n bias
Nbn1 nbias_top enn_b vdd vdd pmos_lvt l=20n nfin=2
Rbn nbias_top nbias {20k*rscale}
Nbn2 nbias nbias vss vss nmos_lvt l=40n nfin=2
Nbn3 nbias enn_b vss vss nmos_lvt l=20n nfin=1

* amplifier n, NMOS input pair for codes 16 to 24
* An NMOS pair keeps its tail in saturation down to code 16 (0.309 V) at 0.665 V but not to code 8.
* 384 fins at 200 nm keep the pair's share of the offset sigma near 0.7 mV.
Nan1 nx1 vtap ntail vss nmos_lvt l=200n nfin=384
Nan2 nx2 preset_tap ntail vss nmos_lvt l=200n nfin=384
Nan3 ntail nbias vss vss nmos_lvt l=40n nfin=16
Nan4 nx1 nx1 vdd vdd pmos_lvt l=300n nfin=128
Nan5 nx2 nx1 vdd vdd pmos_lvt l=300n nfin=128
* The second stage's current is set so that nx2 rests at nx1's level, which leaves under 0.5 mV of
* systematic error over the codes at every corner. Longer loads lost the pair's headroom at ss.
Nan6 drive nx2 vdd vdd pmos_lvt l=20n nfin=80
Nan7 drive nbias vss vss nmos_lvt l=40n nfin=40
Ccn nx2 nzero {0.3p*cscale}
Rzn nzero drive {0.3k*rscale}
Nan8 nx2 enn vdd vdd pmos_lvt l=20n nfin=1

* amplifier p bias
Nbp1 pbias_bottom enp vss vss nmos_lvt l=20n nfin=2
Rbp pbias pbias_bottom {20k*rscale}
Nbp2 pbias pbias vdd vdd pmos_lvt l=40n nfin=2
Nbp3 pbias enp vdd vdd pmos_lvt l=20n nfin=1

* amplifier p, PMOS input pair for codes 8 to 15
* A PMOS pair keeps its tail in saturation up to code 15 (0.297 V) at 0.665 V but not to code 24.
Nap1 px1 vtap ptail vdd pmos_lvt l=200n nfin=384
Nap2 px2 preset_tap ptail vdd pmos_lvt l=200n nfin=384
Nap3 ptail pbias vdd vdd pmos_lvt l=40n nfin=16
Nap4 px1 px1 vss vss nmos_lvt l=300n nfin=128
Nap5 px2 px1 vss vss nmos_lvt l=300n nfin=128
Nap6 drive px2 vss vss nmos_lvt l=20n nfin=80
Nap7 drive pbias vdd vdd pmos_lvt l=40n nfin=40
Ccp px2 pzero {0.3p*cscale}
Rzp pzero drive {0.3k*rscale}
Nap8 px2 enp_b vss vss nmos_lvt l=20n nfin=1

* output switch and park
* The switch sits inside the feedback loop, which senses vtap. While preset_en is low the amplifiers'
* output is parked on the selected tap, so both switch devices see a reverse gate bias of about
* 0.2 V and vtap leaks well under a nanoampere at 105 C.
Nout1 drive preset_en vtap vss nmos_lvt l=20n nfin=64
Nout2 drive preset_en_b vtap vdd pmos_lvt l=20n nfin=64
Nout3 drive preset_en_b preset_tap vss nmos_lvt l=20n nfin=2
Nout4 drive preset_en preset_tap vdd pmos_lvt l=20n nfin=2

* sample buffers
Nsp1 sample_n sample vdd vdd pmos_lvt l=20n nfin=2
Nsn1 sample_n sample vss vss nmos_lvt l=20n nfin=2
Nsp2 sample_p sample_n vdd vdd pmos_lvt l=20n nfin=2
Nsn2 sample_p sample_n vss vss nmos_lvt l=20n nfin=2

* upper comparator, NMOS-input StrongARM
* The upper tap sits near 0.425 V, where an NMOS pair has headroom at 0.665 V.
* 32 fins at 100 nm give 2.4 mV of threshold sigma a side, for the 15 mV budget. At 200 nm a
* search deck stopped with a too-small time step as the latch resolved.
Nhn1 hx1 vctrl htail vss nmos_lvt l=100n nfin=32
* matched to Nhn1
Nhn2 hx2 rung34 htail vss nmos_lvt l=100n nfin=32
* tail
Nhn3 htail sample_p vss vss nmos_lvt l=20n nfin=4
* 6 fins at 60 nm keep the latch's share of the offset near 2 mV
Nhn4 hout_n hout_p hx1 vss nmos_lvt l=60n nfin=6
Nhn5 hout_p hout_n hx2 vss nmos_lvt l=60n nfin=6
Nhp1 hout_n hout_p vdd vdd pmos_lvt l=60n nfin=6
Nhp2 hout_p hout_n vdd vdd pmos_lvt l=60n nfin=6
* reset
Nhp3 hout_n sample_p vdd vdd pmos_lvt l=20n nfin=2
Nhp4 hout_p sample_p vdd vdd pmos_lvt l=20n nfin=2
* reset of the pair's drains
Nhp5 hx1 sample_p vdd vdd pmos_lvt l=20n nfin=1
Nhp6 hx2 sample_p vdd vdd pmos_lvt l=20n nfin=1

* upper result latch
* Equal inverters isolate the StrongARM outputs from the latch, whose state would otherwise load one
* side more than the other and shift the threshold by the last decision. Both rest low during reset,
* so a NOR latch holds the result.
Nhp7 hset hout_n vdd vdd pmos_lvt l=20n nfin=1
Nhn6 hset hout_n vss vss nmos_lvt l=20n nfin=1
Nhp8 hclear hout_p vdd vdd pmos_lvt l=20n nfin=1
Nhn7 hclear hout_p vss vss nmos_lvt l=20n nfin=1
Nhp9 hstate_top hclear vdd vdd pmos_lvt l=20n nfin=2
Nhp10 hstate hstate_n hstate_top vdd pmos_lvt l=20n nfin=2
Nhn8 hstate hclear vss vss nmos_lvt l=20n nfin=1
Nhn9 hstate hstate_n vss vss nmos_lvt l=20n nfin=1
Nhp11 hstate_n_top hset vdd vdd pmos_lvt l=20n nfin=2
Nhp12 hstate_n hstate hstate_n_top vdd pmos_lvt l=20n nfin=2
Nhn10 hstate_n hset vss vss nmos_lvt l=20n nfin=1
Nhn11 hstate_n hstate vss vss nmos_lvt l=20n nfin=1
Nhp13 high hstate_n vdd vdd pmos_lvt l=20n nfin=2
Nhn12 high hstate_n vss vss nmos_lvt l=20n nfin=2

* lower comparator, PMOS-input StrongARM
* The lower tap sits near 0.225 V, where a PMOS pair has headroom at 0.665 V.
* With the upper comparator's sizes the offset sigma was 7.1 mV. A one-sigma shift of each device
* alone at tt put most of it in the pair and in the latch's PMOS pair. The pair has four times the
* fins and the latch's pairs four times the width at the same length, so the latch is no slower.
Nlp1 lx1 vctrl ltail vdd pmos_lvt l=100n nfin=128
* matched to Nlp1
Nlp2 lx2 rung18 ltail vdd pmos_lvt l=100n nfin=128
* tail
Nlp3 ltail sample_n vdd vdd pmos_lvt l=20n nfin=8
Nlp4 lout_p lout_n lx1 vdd pmos_lvt l=60n nfin=24
Nlp5 lout_n lout_p lx2 vdd pmos_lvt l=60n nfin=24
Nln1 lout_p lout_n vss vss nmos_lvt l=60n nfin=24
Nln2 lout_n lout_p vss vss nmos_lvt l=60n nfin=24
* reset
Nln3 lout_p sample_n vss vss nmos_lvt l=20n nfin=4
Nln4 lout_n sample_n vss vss nmos_lvt l=20n nfin=4
* reset of the pair's drains
Nln5 lx1 sample_n vss vss nmos_lvt l=20n nfin=2
Nln6 lx2 sample_n vss vss nmos_lvt l=20n nfin=2

* lower result latch
* Equal inverters isolate the StrongARM outputs as above. Both rest high during reset, so a NAND latch
* holds the result.
* The inverters' own threshold spread set the worst seeds, likely because they start to switch on
* the outputs' common rise before the latch splits them. They have 60 nm devices for a spread of a
* few mV, and twice the PMOS width to raise their threshold.
Nlp6 lset_n lout_p vdd vdd pmos_lvt l=60n nfin=16
Nln7 lset_n lout_p vss vss nmos_lvt l=60n nfin=8
Nlp7 lclear_n lout_n vdd vdd pmos_lvt l=60n nfin=16
Nln8 lclear_n lout_n vss vss nmos_lvt l=60n nfin=8
Nlp8 lstate lset_n vdd vdd pmos_lvt l=20n nfin=1
Nlp9 lstate lstate_n vdd vdd pmos_lvt l=20n nfin=1
Nln9 lstate lset_n lstate_foot vss nmos_lvt l=20n nfin=2
Nln10 lstate_foot lstate_n vss vss nmos_lvt l=20n nfin=2
Nlp10 lstate_n lclear_n vdd vdd pmos_lvt l=20n nfin=1
Nlp11 lstate_n lstate vdd vdd pmos_lvt l=20n nfin=1
Nln11 lstate_n lclear_n lstate_n_foot vss nmos_lvt l=20n nfin=2
Nln12 lstate_n_foot lstate vss vss nmos_lvt l=20n nfin=2
Nlp12 low lstate_n vdd vdd pmos_lvt l=20n nfin=2
Nln13 low lstate_n vss vss nmos_lvt l=20n nfin=2

* tracking clock delay
* The tracking comparator fires 0.23 to 0.48 ns after the window comparators, once they have decided,
* because its kickback on vctrl at the same edge shifted their thresholds by several mV.
Ntd1 tdelay1 sample vdd vdd pmos_lvt l=60n nfin=1
Ntd2 tdelay1 sample vss vss nmos_lvt l=60n nfin=1
Ntd3 tdelay2 tdelay1 vdd vdd pmos_lvt l=60n nfin=1
Ntd4 tdelay2 tdelay1 vss vss nmos_lvt l=60n nfin=1
Ntd5 tdelay3 tdelay2 vdd vdd pmos_lvt l=60n nfin=1
Ntd6 tdelay3 tdelay2 vss vss nmos_lvt l=60n nfin=1
Ntd7 tdelay4 tdelay3 vdd vdd pmos_lvt l=60n nfin=1
Ntd8 tdelay4 tdelay3 vss vss nmos_lvt l=60n nfin=1
Ctd1 tdelay1 vss {3f*cscale}
Ctd2 tdelay2 vss {3f*cscale}
Ctd3 tdelay3 vss {3f*cscale}
Ctd4 tdelay4 vss {3f*cscale}

* tracking clocks
* Only the comparator that suits the tracking code is clocked, the NMOS pair from code 16 up.
Ntc1 tsample_p_b tdelay4 vdd vdd pmos_lvt l=20n nfin=1
Ntc2 tsample_p_b track4 vdd vdd pmos_lvt l=20n nfin=1
Ntc3 tsample_p_b tdelay4 tsample_mid1 vss nmos_lvt l=20n nfin=2
Ntc4 tsample_mid1 track4 vss vss nmos_lvt l=20n nfin=2
Ntc5 tsample_p tsample_p_b vdd vdd pmos_lvt l=20n nfin=2
Ntc6 tsample_p tsample_p_b vss vss nmos_lvt l=20n nfin=2
Ntc7 tsample_n tdelay4 vdd vdd pmos_lvt l=20n nfin=2
Ntc8 tsample_n track4_b vdd vdd pmos_lvt l=20n nfin=2
Ntc9 tsample_n tdelay4 tsample_mid2 vss nmos_lvt l=20n nfin=4
Ntc10 tsample_mid2 track4_b vss vss nmos_lvt l=20n nfin=4

* tracking comparator, NMOS-input StrongARM for codes 16 and up
Nthn1 thx1 vctrl thtail vss nmos_lvt l=100n nfin=32
Nthn2 thx2 track_tap thtail vss nmos_lvt l=100n nfin=32
* tail
Nthn3 thtail tsample_p vss vss nmos_lvt l=20n nfin=4
Nthn4 thout_n thout_p thx1 vss nmos_lvt l=60n nfin=6
Nthn5 thout_p thout_n thx2 vss nmos_lvt l=60n nfin=6
Nthp1 thout_n thout_p vdd vdd pmos_lvt l=60n nfin=6
Nthp2 thout_p thout_n vdd vdd pmos_lvt l=60n nfin=6
* reset
Nthp3 thout_n tsample_p vdd vdd pmos_lvt l=20n nfin=2
Nthp4 thout_p tsample_p vdd vdd pmos_lvt l=20n nfin=2
* reset of the pair's drains
Nthp5 thx1 tsample_p vdd vdd pmos_lvt l=20n nfin=1
Nthp6 thx2 tsample_p vdd vdd pmos_lvt l=20n nfin=1

* result latch
Nthp7 thset thout_n vdd vdd pmos_lvt l=20n nfin=1
Nthn6 thset thout_n vss vss nmos_lvt l=20n nfin=1
Nthp8 thclear thout_p vdd vdd pmos_lvt l=20n nfin=1
Nthn7 thclear thout_p vss vss nmos_lvt l=20n nfin=1
Nthp9 thstate_top thclear vdd vdd pmos_lvt l=20n nfin=2
Nthp10 thstate thstate_n thstate_top vdd pmos_lvt l=20n nfin=2
Nthn8 thstate thclear vss vss nmos_lvt l=20n nfin=1
Nthn9 thstate thstate_n vss vss nmos_lvt l=20n nfin=1
Nthp11 thstate_n_top thset vdd vdd pmos_lvt l=20n nfin=2
Nthp12 thstate_n thstate thstate_n_top vdd pmos_lvt l=20n nfin=2
Nthn10 thstate_n thset vss vss nmos_lvt l=20n nfin=1
Nthn11 thstate_n thstate vss vss nmos_lvt l=20n nfin=1

* tracking comparator, PMOS-input StrongARM for codes below 16
Ntlp1 tlx1 vctrl tltail vdd pmos_lvt l=100n nfin=32
Ntlp2 tlx2 track_tap tltail vdd pmos_lvt l=100n nfin=32
* tail
Ntlp3 tltail tsample_n vdd vdd pmos_lvt l=20n nfin=4
Ntlp4 tlout_p tlout_n tlx1 vdd pmos_lvt l=60n nfin=6
Ntlp5 tlout_n tlout_p tlx2 vdd pmos_lvt l=60n nfin=6
Ntln1 tlout_p tlout_n vss vss nmos_lvt l=60n nfin=6
Ntln2 tlout_n tlout_p vss vss nmos_lvt l=60n nfin=6
* reset
Ntln3 tlout_p tsample_n vss vss nmos_lvt l=20n nfin=2
Ntln4 tlout_n tsample_n vss vss nmos_lvt l=20n nfin=2
* reset of the pair's drains
Ntln5 tlx1 tsample_n vss vss nmos_lvt l=20n nfin=1
Ntln6 tlx2 tsample_n vss vss nmos_lvt l=20n nfin=1

* result latch
Ntlp6 tlset_n tlout_p vdd vdd pmos_lvt l=20n nfin=1
Ntln7 tlset_n tlout_p vss vss nmos_lvt l=20n nfin=1
Ntlp7 tlclear_n tlout_n vdd vdd pmos_lvt l=20n nfin=1
Ntln8 tlclear_n tlout_n vss vss nmos_lvt l=20n nfin=1
Ntlp8 tlstate tlset_n vdd vdd pmos_lvt l=20n nfin=1
Ntlp9 tlstate tlstate_n vdd vdd pmos_lvt l=20n nfin=1
Ntln9 tlstate tlset_n tlstate_foot vss nmos_lvt l=20n nfin=2
Ntln10 tlstate_foot tlstate_n vss vss nmos_lvt l=20n nfin=2
Ntlp10 tlstate_n tlclear_n vdd vdd pmos_lvt l=20n nfin=1
Ntlp11 tlstate_n tlstate vdd vdd pmos_lvt l=20n nfin=1
Ntln11 tlstate_n tlclear_n tlstate_n_foot vss nmos_lvt l=20n nfin=2
Ntln12 tlstate_n_foot tlstate vss vss nmos_lvt l=20n nfin=2

* tracking result select
Nts1 thstate_n track4 follow_n vss nmos_lvt l=20n nfin=1
Nts2 thstate_n track4_b follow_n vdd pmos_lvt l=20n nfin=1
Nts3 tlstate track4_b follow_n vss nmos_lvt l=20n nfin=1
Nts4 tlstate track4 follow_n vdd pmos_lvt l=20n nfin=1
Nts5 follow follow_n vdd vdd pmos_lvt l=20n nfin=2
Nts6 follow follow_n vss vss nmos_lvt l=20n nfin=2

* wire loads
Cw1 drive vss 0.15f
Cw2 enn vss 0.15f
Cw3 enn_b vss 0.15f
Cw4 enn_mid vss 0.15f
Cw5 enp vss 0.15f
Cw6 enp_b vss 0.15f
Cw7 enp_mid vss 0.15f
Cw8 follow_n vss 0.15f
Cw9 hclear vss 0.15f
Cw10 hout_n vss 0.15f
Cw11 hout_p vss 0.15f
Cw12 hset vss 0.15f
Cw13 hstate vss 0.15f
Cw14 hstate_n vss 0.15f
Cw15 hstate_n_top vss 0.15f
Cw16 hstate_top vss 0.15f
Cw17 htail vss 0.15f
Cw18 hx1 vss 0.15f
Cw19 hx2 vss 0.15f
Cw20 lclear_n vss 0.15f
Cw21 lout_n vss 0.15f
Cw22 lout_p vss 0.15f
Cw23 lset_n vss 0.15f
Cw24 lstate vss 0.15f
Cw25 lstate_foot vss 0.15f
Cw26 lstate_n vss 0.15f
Cw27 lstate_n_foot vss 0.15f
Cw28 ltail vss 0.15f
Cw29 lx1 vss 0.15f
Cw30 lx2 vss 0.15f
Cw31 nbias vss 0.15f
Cw32 nbias_top vss 0.15f
Cw33 ntail vss 0.15f
Cw34 nx1 vss 0.15f
Cw35 nx2 vss 0.15f
Cw36 nzero vss 0.15f
Cw37 pbias vss 0.15f
Cw38 pbias_bottom vss 0.15f
Cw39 pm0_15 vss 0.15f
Cw40 pm8_9 vss 0.15f
Cw41 pm8_11 vss 0.15f
Cw42 pm8_15 vss 0.15f
Cw43 pm10_11 vss 0.15f
Cw44 pm12_13 vss 0.15f
Cw45 pm12_15 vss 0.15f
Cw46 pm14_15 vss 0.15f
Cw47 pm16_17 vss 0.15f
Cw48 pm16_19 vss 0.15f
Cw49 pm16_23 vss 0.15f
Cw50 pm16_31 vss 0.15f
Cw51 pm18_19 vss 0.15f
Cw52 pm20_21 vss 0.15f
Cw53 pm20_23 vss 0.15f
Cw54 pm22_23 vss 0.15f
Cw55 preset_en_b vss 0.15f
Cw56 preset_tap vss 0.15f
Cw57 ptail vss 0.15f
Cw58 px1 vss 0.15f
Cw59 px2 vss 0.15f
Cw60 pzero vss 0.15f
Cw61 rung1 vss 0.15f
Cw62 rung2 vss 0.15f
Cw63 rung3 vss 0.15f
Cw64 rung4 vss 0.15f
Cw65 rung5 vss 0.15f
Cw66 rung6 vss 0.15f
Cw67 rung7 vss 0.15f
Cw68 rung8 vss 0.15f
Cw69 rung9 vss 0.15f
Cw70 rung10 vss 0.15f
Cw71 rung11 vss 0.15f
Cw72 rung12 vss 0.15f
Cw73 rung13 vss 0.15f
Cw74 rung14 vss 0.15f
Cw75 rung15 vss 0.15f
Cw76 rung16 vss 0.15f
Cw77 rung17 vss 0.15f
Cw78 rung18 vss 0.15f
Cw79 rung19 vss 0.15f
Cw80 rung20 vss 0.15f
Cw81 rung21 vss 0.15f
Cw82 rung22 vss 0.15f
Cw83 rung23 vss 0.15f
Cw84 rung24 vss 0.15f
Cw85 rung25 vss 0.15f
Cw86 rung26 vss 0.15f
Cw87 rung27 vss 0.15f
Cw88 rung28 vss 0.15f
Cw89 rung29 vss 0.15f
Cw90 rung30 vss 0.15f
Cw91 rung31 vss 0.15f
Cw92 rung32 vss 0.15f
Cw93 rung33 vss 0.15f
Cw94 rung34 vss 0.15f
Cw95 rung35 vss 0.15f
Cw96 rung36 vss 0.15f
Cw97 rung37 vss 0.15f
Cw98 rung38 vss 0.15f
Cw99 rung39 vss 0.15f
Cw100 rung40 vss 0.15f
Cw101 rung41 vss 0.15f
Cw102 rung42 vss 0.15f
Cw103 rung43 vss 0.15f
Cw104 rung44 vss 0.15f
Cw105 rung45 vss 0.15f
Cw106 rung46 vss 0.15f
Cw107 rung47 vss 0.15f
Cw108 rung48 vss 0.15f
Cw109 rung49 vss 0.15f
Cw110 rung50 vss 0.15f
Cw111 rung51 vss 0.15f
Cw112 rung52 vss 0.15f
Cw113 rung53 vss 0.15f
Cw114 rung54 vss 0.15f
Cw115 rung55 vss 0.15f
Cw116 sample_n vss 0.15f
Cw117 sample_p vss 0.15f
Cw118 tap0_b vss 0.15f
Cw119 tap1_b vss 0.15f
Cw120 tap2_b vss 0.15f
Cw121 tap3_b vss 0.15f
Cw122 tap4_b vss 0.15f
Cw123 thstate_n vss 0.15f
Cw124 tlstate vss 0.15f
Cw125 tm0_15 vss 0.15f
Cw126 tm8_9 vss 0.15f
Cw127 tm8_11 vss 0.15f
Cw128 tm8_15 vss 0.15f
Cw129 tm10_11 vss 0.15f
Cw130 tm12_13 vss 0.15f
Cw131 tm12_15 vss 0.15f
Cw132 tm14_15 vss 0.15f
Cw133 tm16_17 vss 0.15f
Cw134 tm16_19 vss 0.15f
Cw135 tm16_23 vss 0.15f
Cw136 tm16_31 vss 0.15f
Cw137 tm18_19 vss 0.15f
Cw138 tm20_21 vss 0.15f
Cw139 tm20_23 vss 0.15f
Cw140 tm22_23 vss 0.15f
Cw141 track0_b vss 0.15f
Cw142 track1_b vss 0.15f
Cw143 track2_b vss 0.15f
Cw144 track3_b vss 0.15f
Cw145 track4_b vss 0.15f
Cw146 track_tap vss 0.15f
Cw147 tsample_mid1 vss 0.15f
Cw148 tsample_mid2 vss 0.15f
Cw149 tsample_n vss 0.15f
Cw150 tsample_p vss 0.15f
Cw151 tsample_p_b vss 0.15f
Cw152 tdelay1 vss 0.15f
Cw153 tdelay2 vss 0.15f
Cw154 tdelay3 vss 0.15f
Cw155 tdelay4 vss 0.15f
.ends
