* ==========================================================================
* mixer.spice : 25% passive quad with AC-coupled LO drivers
* ==========================================================================

.subckt mixer RFP RFN BBP BBN LOP LON VG VB1 VB2 VBR VDD VSS

* Junction areas and perimeters are the drawn ones (layout/mixer_layout.tcl).
* Drains take the inner stripes, so ad is below as.

* --------------------------------------------------------------------------
* LO drivers
* --------------------------------------------------------------------------
* Two stages keep the pulse a high pulse. The first stage is driven straight
* from the 50 ohm LO line, so it can be large, which keeps its threshold
* mismatch and the LOP-to-LON pulse-width error small.

* LOP chain
xlop1n lop1 LOP VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.98 as=2.85 pd=13.32 ps=19.9    ; 12 um, sigma Vt 1.4 mV
xlop1p lop1 LOP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=4 ad=4.95 as=7.125 pd=31.32 ps=46.9    ; 30 um, balances xlop1n
xlop2n lop2 lop1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.98 as=2.56 pd=13.98 ps=18.56   ; 12 um, sized with xlop2p for the 25% window
xlop2p lop2 lop1 VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=6 ad=7.92 as=10.24 pd=49.98 ps=66.56   ; 48 um, three quarters of the first size, saves 1.8 mW at tt

* LON chain
xlon1n lon1 LON VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.98 as=2.85 pd=13.32 ps=19.9    ; mirror of xlop1n
xlon1p lon1 LON VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=4 ad=4.95 as=7.125 pd=31.32 ps=46.9    ; mirror of xlop1p
xlon2n lon2 lon1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.98 as=2.56 pd=13.98 ps=18.56    ; mirror of xlop2n
xlon2p lon2 lon1 VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=6 ad=7.92 as=10.24 pd=49.98 ps=66.56    ; mirror of xlop2p

* --------------------------------------------------------------------------
* Gate coupling and bias
* --------------------------------------------------------------------------
* The top plate faces the gate so the bottom-plate load sits on the driver.
* 10 kohm with 1.46 pF plus the gates settles the gate DC to VG in about
* 16 ns (time constant) and loads the 2.44 GHz drive by under 1%.

xcap_p gate_p lop2 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcap_n gate_n lon2 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xres_p gate_p VG VSS sky130_fd_pr__res_high_po w=0.35 l=9.8
xres_n gate_n VG VSS sky130_fd_pr__res_high_po w=0.35 l=9.8

* --------------------------------------------------------------------------
* Switch quad
* --------------------------------------------------------------------------
* Each switch is two equal halves for the common-centroid row, and each half
* sits in its own p-well, reached only through its body pin.

* switch A, RFP to BBP, tuned body VB1
xa1 RFP gate_p BBP VB1 sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.31 as=3.325 pd=15.32 ps=22.9        ; 2 x 14 um, Ron 56 ohm at tt
xa2 RFP gate_p BBP VB1 sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.31 as=3.325 pd=15.32 ps=22.9        ; second half of A

* switch B, RFP to BBN, tuned body VB2
xb1 RFP gate_n BBN VB2 sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.31 as=3.325 pd=15.32 ps=22.9        ; equal to A
xb2 RFP gate_n BBN VB2 sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.31 as=3.325 pd=15.32 ps=22.9        ; second half of B

* switch C, RFN to BBN
xc1 RFN gate_p BBN VBR sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.31 as=3.325 pd=15.32 ps=22.9        ; equal to A
xc2 RFN gate_p BBN VBR sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.31 as=3.325 pd=15.32 ps=22.9        ; second half of C

* switch D, RFN to BBP
xd1 RFN gate_n BBP VBR sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.31 as=3.325 pd=15.32 ps=22.9        ; equal to A
xd2 RFN gate_n BBP VBR sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.31 as=3.325 pd=15.32 ps=22.9        ; second half of D

.ends mixer
