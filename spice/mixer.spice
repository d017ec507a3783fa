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
xlop1n lop1 LOP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.64 as=3.8 pd=17.32 ps=25.9         ; 16 um, sharp n1 fall, sigma Vt 1.2 mV
xlop1p lop1 LOP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=6.6 as=9.5 pd=41.32 ps=61.9          ; 40 um, n1 rise 60 ps into 80 um
xlop2n lop2 lop1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.64 as=3.22 pd=18.64 ps=23.22      ; 16 um, gate fall 31 ps
xlop2p lop2 lop1 VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=10.56 as=12.88 pd=66.64 ps=83.22    ; 64 um, gate rise 35 ps

* LON chain
xlon1n lon1 LON VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.64 as=3.8 pd=17.32 ps=25.9         ; mirror of xlop1n
xlon1p lon1 LON VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=6.6 as=9.5 pd=41.32 ps=61.9          ; mirror of xlop1p
xlon2n lon2 lon1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.64 as=3.22 pd=18.64 ps=23.22      ; mirror of xlop2n
xlon2p lon2 lon1 VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=10.56 as=12.88 pd=66.64 ps=83.22    ; mirror of xlop2p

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
