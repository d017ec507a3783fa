* ==========================================================================
* mixer.spice : 25% passive quad with AC-coupled LO drivers
* ==========================================================================

.subckt mixer RFP RFN BBP BBN LOP LON VG VB1 VB2 VBR VDD VSS

* --------------------------------------------------------------------------
* LO drivers
* --------------------------------------------------------------------------
* Two stages keep the pulse a high pulse. The first stage is driven straight
* from the 50 ohm LO line, so it can be large, which keeps its threshold
* mismatch and the LOP-to-LON pulse-width error small.

* LOP chain
xlop1n lop1 LOP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3    ; 16 um, sharp n1 fall, sigma Vt 1.2 mV
xlop1p lop1 LOP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3    ; 40 um, n1 rise 60 ps into 80 um
xlop2n lop2 lop1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=36.6 ps=36.6   ; 16 um, gate fall 31 ps
xlop2p lop2 lop1 VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6 ; 64 um, gate rise 35 ps

* LON chain
xlon1n lon1 LON VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3    ; mirror of xlop1n
xlon1p lon1 LON VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3    ; mirror of xlop1p
xlon2n lon2 lon1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=36.6 ps=36.6   ; mirror of xlop2n
xlon2p lon2 lon1 VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6 ; mirror of xlop2p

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
xa1 RFP gate_p BBP VB1 sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=4.06 as=4.06 pd=30.3 ps=30.3      ; 2 x 14 um, Ron 48 ohm at 2.13 V gate
xa2 RFP gate_p BBP VB1 sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=4.06 as=4.06 pd=30.3 ps=30.3      ; second half of A

* switch B, RFP to BBN, tuned body VB2
xb1 RFP gate_n BBN VB2 sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=4.06 as=4.06 pd=30.3 ps=30.3      ; equal to A
xb2 RFP gate_n BBN VB2 sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=4.06 as=4.06 pd=30.3 ps=30.3      ; second half of B

* switch C, RFN to BBN
xc1 RFN gate_p BBN VBR sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=4.06 as=4.06 pd=30.3 ps=30.3      ; equal to A
xc2 RFN gate_p BBN VBR sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=4.06 as=4.06 pd=30.3 ps=30.3      ; second half of C

* switch D, RFN to BBP
xd1 RFN gate_n BBP VBR sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=4.06 as=4.06 pd=30.3 ps=30.3      ; equal to A
xd2 RFN gate_n BBP VBR sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=4.06 as=4.06 pd=30.3 ps=30.3      ; second half of D

.ends mixer
