* ==========================================================================
* lnta.spice : complementary common-gate LNTA with gm boost
* ==========================================================================

* --------------------------------------------------------------------------
* Core with its three loops open
* --------------------------------------------------------------------------
* The lnta cell closes each loop with a wire: GNO to GN (NMOS replica),
* GPO to GP (PMOS replica) and CMS to CMI (common mode). The stability
* testbench places its probes in those wires instead.
.subckt lnta_core RFP RFN OUTP OUTN VCM IB VDD VSS GNO GN GPO GP CMS CMI

* bias mirrors
XMib   IB   IB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ takes IB, 10 uA
XMic   nb   IB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 20 uA into the n-side diode
XMnb   nb   nb   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 20 uA unit of every n-side sink

* references VDD/4 and 0.805 VDD for the replicas
* The PMOS reference sits above 3VDD/4. Hot, the PMOS common-gate devices
* need more drain headroom than their current sources.
XRr1   VDD  refp VSS  sky130_fd_pr__res_high_po w=0.35 l=78
XRr2   refp rmid VSS  sky130_fd_pr__res_high_po w=0.35 l=122
XRr3   rmid refn VSS  sky130_fd_pr__res_high_po w=0.35 l=100
XRr4   refn VSS  VSS  sky130_fd_pr__res_high_po w=0.35 l=100

* ==========================================================================
* Signal path, one half per RF pin
* ==========================================================================
* input coupling
XCnp   RFP  nsp  sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XCpp   RFP  psp  sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XCnn   RFN  nsn  sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XCpn   RFN  psn  sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* gm boost: each gate is driven from the opposite pin
XCgnp  RFN  ngp  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCgpp  RFN  pgp  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCgnn  RFP  ngn  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCgpn  RFP  pgn  sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* gate bias from the replicas
XRgnp  GN   ngp  VSS  sky130_fd_pr__res_high_po w=0.35 l=20
XRgnn  GN   ngn  VSS  sky130_fd_pr__res_high_po w=0.35 l=20
XRgpp  GP   pgp  VSS  sky130_fd_pr__res_high_po w=0.35 l=20
XRgpn  GP   pgn  VSS  sky130_fd_pr__res_high_po w=0.35 l=20

* common-gate devices
XMnp   OUTP ngp  nsp  VSS  sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=14 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ lvt for gate headroom, gm 5 mS at 0.85 mA
XMnn   OUTN ngn  nsn  VSS  sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=14 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ matched to XMnp
XMpp   OUTP pgp  psp  psp  sky130_fd_pr__pfet_01v8_lvt w=110 l=0.35 nf=22 ad=31.9 as=31.9 pd=220.58 ps=220.58  $ lvt, well at its source, wide for headroom hot
XMpn   OUTN pgn  psn  psn  sky130_fd_pr__pfet_01v8_lvt w=110 l=0.35 nf=22 ad=31.9 as=31.9 pd=220.58 ps=220.58  $ matched to XMpp

* current sources
XMsp   nsp  nb   VSS  VSS  sky130_fd_pr__nfet_01v8 w=86 l=0.5 nf=43 ad=24.94 as=24.94 pd=172.58 ps=172.58  $ 0.85 mA, 43 times XMnb
XMsn   nsn  nb   VSS  VSS  sky130_fd_pr__nfet_01v8 w=86 l=0.5 nf=43 ad=24.94 as=24.94 pd=172.58 ps=172.58  $ matched to XMsp
XMtp   psp  pcm  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=250 l=0.35 nf=50 ad=72.5 as=72.5 pd=500.58 ps=500.58  $ 0.85 mA from the common-mode loop, wide for headroom hot
XMtn   psn  pcm  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=250 l=0.35 nf=50 ad=72.5 as=72.5 pd=500.58 ps=500.58  $ matched to XMtp

* ==========================================================================
* Replica bias
* ==========================================================================
* NMOS replica, one fourteenth of a half
XMrs   rns  nb   VSS  VSS  sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 60 uA, one finger of XMnp at its density
XMrn   rnd  GN   rns  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one finger of XMnp
XMrl   rnd  rnd  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ holds the replica drain near VDD/2

* NMOS replica amplifier: lvt followers lift VDD/4 to where an nfet pair works
XMfa   VSS  refn fna  fna  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ follower, reference side
XMfb   VSS  rns  fnb  fnb  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ follower, replica side
XMfc   fna  IB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA follower bias
XMfd   fnb  IB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to XMfc
XMat   atn  nb   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 20 uA tail
XMa1   amn  fna  atn  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ reference input, mirror side
XMa2   GNO  fnb  atn  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ replica input, output side
XMa3   amn  amn  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror load
XMa4   GNO  amn  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to XMa3
XCgn   GN   VSS  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* PMOS replica, one twentieth of a half
XMrt   rps  pcm  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=12.5 l=0.35 nf=2 ad=3.625 as=3.625 pd=25.58 ps=25.58  $ two and a half units of XMtp
XMrp   rpd  GP   rps  rps  sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58  $ XMpp over 20
XMrm   rpd  rpd  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds the replica drain near VDD/2

* PMOS replica amplifier: nfet followers drop the reference to where a pfet pair works
XMga   VDD  refp fpa  VSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ follower, reference side, wide so XMb1 stays saturated at fs_hot
XMgb   VDD  rps  fpb  VSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ follower, replica side
XMgc   fpa  nb   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 20 uA follower bias
XMgd   fpb  nb   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to XMgc
XMbt   btp  IB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 20 uA tail
XMb1   bmp  fpa  btp  btp  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ reference input, mirror side
XMb2   GPO  fpb  btp  btp  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ replica input, output side
XMb3   bmp  bmp  VSS  VSS  sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ mirror load, wide for a low drain level
XMb4   GPO  bmp  VSS  VSS  sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matched to XMb3
XCgp   GP   VSS  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ==========================================================================
* Common-mode loop
* ==========================================================================
* The outputs' common-mode load moves with the LO. With the switches
* conducting it is the TIA input shunts behind RF (about 1.4 kohm and 115 pF
* at tt), with the LO stopped only the devices' own (about 6.6 kohm and
* 2.5 pF). The lag on the sense node takes 18 dB off above 3 MHz, and the
* amplifier's fast pcm node keeps the stopped loop's phase, so the loop is
* stable with the switches on and off.

* sense
XRcp   OUTP CMS  VSS  sky130_fd_pr__res_high_po w=0.35 l=50  $ 23 kohm common mode, light on the signal
XRcn   OUTN CMS  VSS  sky130_fd_pr__res_high_po w=0.35 l=50  $ matched to XRcp
XCcm   CMS  VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ filters the LO's 4.88 GHz common mode from XMc1
XRlag  CMS  lag  VSS  sky130_fd_pr__res_high_po w=1 l=10.15  $ 3.3 kohm, lag zero near 2.7 MHz
XClag  lag  VSS  sky130_fd_pr__cap_mim_m3_1 w=95 l=95  $ 18 pF, lag pole near 0.34 MHz

* amplifier
XMct   cmt  nb   VSS  VSS  sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=6 ad=5.22 as=5.22 pd=36.58 ps=36.58  $ 180 uA tail
XMc1   cmd  CMI  cmt  VSS  sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ sense input
XMc2   pcm  VCM  cmt  VSS  sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ matched to XMc1
XMc3   cmd  cmd  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=26.25 l=0.35 nf=3 ad=7.6125 as=7.6125 pd=53.08 ps=53.08  $ balances XMc4
XMc4   pcm  pcm  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=26.25 l=0.35 nf=3 ad=7.6125 as=7.6125 pd=53.08 ps=53.08  $ 90 uA diode, XMtp is 9.5 times it

.ends lnta_core

* --------------------------------------------------------------------------
* LNTA with its loops closed
* --------------------------------------------------------------------------
.subckt lnta RFP RFN OUTP OUTN VCM IB VDD VSS
Xcore  RFP RFN OUTP OUTN VCM IB VDD VSS gn gn gp gp cms cms lnta_core
.ends lnta
