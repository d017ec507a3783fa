* ==========================================================================
* im2_det.spice : auto-zeroed IM2 sign detector with StrongARM
* ==========================================================================
.subckt im2_det INP INN DET_AZ DET_CLK DET_OUT IB VDD VSS

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------
XMbp   IB     IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ takes IB, 10 uA
XMbc   nb     IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copies IB into the n-side diode
XMbn   nb     nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA reference of the tails

* reset level, a replica of the gain-stage output common mode
XMrf   vref   nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 15 uA, half a stage side current
XRrf   VDD    vref   VSS           sky130_fd_pr__res_high_po   w=0.35 l=57.1
XCrf   vref   VSS                  sky130_fd_pr__cap_mim_m3_1  w=20 l=20

* --------------------------------------------------------------------------
* Two-section low-pass, about 300 kHz
* --------------------------------------------------------------------------
XR1p   INP    f1p    VSS           sky130_fd_pr__res_high_po   w=1.41 l=29
XR1n   INN    f1n    VSS           sky130_fd_pr__res_high_po   w=1.41 l=29
XC1    f1p    f1n                  sky130_fd_pr__cap_mim_m3_1  w=100 l=100
XR2p   f1p    f2p    VSS           sky130_fd_pr__res_high_po   w=1.41 l=58
XR2n   f1n    f2n    VSS           sky130_fd_pr__res_high_po   w=1.41 l=58
XC2    f2p    f2n                  sky130_fd_pr__cap_mim_m3_1  w=71 l=71

* --------------------------------------------------------------------------
* First gain stage, output offset stored on XCs1p and XCs1n
* --------------------------------------------------------------------------
XMta   ta     nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=24 l=1 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 60 uA tail
XMa1   a1n    f2p    ta     VSS    sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ near weak inversion, gain about 17
XMa2   a1p    f2n    ta     VSS    sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ matched to XMa1
XRa1   VDD    a1n    VSS           sky130_fd_pr__res_high_po   w=0.35 l=28.1
XRa2   VDD    a1p    VSS           sky130_fd_pr__res_high_po   w=0.35 l=28.1
XCa    a1p    a1n                  sky130_fd_pr__cap_mim_m3_1  w=20 l=20
XCs1p  a1p    x2p                  sky130_fd_pr__cap_mim_m3_1  w=32 l=32
XCs1n  a1n    x2n                  sky130_fd_pr__cap_mim_m3_1  w=32 l=32

* --------------------------------------------------------------------------
* Second gain stage, output offset stored on XCs2p and XCs2n
* --------------------------------------------------------------------------
XMtb   tb     nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=24 l=1 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 60 uA tail
XMb1   a2n    x2p    tb     VSS    sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ same as the first stage
XMb2   a2p    x2n    tb     VSS    sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ matched to XMb1
XRb1   VDD    a2n    VSS           sky130_fd_pr__res_high_po   w=0.35 l=28.1
XRb2   VDD    a2p    VSS           sky130_fd_pr__res_high_po   w=0.35 l=28.1
XCb    a2p    a2n                  sky130_fd_pr__cap_mim_m3_1  w=20 l=20
XCs2p  a2p    x3p                  sky130_fd_pr__cap_mim_m3_1  w=32 l=32
XCs2n  a2n    x3n                  sky130_fd_pr__cap_mim_m3_1  w=32 l=32

* --------------------------------------------------------------------------
* Auto-zero switches to the reset level
* --------------------------------------------------------------------------
XMzi   azb    DET_AZ VSS    VSS    sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverter for the p-side gates
XMzip  azb    DET_AZ VDD    VDD    sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ inverter pull-up
XMs2pn x2p    DET_AZ vref   VSS    sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small for little injected charge
XMs2pp x2p    azb    vref   VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ conducts where the n side is weak
XMs2nn x2n    DET_AZ vref   VSS    sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ matched to XMs2pn
XMs2np x2n    azb    vref   VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ matched to XMs2pp
XMs3pn x3p    DET_AZ vref   VSS    sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMs2pn
XMs3pp x3p    azb    vref   VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMs2pp
XMs3nn x3n    DET_AZ vref   VSS    sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMs2pn
XMs3np x3n    azb    vref   VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMs2pp

* --------------------------------------------------------------------------
* StrongARM comparator
* --------------------------------------------------------------------------
XMct   ct     DET_CLK VSS   VSS    sky130_fd_pr__nfet_01v8     w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ clocked tail
XMc1   di1    x3p    ct     VSS    sky130_fd_pr__nfet_01v8     w=25 l=1 nf=5 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ 25 um2 for offset
XMc2   di2    x3n    ct     VSS    sky130_fd_pr__nfet_01v8     w=25 l=1 nf=5 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ matched to XMc1
XMc3   ooa    oob    di1    VSS    sky130_fd_pr__nfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ n latch
XMc4   oob    ooa    di2    VSS    sky130_fd_pr__nfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ n latch
XMc5   ooa    oob    VDD    VDD    sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ p latch
XMc6   oob    ooa    VDD    VDD    sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ p latch
XMr1   ooa    DET_CLK VDD   VDD    sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ output reset
XMr2   oob    DET_CLK VDD   VDD    sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ output reset
XMr3   di1    DET_CLK VDD   VDD    sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inner node reset
XMr4   di2    DET_CLK VDD   VDD    sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inner node reset

* --------------------------------------------------------------------------
* Output latch, NAND set-reset
* --------------------------------------------------------------------------
XMq1   q      ooa    VDD    VDD    sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND pull-up
XMq2   q      qb     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND pull-up
XMq3   q      ooa    nq     VSS    sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND stack
XMq4   nq     qb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND stack
XMq5   qb     oob    VDD    VDD    sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND pull-up
XMq6   qb     q      VDD    VDD    sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND pull-up
XMq7   qb     oob    nqb    VSS    sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND stack
XMq8   nqb    q      VSS    VSS    sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND stack
XMo1   DET_OUT qb    VDD    VDD    sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ output buffer
XMo2   DET_OUT qb    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ output buffer
XMo3   qd     q      VDD    VDD    sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dummy load, balances q and qb
XMo4   qd     q      VSS    VSS    sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dummy load
.ends im2_det
