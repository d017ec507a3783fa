* ==========================================================================
* trim_dac.spice : 6-bit body trim string DAC
* ==========================================================================

.subckt trim_dac CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VB1 VB2 VMID VDD VSS

* --------------------------------------------------------------------------
* Code inverters
* --------------------------------------------------------------------------
xinv0n code0_b CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static input
xinv0p code0_b CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice n for a mid threshold
xinv1n code1_b CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static input
xinv1p code1_b CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice n for a mid threshold
xinv2n code2_b CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static input
xinv2p code2_b CODE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice n for a mid threshold
xinv3n code3_b CODE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static input
xinv3p code3_b CODE3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice n for a mid threshold
xinv4n code4_b CODE4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static input
xinv4p code4_b CODE4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice n for a mid threshold
xinv5n code5_b CODE5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static input
xinv5p code5_b CODE5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice n for a mid threshold

* --------------------------------------------------------------------------
* Resistor string
* --------------------------------------------------------------------------
* About 20 uA flows through 90 kohm. Each unit is 240 ohm (4.8 mV), and the
* unit between taps 31 and 32 is split in two halves so that VMID is a tap.
* The wide units keep the contact head a third of each unit.

xrbottom tap0 VSS VSS sky130_fd_pr__res_high_po w=0.5 l=32.58
xr0 tap1 tap0 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr1 tap2 tap1 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr2 tap3 tap2 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr3 tap4 tap3 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr4 tap5 tap4 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr5 tap6 tap5 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr6 tap7 tap6 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr7 tap8 tap7 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr8 tap9 tap8 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr9 tap10 tap9 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr10 tap11 tap10 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr11 tap12 tap11 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr12 tap13 tap12 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr13 tap14 tap13 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr14 tap15 tap14 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr15 tap16 tap15 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr16 tap17 tap16 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr17 tap18 tap17 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr18 tap19 tap18 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr19 tap20 tap19 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr20 tap21 tap20 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr21 tap22 tap21 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr22 tap23 tap22 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr23 tap24 tap23 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr24 tap25 tap24 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr25 tap26 tap25 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr26 tap27 tap26 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr27 tap28 tap27 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr28 tap29 tap28 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr29 tap30 tap29 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr30 tap31 tap30 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xrmid_low VMID tap31 VSS sky130_fd_pr__res_high_po w=8 l=1.683
xrmid_high tap32 VMID VSS sky130_fd_pr__res_high_po w=8 l=1.683
xr32 tap33 tap32 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr33 tap34 tap33 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr34 tap35 tap34 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr35 tap36 tap35 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr36 tap37 tap36 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr37 tap38 tap37 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr38 tap39 tap38 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr39 tap40 tap39 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr40 tap41 tap40 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr41 tap42 tap41 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr42 tap43 tap42 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr43 tap44 tap43 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr44 tap45 tap44 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr45 tap46 tap45 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr46 tap47 tap46 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr47 tap48 tap47 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr48 tap49 tap48 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr49 tap50 tap49 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr50 tap51 tap50 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr51 tap52 tap51 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr52 tap53 tap52 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr53 tap54 tap53 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr54 tap55 tap54 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr55 tap56 tap55 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr56 tap57 tap56 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr57 tap58 tap57 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr58 tap59 tap58 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr59 tap60 tap59 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr60 tap61 tap60 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr61 tap62 tap61 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xr62 tap63 tap62 VSS sky130_fd_pr__res_high_po w=4 l=1.683
xrtop VDD tap63 VSS sky130_fd_pr__res_high_po w=0.5 l=77.53

* --------------------------------------------------------------------------
* VB1 tree, tap at the code
* --------------------------------------------------------------------------
* up bit 0
xup0_0 up1_0 code0_b tap0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_1 up1_0 CODE0 tap1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_2 up1_1 code0_b tap2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_3 up1_1 CODE0 tap3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_4 up1_2 code0_b tap4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_5 up1_2 CODE0 tap5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_6 up1_3 code0_b tap6 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_7 up1_3 CODE0 tap7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_8 up1_4 code0_b tap8 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_9 up1_4 CODE0 tap9 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_10 up1_5 code0_b tap10 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_11 up1_5 CODE0 tap11 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_12 up1_6 code0_b tap12 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_13 up1_6 CODE0 tap13 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_14 up1_7 code0_b tap14 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_15 up1_7 CODE0 tap15 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_16 up1_8 code0_b tap16 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_17 up1_8 CODE0 tap17 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_18 up1_9 code0_b tap18 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_19 up1_9 CODE0 tap19 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_20 up1_10 code0_b tap20 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_21 up1_10 CODE0 tap21 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_22 up1_11 code0_b tap22 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_23 up1_11 CODE0 tap23 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_24 up1_12 code0_b tap24 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_25 up1_12 CODE0 tap25 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_26 up1_13 code0_b tap26 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_27 up1_13 CODE0 tap27 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_28 up1_14 code0_b tap28 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_29 up1_14 CODE0 tap29 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_30 up1_15 code0_b tap30 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_31 up1_15 CODE0 tap31 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_32 up1_16 code0_b tap32 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_33 up1_16 CODE0 tap33 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_34 up1_17 code0_b tap34 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_35 up1_17 CODE0 tap35 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_36 up1_18 code0_b tap36 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_37 up1_18 CODE0 tap37 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_38 up1_19 code0_b tap38 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_39 up1_19 CODE0 tap39 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_40 up1_20 code0_b tap40 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_41 up1_20 CODE0 tap41 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_42 up1_21 code0_b tap42 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_43 up1_21 CODE0 tap43 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_44 up1_22 code0_b tap44 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_45 up1_22 CODE0 tap45 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_46 up1_23 code0_b tap46 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_47 up1_23 CODE0 tap47 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_48 up1_24 code0_b tap48 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_49 up1_24 CODE0 tap49 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_50 up1_25 code0_b tap50 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_51 up1_25 CODE0 tap51 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_52 up1_26 code0_b tap52 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_53 up1_26 CODE0 tap53 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_54 up1_27 code0_b tap54 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_55 up1_27 CODE0 tap55 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_56 up1_28 code0_b tap56 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_57 up1_28 CODE0 tap57 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_58 up1_29 code0_b tap58 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_59 up1_29 CODE0 tap59 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_60 up1_30 code0_b tap60 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_61 up1_30 CODE0 tap61 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup0_62 up1_31 code0_b tap62 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup0_63 up1_31 CODE0 tap63 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm

* up bit 1
xup1_0 up2_0 code1_b up1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup1_1 up2_0 CODE1 up1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup1_2 up2_1 code1_b up1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup1_3 up2_1 CODE1 up1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup1_4 up2_2 code1_b up1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup1_5 up2_2 CODE1 up1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup1_6 up2_3 code1_b up1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup1_7 up2_3 CODE1 up1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup1_8 up2_4 code1_b up1_8 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup1_9 up2_4 CODE1 up1_9 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup1_10 up2_5 code1_b up1_10 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup1_11 up2_5 CODE1 up1_11 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup1_12 up2_6 code1_b up1_12 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup1_13 up2_6 CODE1 up1_13 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup1_14 up2_7 code1_b up1_14 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup1_15 up2_7 CODE1 up1_15 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup1_16 up2_8 code1_b up1_16 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup1_17 up2_8 CODE1 up1_17 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup1_18 up2_9 code1_b up1_18 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup1_19 up2_9 CODE1 up1_19 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup1_20 up2_10 code1_b up1_20 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup1_21 up2_10 CODE1 up1_21 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup1_22 up2_11 code1_b up1_22 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup1_23 up2_11 CODE1 up1_23 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup1_24 up2_12 code1_b up1_24 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup1_25 up2_12 CODE1 up1_25 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup1_26 up2_13 code1_b up1_26 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup1_27 up2_13 CODE1 up1_27 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup1_28 up2_14 code1_b up1_28 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup1_29 up2_14 CODE1 up1_29 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup1_30 up2_15 code1_b up1_30 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup1_31 up2_15 CODE1 up1_31 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm

* up bit 2
xup2_0 up3_0 code2_b up2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup2_1 up3_0 CODE2 up2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup2_2 up3_1 code2_b up2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup2_3 up3_1 CODE2 up2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup2_4 up3_2 code2_b up2_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup2_5 up3_2 CODE2 up2_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup2_6 up3_3 code2_b up2_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup2_7 up3_3 CODE2 up2_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup2_8 up3_4 code2_b up2_8 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup2_9 up3_4 CODE2 up2_9 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup2_10 up3_5 code2_b up2_10 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup2_11 up3_5 CODE2 up2_11 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup2_12 up3_6 code2_b up2_12 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup2_13 up3_6 CODE2 up2_13 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup2_14 up3_7 code2_b up2_14 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup2_15 up3_7 CODE2 up2_15 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm

* up bit 3
xup3_0 up4_0 code3_b up3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup3_1 up4_0 CODE3 up3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup3_2 up4_1 code3_b up3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup3_3 up4_1 CODE3 up3_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup3_4 up4_2 code3_b up3_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup3_5 up4_2 CODE3 up3_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup3_6 up4_3 code3_b up3_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup3_7 up4_3 CODE3 up3_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm

* up bit 4
xup4_0 up5_0 code4_b up4_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup4_1 up5_0 CODE4 up4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xup4_2 up5_1 code4_b up4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup4_3 up5_1 CODE4 up4_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm

* up bit 5
xup5_0 VB1 code5_b up5_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup5_1 VB1 CODE5 up5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm

* --------------------------------------------------------------------------
* VB2 tree, tap at the complementary code
* --------------------------------------------------------------------------
* down bit 0
xdown0_0 down1_0 CODE0 tap0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_1 down1_0 code0_b tap1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_2 down1_1 CODE0 tap2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_3 down1_1 code0_b tap3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_4 down1_2 CODE0 tap4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_5 down1_2 code0_b tap5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_6 down1_3 CODE0 tap6 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_7 down1_3 code0_b tap7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_8 down1_4 CODE0 tap8 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_9 down1_4 code0_b tap9 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_10 down1_5 CODE0 tap10 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_11 down1_5 code0_b tap11 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_12 down1_6 CODE0 tap12 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_13 down1_6 code0_b tap13 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_14 down1_7 CODE0 tap14 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_15 down1_7 code0_b tap15 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_16 down1_8 CODE0 tap16 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_17 down1_8 code0_b tap17 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_18 down1_9 CODE0 tap18 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_19 down1_9 code0_b tap19 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_20 down1_10 CODE0 tap20 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_21 down1_10 code0_b tap21 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_22 down1_11 CODE0 tap22 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_23 down1_11 code0_b tap23 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_24 down1_12 CODE0 tap24 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_25 down1_12 code0_b tap25 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_26 down1_13 CODE0 tap26 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_27 down1_13 code0_b tap27 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_28 down1_14 CODE0 tap28 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_29 down1_14 code0_b tap29 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_30 down1_15 CODE0 tap30 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_31 down1_15 code0_b tap31 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_32 down1_16 CODE0 tap32 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_33 down1_16 code0_b tap33 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_34 down1_17 CODE0 tap34 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_35 down1_17 code0_b tap35 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_36 down1_18 CODE0 tap36 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_37 down1_18 code0_b tap37 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_38 down1_19 CODE0 tap38 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_39 down1_19 code0_b tap39 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_40 down1_20 CODE0 tap40 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_41 down1_20 code0_b tap41 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_42 down1_21 CODE0 tap42 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_43 down1_21 code0_b tap43 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_44 down1_22 CODE0 tap44 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_45 down1_22 code0_b tap45 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_46 down1_23 CODE0 tap46 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_47 down1_23 code0_b tap47 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_48 down1_24 CODE0 tap48 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_49 down1_24 code0_b tap49 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_50 down1_25 CODE0 tap50 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_51 down1_25 code0_b tap51 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_52 down1_26 CODE0 tap52 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_53 down1_26 code0_b tap53 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_54 down1_27 CODE0 tap54 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_55 down1_27 code0_b tap55 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_56 down1_28 CODE0 tap56 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_57 down1_28 code0_b tap57 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_58 down1_29 CODE0 tap58 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_59 down1_29 code0_b tap59 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_60 down1_30 CODE0 tap60 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_61 down1_30 code0_b tap61 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown0_62 down1_31 CODE0 tap62 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown0_63 down1_31 code0_b tap63 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm

* down bit 1
xdown1_0 down2_0 CODE1 down1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown1_1 down2_0 code1_b down1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown1_2 down2_1 CODE1 down1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown1_3 down2_1 code1_b down1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown1_4 down2_2 CODE1 down1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown1_5 down2_2 code1_b down1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown1_6 down2_3 CODE1 down1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown1_7 down2_3 code1_b down1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown1_8 down2_4 CODE1 down1_8 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown1_9 down2_4 code1_b down1_9 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown1_10 down2_5 CODE1 down1_10 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown1_11 down2_5 code1_b down1_11 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown1_12 down2_6 CODE1 down1_12 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown1_13 down2_6 code1_b down1_13 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown1_14 down2_7 CODE1 down1_14 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown1_15 down2_7 code1_b down1_15 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown1_16 down2_8 CODE1 down1_16 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown1_17 down2_8 code1_b down1_17 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown1_18 down2_9 CODE1 down1_18 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown1_19 down2_9 code1_b down1_19 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown1_20 down2_10 CODE1 down1_20 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown1_21 down2_10 code1_b down1_21 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown1_22 down2_11 CODE1 down1_22 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown1_23 down2_11 code1_b down1_23 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown1_24 down2_12 CODE1 down1_24 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown1_25 down2_12 code1_b down1_25 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown1_26 down2_13 CODE1 down1_26 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown1_27 down2_13 code1_b down1_27 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown1_28 down2_14 CODE1 down1_28 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown1_29 down2_14 code1_b down1_29 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown1_30 down2_15 CODE1 down1_30 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown1_31 down2_15 code1_b down1_31 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm

* down bit 2
xdown2_0 down3_0 CODE2 down2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown2_1 down3_0 code2_b down2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown2_2 down3_1 CODE2 down2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown2_3 down3_1 code2_b down2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown2_4 down3_2 CODE2 down2_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown2_5 down3_2 code2_b down2_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown2_6 down3_3 CODE2 down2_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown2_7 down3_3 code2_b down2_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown2_8 down3_4 CODE2 down2_8 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown2_9 down3_4 code2_b down2_9 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown2_10 down3_5 CODE2 down2_10 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown2_11 down3_5 code2_b down2_11 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown2_12 down3_6 CODE2 down2_12 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown2_13 down3_6 code2_b down2_13 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown2_14 down3_7 CODE2 down2_14 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown2_15 down3_7 code2_b down2_15 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm

* down bit 3
xdown3_0 down4_0 CODE3 down3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown3_1 down4_0 code3_b down3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown3_2 down4_1 CODE3 down3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown3_3 down4_1 code3_b down3_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown3_4 down4_2 CODE3 down3_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown3_5 down4_2 code3_b down3_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown3_6 down4_3 CODE3 down3_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown3_7 down4_3 code3_b down3_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm

* down bit 4
xdown4_0 down5_0 CODE4 down4_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown4_1 down5_0 code4_b down4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm
xdown4_2 down5_1 CODE4 down4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown4_3 down5_1 code4_b down4_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm

* down bit 5
xdown5_0 VB2 CODE5 down5_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown5_1 VB2 code5_b down5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, 6 in series under 15 kohm

* --------------------------------------------------------------------------
* Output decoupling
* --------------------------------------------------------------------------
* 2 pF holds the body against LO kickback through the switch wells and
* settles in about 0.1 us (time constant) from the tap and tree resistance.

xdecouple_vb1 VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xdecouple_vb2 VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xdecouple_vmid VMID VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends trim_dac
