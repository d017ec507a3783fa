* ==========================================================================
* trim_dac.spice : 6-bit segmented body trim string DAC
* ==========================================================================

.subckt trim_dac CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VB1 VB2 VMID VDD VSS

* --------------------------------------------------------------------------
* Code inverters
* --------------------------------------------------------------------------
xinv0n           code0_b CODE0 VSS VSS                      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static input
xinv0p           code0_b CODE0 VDD VDD                      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for a mid threshold
xinv1n           code1_b CODE1 VSS VSS                      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static input
xinv1p           code1_b CODE1 VDD VDD                      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for a mid threshold
xinv2n           code2_b CODE2 VSS VSS                      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static input
xinv2p           code2_b CODE2 VDD VDD                      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for a mid threshold
xinv3n           code3_b CODE3 VSS VSS                      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static input
xinv3p           code3_b CODE3 VDD VDD                      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for a mid threshold
xinv4n           code4_b CODE4 VSS VSS                      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static input
xinv4p           code4_b CODE4 VDD VDD                      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for a mid threshold
xinv5n           code5_b CODE5 VSS VSS                      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static input
xinv5p           code5_b CODE5 VDD VDD                      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for a mid threshold

* --------------------------------------------------------------------------
* Coarse string
* --------------------------------------------------------------------------
* Eight segments of 8 LSB (1.92 kohm each) carry about 20 uA, and VMID is
* the node between the fourth and fifth. Each output has its own fine string
* of 24 kohm units switched across its segment. At 100 times the segment it
* shortens that segment by only 1%.

xrbottom         segment0 VSS VSS                           sky130_fd_pr__res_high_po   w=0.5  l=32.39
xrsegment0       segment1 segment0 VSS                      sky130_fd_pr__res_high_po   w=2    l=10.59
xrsegment1       segment2 segment1 VSS                      sky130_fd_pr__res_high_po   w=2    l=10.59
xrsegment2       segment3 segment2 VSS                      sky130_fd_pr__res_high_po   w=2    l=10.59
xrsegment3       VMID segment3 VSS                          sky130_fd_pr__res_high_po   w=2    l=10.59
xrsegment4       segment5 VMID VSS                          sky130_fd_pr__res_high_po   w=2    l=10.59
xrsegment5       segment6 segment5 VSS                      sky130_fd_pr__res_high_po   w=2    l=10.59
xrsegment6       segment7 segment6 VSS                      sky130_fd_pr__res_high_po   w=2    l=10.59
xrsegment7       segment8 segment7 VSS                      sky130_fd_pr__res_high_po   w=2    l=10.59
xrtop            VDD segment8 VSS                           sky130_fd_pr__res_high_po   w=0.5  l=77.33

* --------------------------------------------------------------------------
* VB1 path, code
* --------------------------------------------------------------------------
* Segment ends
xup_bottom3_0    up_bottom3_0 code3_b segment0 VSS          sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xup_bottom3_1    up_bottom3_0 CODE3 segment1 VSS            sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xup_bottom3_2    up_bottom3_1 code3_b segment2 VSS          sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xup_bottom3_3    up_bottom3_1 CODE3 segment3 VSS            sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xup_bottom3_4    up_bottom3_2 code3_b VMID VSS              sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xup_bottom3_5    up_bottom3_2 CODE3 segment5 VSS            sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xup_bottom3_6    up_bottom3_3 code3_b segment6 VSS          sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xup_bottom3_7    up_bottom3_3 CODE3 segment7 VSS            sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xup_bottom4_0    up_bottom4_0 code4_b up_bottom3_0 VSS      sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xup_bottom4_1    up_bottom4_0 CODE4 up_bottom3_1 VSS        sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xup_bottom4_2    up_bottom4_1 code4_b up_bottom3_2 VSS      sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xup_bottom4_3    up_bottom4_1 CODE4 up_bottom3_3 VSS        sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xup_bottom5_0    up_bottom code5_b up_bottom4_0 VSS         sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xup_bottom5_1    up_bottom CODE5 up_bottom4_1 VSS           sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold

xup_top3_0       up_top3_0 code3_b segment1 VSS             sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xup_top3_1       up_top3_0 CODE3 segment2 VSS               sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xup_top3_2       up_top3_1 code3_b segment3 VSS             sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xup_top3_3       up_top3_1 CODE3 VMID VSS                   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xup_top3_4       up_top3_2 code3_b segment5 VSS             sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xup_top3_5       up_top3_2 CODE3 segment6 VSS               sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xup_top3_6       up_top3_3 code3_b segment7 VSS             sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xup_top3_7       up_top3_3 CODE3 segment8 VSS               sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xup_top4_0       up_top4_0 code4_b up_top3_0 VSS            sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xup_top4_1       up_top4_0 CODE4 up_top3_1 VSS              sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xup_top4_2       up_top4_1 code4_b up_top3_2 VSS            sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xup_top4_3       up_top4_1 CODE4 up_top3_3 VSS              sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xup_top5_0       up_top code5_b up_top4_0 VSS               sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xup_top5_1       up_top CODE5 up_top4_1 VSS                 sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold

* Fine string
* The end pieces are half a unit less the three tree switches on their side
* (about 2.2 kohm), so the path from segment end to segment end is exactly
* eight units and each code sits half an LSB inside its segment.
xup_fine0        up_fine1 up_fine0 VSS                      sky130_fd_pr__res_high_po   w=0.35 l=23.16
xup_fine1        up_fine2 up_fine1 VSS                      sky130_fd_pr__res_high_po   w=0.35 l=23.16
xup_fine2        up_fine3 up_fine2 VSS                      sky130_fd_pr__res_high_po   w=0.35 l=23.16
xup_fine3        up_fine4 up_fine3 VSS                      sky130_fd_pr__res_high_po   w=0.35 l=23.16
xup_fine4        up_fine5 up_fine4 VSS                      sky130_fd_pr__res_high_po   w=0.35 l=23.16
xup_fine5        up_fine6 up_fine5 VSS                      sky130_fd_pr__res_high_po   w=0.35 l=23.16
xup_fine6        up_fine7 up_fine6 VSS                      sky130_fd_pr__res_high_po   w=0.35 l=23.16
xup_end0         up_fine0 up_bottom VSS                     sky130_fd_pr__res_high_po   w=0.35 l=8.88
xup_end1         up_top up_fine7 VSS                        sky130_fd_pr__res_high_po   w=0.35 l=8.88

* Fine tap
xup_tap0_0       up_tap0_0 code0_b up_fine0 VSS             sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no DC current, settling only
xup_tap0_1       up_tap0_0 CODE0 up_fine1 VSS               sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup_tap0_2       up_tap0_1 code0_b up_fine2 VSS             sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no DC current, settling only
xup_tap0_3       up_tap0_1 CODE0 up_fine3 VSS               sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup_tap0_4       up_tap0_2 code0_b up_fine4 VSS             sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no DC current, settling only
xup_tap0_5       up_tap0_2 CODE0 up_fine5 VSS               sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup_tap0_6       up_tap0_3 code0_b up_fine6 VSS             sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no DC current, settling only
xup_tap0_7       up_tap0_3 CODE0 up_fine7 VSS               sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup_tap1_0       up_tap1_0 code1_b up_tap0_0 VSS            sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no DC current, settling only
xup_tap1_1       up_tap1_0 CODE1 up_tap0_1 VSS              sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup_tap1_2       up_tap1_1 code1_b up_tap0_2 VSS            sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no DC current, settling only
xup_tap1_3       up_tap1_1 CODE1 up_tap0_3 VSS              sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xup_tap2_0       VB1 code2_b up_tap1_0 VSS                  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no DC current, settling only
xup_tap2_1       VB1 CODE2 up_tap1_1 VSS                    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold

* --------------------------------------------------------------------------
* VB2 path, complementary code
* --------------------------------------------------------------------------
* Segment ends
xdown_bottom3_0  down_bottom3_0 CODE3 segment0 VSS          sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xdown_bottom3_1  down_bottom3_0 code3_b segment1 VSS        sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xdown_bottom3_2  down_bottom3_1 CODE3 segment2 VSS          sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xdown_bottom3_3  down_bottom3_1 code3_b segment3 VSS        sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xdown_bottom3_4  down_bottom3_2 CODE3 VMID VSS              sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xdown_bottom3_5  down_bottom3_2 code3_b segment5 VSS        sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xdown_bottom3_6  down_bottom3_3 CODE3 segment6 VSS          sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xdown_bottom3_7  down_bottom3_3 code3_b segment7 VSS        sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xdown_bottom4_0  down_bottom4_0 CODE4 down_bottom3_0 VSS    sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xdown_bottom4_1  down_bottom4_0 code4_b down_bottom3_1 VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xdown_bottom4_2  down_bottom4_1 CODE4 down_bottom3_2 VSS    sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xdown_bottom4_3  down_bottom4_1 code4_b down_bottom3_3 VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xdown_bottom5_0  down_bottom CODE5 down_bottom4_0 VSS       sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xdown_bottom5_1  down_bottom code5_b down_bottom4_1 VSS     sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold

xdown_top3_0     down_top3_0 CODE3 segment1 VSS             sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xdown_top3_1     down_top3_0 code3_b segment2 VSS           sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xdown_top3_2     down_top3_1 CODE3 segment3 VSS             sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xdown_top3_3     down_top3_1 code3_b VMID VSS               sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xdown_top3_4     down_top3_2 CODE3 segment5 VSS             sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xdown_top3_5     down_top3_2 code3_b segment6 VSS           sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xdown_top3_6     down_top3_3 CODE3 segment7 VSS             sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xdown_top3_7     down_top3_3 code3_b segment8 VSS           sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xdown_top4_0     down_top4_0 CODE4 down_top3_0 VSS          sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xdown_top4_1     down_top4_0 code4_b down_top3_1 VSS        sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xdown_top4_2     down_top4_1 CODE4 down_top3_2 VSS          sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xdown_top4_3     down_top4_1 code4_b down_top3_3 VSS        sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold
xdown_top5_0     down_top CODE5 down_top4_0 VSS             sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series about 2 kohm
xdown_top5_1     down_top code5_b down_top4_1 VSS           sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt for 0.75 V at ss_cold

* Fine string
* The end pieces are half a unit less the three tree switches on their side
* (about 2.2 kohm), so the path from segment end to segment end is exactly
* eight units and each code sits half an LSB inside its segment.
xdown_fine0      down_fine1 down_fine0 VSS                  sky130_fd_pr__res_high_po   w=0.35 l=23.16
xdown_fine1      down_fine2 down_fine1 VSS                  sky130_fd_pr__res_high_po   w=0.35 l=23.16
xdown_fine2      down_fine3 down_fine2 VSS                  sky130_fd_pr__res_high_po   w=0.35 l=23.16
xdown_fine3      down_fine4 down_fine3 VSS                  sky130_fd_pr__res_high_po   w=0.35 l=23.16
xdown_fine4      down_fine5 down_fine4 VSS                  sky130_fd_pr__res_high_po   w=0.35 l=23.16
xdown_fine5      down_fine6 down_fine5 VSS                  sky130_fd_pr__res_high_po   w=0.35 l=23.16
xdown_fine6      down_fine7 down_fine6 VSS                  sky130_fd_pr__res_high_po   w=0.35 l=23.16
xdown_end0       down_fine0 down_bottom VSS                 sky130_fd_pr__res_high_po   w=0.35 l=8.88
xdown_end1       down_top down_fine7 VSS                    sky130_fd_pr__res_high_po   w=0.35 l=8.88

* Fine tap
xdown_tap0_0     down_tap0_0 CODE0 down_fine0 VSS           sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no DC current, settling only
xdown_tap0_1     down_tap0_0 code0_b down_fine1 VSS         sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown_tap0_2     down_tap0_1 CODE0 down_fine2 VSS           sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no DC current, settling only
xdown_tap0_3     down_tap0_1 code0_b down_fine3 VSS         sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown_tap0_4     down_tap0_2 CODE0 down_fine4 VSS           sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no DC current, settling only
xdown_tap0_5     down_tap0_2 code0_b down_fine5 VSS         sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown_tap0_6     down_tap0_3 CODE0 down_fine6 VSS           sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no DC current, settling only
xdown_tap0_7     down_tap0_3 code0_b down_fine7 VSS         sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown_tap1_0     down_tap1_0 CODE1 down_tap0_0 VSS          sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no DC current, settling only
xdown_tap1_1     down_tap1_0 code1_b down_tap0_1 VSS        sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown_tap1_2     down_tap1_1 CODE1 down_tap0_2 VSS          sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no DC current, settling only
xdown_tap1_3     down_tap1_1 code1_b down_tap0_3 VSS        sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold
xdown_tap2_0     VB2 CODE2 down_tap1_0 VSS                  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no DC current, settling only
xdown_tap2_1     VB2 code2_b down_tap1_1 VSS                sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low vt for 0.75 V at ss_cold

* --------------------------------------------------------------------------
* Output decoupling
* --------------------------------------------------------------------------
* 2 pF holds each body against LO kickback through the switch wells. The
* fine tap source resistance is at most about 60 kohm, so a full-scale step
* settles to LSB/2 in about 0.35 us.

xdecouple_vb1    VB1 VSS                                    sky130_fd_pr__cap_mim_m3_1  w=32 l=32
xdecouple_vb2    VB2 VSS                                    sky130_fd_pr__cap_mim_m3_1  w=32 l=32
xdecouple_vmid   VMID VSS                                   sky130_fd_pr__cap_mim_m3_1  w=32 l=32

.ends trim_dac
