.subckt varlin_mux_tree t0 t1 t2 t3 t4 t5 t6 t7 t8 s1 s2 s3 s5 s6 s7
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fsel0 fsel1 fsel2 fsel3 fsel4
+ vl vu r1 r2 r3 vdd vss

* Every switch is a lone NMOS. The inputs stay between 0.07 and 0.41 V, where a
* PMOS would add only leakage and charge. NMOS switches keep minimum length
* because this kit's NMOS leaks more in the off state at longer L.

* SEGMENT SELECT DRIVERS
xseg0_inp segb0 seg0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum size, light load on the register
xseg0_inn segb0 seg0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum size
xseg0_drp segg0 segb0 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 ; off in power-down, long L for low leakage
xseg0_drn segg0 segb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; opens two 8 um switches fast
xseg1_inp segb1 seg1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xseg1_inn segb1 seg1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xseg1_drp segg1 segb1 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xseg1_drn segg1 segb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xseg2_inp segb2 seg2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xseg2_inn segb2 seg2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xseg2_drp segg2 segb2 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xseg2_drn segg2 segb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xseg3_inp segb3 seg3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xseg3_inn segb3 seg3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xseg3_drp segg3 segb3 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xseg3_drn segg3 segb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xseg4_inp segb4 seg4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xseg4_inn segb4 seg4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xseg4_drp segg4 segb4 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xseg4_drn segg4 segb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xseg5_inp segb5 seg5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xseg5_inn segb5 seg5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xseg5_drp segg5 segb5 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xseg5_drn segg5 segb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xseg6_inp segb6 seg6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xseg6_inn segb6 seg6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xseg6_drp segg6 segb6 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xseg6_drn segg6 segb6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xseg7_inp segb7 seg7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xseg7_inn segb7 seg7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xseg7_drp segg7 segb7 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xseg7_drn segg7 segb7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* FLASH SELECT DRIVERS
xfsel0_inp fselb0 fsel0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xfsel0_inn fselb0 fsel0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xfsel0_drp fselg0 fselb0 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ; as xseg0_drp, for three small gates
xfsel0_drn fselg0 fselb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as xseg0_drn, for three small gates
xfsel1_inp fselb1 fsel1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xfsel1_inn fselb1 fsel1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xfsel1_drp fselg1 fselb1 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xfsel1_drn fselg1 fselb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xfsel2_inp fselb2 fsel2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xfsel2_inn fselb2 fsel2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xfsel2_drp fselg2 fselb2 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xfsel2_drn fselg2 fselb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xfsel3_inp fselb3 fsel3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xfsel3_inn fselb3 fsel3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xfsel3_drp fselg3 fselb3 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xfsel3_drn fselg3 fselb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xfsel4_inp fselb4 fsel4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xfsel4_inn fselb4 fsel4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xfsel4_drp fselg4 fselb4 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xfsel4_drn fselg4 fselb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* SEGMENT LOW END
xlow0 t0 segg0 vl vss sg13_lv_nmos w=8u l=0.13u ng=2 ; under 1 kOhm at slow with 0.40 V on the switch
xlow1 t1 segg1 vl vss sg13_lv_nmos w=8u l=0.13u ng=2 ; same as xlow0
xlow2 t2 segg2 vl vss sg13_lv_nmos w=8u l=0.13u ng=2 ; same as xlow0
xlow3 t3 segg3 vl vss sg13_lv_nmos w=8u l=0.13u ng=2 ; same as xlow0
xlow4 t4 segg4 vl vss sg13_lv_nmos w=8u l=0.13u ng=2 ; same as xlow0
xlow5 t5 segg5 vl vss sg13_lv_nmos w=8u l=0.13u ng=2 ; same as xlow0
xlow6 t6 segg6 vl vss sg13_lv_nmos w=8u l=0.13u ng=2 ; same as xlow0
xlow7 t7 segg7 vl vss sg13_lv_nmos w=8u l=0.13u ng=2 ; same as xlow0

* SEGMENT HIGH END
xhigh0 t1 segg0 vu vss sg13_lv_nmos w=8u l=0.13u ng=2 ; same as xlow0
xhigh1 t2 segg1 vu vss sg13_lv_nmos w=8u l=0.13u ng=2 ; same as xlow0
xhigh2 t3 segg2 vu vss sg13_lv_nmos w=8u l=0.13u ng=2 ; same as xlow0
xhigh3 t4 segg3 vu vss sg13_lv_nmos w=8u l=0.13u ng=2 ; same as xlow0
xhigh4 t5 segg4 vu vss sg13_lv_nmos w=8u l=0.13u ng=2 ; same as xlow0
xhigh5 t6 segg5 vu vss sg13_lv_nmos w=8u l=0.13u ng=2 ; same as xlow0
xhigh6 t7 segg6 vu vss sg13_lv_nmos w=8u l=0.13u ng=2 ; same as xlow0
xhigh7 t8 segg7 vu vss sg13_lv_nmos w=8u l=0.13u ng=2 ; same as xlow0

* FLASH REFERENCES
* While s4 settles for C5, r1 and r2 are parked on vl and r3 on vu, which the break ladder
* drives. The sub ladder then carries C5 alone and settles in four cycles, and r1 to r3
* have four cycles for a hop of at most six units onto their fine taps.

* FLASH REFERENCE R1
xref1_coarse_low t1 fselg0 r1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small, for low leakage and charge on the sub-ladder taps
xref1_coarse_high t5 fselg1 r1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xref1_coarse_low
xref1_fine_low s1 fselg2 r1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xref1_coarse_low
xref1_fine_high s5 fselg3 r1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xref1_coarse_low
xref1_park vl fselg4 r1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xref1_coarse_low

* FLASH REFERENCE R2
xref2_coarse_low t2 fselg0 r2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xref1_coarse_low
xref2_coarse_high t6 fselg1 r2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xref1_coarse_low
xref2_fine_low s2 fselg2 r2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xref1_coarse_low
xref2_fine_high s6 fselg3 r2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xref1_coarse_low
xref2_park vl fselg4 r2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xref1_coarse_low

* FLASH REFERENCE R3
xref3_coarse_low t3 fselg0 r3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xref1_coarse_low
xref3_coarse_high t7 fselg1 r3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xref1_coarse_low
xref3_fine_low s3 fselg2 r3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xref1_coarse_low
xref3_fine_high s7 fselg3 r3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xref1_coarse_low
xref3_park vu fselg4 r3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xref1_coarse_low

.ends varlin_mux_tree
