* ==========================================================================
* tia.spice : two-stage Miller TIA with common-mode feedback
* ==========================================================================

* --------------------------------------------------------------------------
* Core: op-amp and feedback network
* --------------------------------------------------------------------------
* DRIVEP/DRIVEN are the second-stage drains. The tia cell ties them to
* OUTP/OUTN. The stability testbench places its loop probes between them,
* which breaks the RC loop and the common-mode loop at one point.
.subckt tia_core INP INN OUTP OUTN DRIVEP DRIVEN VCM IB VDD VSS

* bias mirrors
XMbp   IB     IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ takes IB, 10 uA
XMbc   nb     IB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copies IB into the n-side diode
XMbn   nb     nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA reference of every n-side sink
XMbs   pb     nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA into the p-side diode
XMpb   pb     pb     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 10 uA diode, copied by XM3

* first stage
XMt1   tail   nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=60 l=1 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ 300 uA tail, Vdsat under 0.2 V at ss_cold
XM1    d1n    INP    tail   VSS    sky130_fd_pr__nfet_01v8_lvt w=300 l=1 nf=60 ad=87 as=87 pd=600.58 ps=600.58  $ lvt for 0.855 V input common mode, gm 3 mS near weak inversion
XM2    d1p    INN    tail   VSS    sky130_fd_pr__nfet_01v8_lvt w=300 l=1 nf=60 ad=87 as=87 pd=600.58 ps=600.58  $ matched to XM1
XM3    d1n    pb     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ fixed 10 uA, a third of the keep-alive sink
XM4    d1p    pb     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ matched to XM3
XM3c   d1n    pcm    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=6 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ 160 uA under common-mode control; 72 um2 halves the current mismatch that the blocker's beat rectifies
XM4c   d1p    pcm    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=6 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ matched to XM3c

* The output common mode reaches the input pair through RF, so a low output
* can cut the pair off. XMkp and XMkn then pull the first stage down, because
* they sink more than the fixed part of the load, and the output recovers.
XMkp   d1n    nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=16 l=4 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 30 uA keep-alive, long for low gm and flicker noise
XMkn   d1p    nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=16 l=4 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matched to XMkp

* second stage
XM5    DRIVEP d1n    VDD    VDD    sky130_fd_pr__pfet_01v8     w=200 l=0.8 nf=40 ad=58 as=58 pd=400.58 ps=400.58  $ 300 uA common source, gm 3 mS, standard Vt so the loads keep headroom hot
XM6    DRIVEN d1p    VDD    VDD    sky130_fd_pr__pfet_01v8     w=200 l=0.8 nf=40 ad=58 as=58 pd=400.58 ps=400.58  $ matched to XM5
XM7    DRIVEP nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=60 l=1 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ 300 uA sink, 30 times XMbn
XM8    DRIVEN nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=60 l=1 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ matched to XM7

* Miller compensation with nulling resistors
XCcp   d1n    czp                  sky130_fd_pr__cap_mim_m3_1  w=48 l=48
XCcn   d1p    czn                  sky130_fd_pr__cap_mim_m3_1  w=48 l=48
XRzp   czp    DRIVEP VSS           sky130_fd_pr__res_high_po   w=1.41 l=2
XRzn   czn    DRIVEN VSS           sky130_fd_pr__res_high_po   w=1.41 l=2

* common-mode sense
XRsp   OUTP   vcms   VSS           sky130_fd_pr__res_high_po   w=0.35 l=40
XRsn   OUTN   vcms   VSS           sky130_fd_pr__res_high_po   w=0.35 l=40
XCsp   OUTP   vcms                 sky130_fd_pr__cap_mim_m3_1  w=10 l=10
XCsn   OUTN   vcms                 sky130_fd_pr__cap_mim_m3_1  w=10 l=10

* common-mode amplifier
XMt2   tcm    nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=44 l=1 nf=8 ad=12.76 as=12.76 pd=88.58 ps=88.58  $ 220 uA tail, so XM11's gm keeps the pcm pole up under XM3c's and XM4c's gates
XM9    pcm    vcms   tcm    VSS    sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ senses the output common mode
XM10   pref   VCM    tcm    VSS    sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matched to XM9
XM11   pcm    pcm    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 110 uA diode at XM3c's length; at 55 uA the common-mode loop kept 44 deg at tt
XM12   pref   pref   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ balances XM11

* feedback, inverting on each side
XRfp   OUTN   INP    VSS           sky130_fd_pr__res_high_po   w=1.41 l=13.4
XRfn   OUTP   INN    VSS           sky130_fd_pr__res_high_po   w=1.41 l=13.4
XCfp   OUTN   INP                  sky130_fd_pr__cap_mim_m3_1  w=63 l=63
XCfn   OUTP   INN                  sky130_fd_pr__cap_mim_m3_1  w=63 l=63

* input shunt against LO and blocker residue, 20 mV pk a side at 100 MHz
* under the -10 dBm blocker at tt
XCip   INP    VSS                  sky130_fd_pr__cap_mim_m3_1  w=142 l=142
XCin   INN    VSS                  sky130_fd_pr__cap_mim_m3_1  w=142 l=142

* The blocker's beat at the inputs is rectified by the mismatch of the first
* stage's loads and keep-alive sinks into a DC step that the trim cannot
* remove, and the step grows with the square of the beat. A floating
* capacitor holds the differential beat down at four times the area
* efficiency of the grounded pair. A larger one raises nf past 11 dB at
* ss_hot (11.5 dB with 29 pF).
XCid   INP    INN                  sky130_fd_pr__cap_mim_m3_1  w=100 l=100  $ 20 pF, doubles the differential shunt, largest that keeps nf at ss_hot near 10.8 dB
.ends tia_core

* --------------------------------------------------------------------------
* TIA cell
* --------------------------------------------------------------------------
.subckt tia INP INN OUTP OUTN VCM IB VDD VSS
Xcore  INP INN OUTP OUTN OUTP OUTN VCM IB VDD VSS tia_core
.ends tia
